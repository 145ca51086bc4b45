"""Known answers of the spacing bench's own code (benches/spacing.py)."""

import numpy as np
import pytest

import snipe_bench
import spacing

VDD = 0.7
PS = 1e-12

CELLS = """
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=4
N2 y a vss vss nmos_rvt l=20n nfin=1
Cw y vss {0.1f*cscale}
.ends
.subckt pair in out vdd vss
xa in mid vdd vss inv
xb mid out vdd vss inv
.ends
"""


def test_flatten_maps_pins_and_names_inner_nodes():
    table = spacing.netlist_table([CELLS])
    flat = spacing.flatten(table, ["xp ph0 lane vdd 0 pair".split()])
    lines = [" ".join(words) for words in flat]
    assert lines == [
        "N.xp.xa.n1 xp.mid ph0 vdd vdd pmos_rvt l=20n nfin=4",
        "N.xp.xa.n2 xp.mid ph0 0 0 nmos_rvt l=20n nfin=1",
        "C.xp.xa.cw xp.mid 0 {0.1f*cscale}",
        "N.xp.xb.n1 lane xp.mid vdd vdd pmos_rvt l=20n nfin=4",
        "N.xp.xb.n2 lane xp.mid 0 0 nmos_rvt l=20n nfin=1",
        "C.xp.xb.cw lane 0 {0.1f*cscale}",
    ]


def test_flatten_fails_on_unknown_or_miswired_subcircuits():
    table = spacing.netlist_table([CELLS])
    with pytest.raises(snipe_bench.SimulationError):
        spacing.flatten(table, ["xp a b vdd 0 nosuch".split()])
    with pytest.raises(snipe_bench.SimulationError):
        spacing.flatten(table, ["xp a b vdd pair".split()])
    with pytest.raises(snipe_bench.SimulationError):
        spacing.flatten(spacing.netlist_table([".subckt bad a\nL1 a 0 1n\n.ends\n"]),
                        ["x1 n bad".split()])
    with pytest.raises(snipe_bench.SimulationError):
        spacing.netlist_table([".subckt inv a y w=1\n.ends\n"])


def many(nfin, count=4000):
    return [f"N{k} d g s b nmos_rvt l=20n nfin={nfin}".split() for k in range(count)]


def draws(lines):
    return np.array([float(line.split("delvtrand=")[1]) for line in lines])


@pytest.mark.parametrize("nfin", [1, 4, 16])
def test_mismatch_sigma_falls_with_the_root_of_the_fins(nfin):
    values = draws(spacing.mismatch(many(nfin), 3))
    assert np.std(values) == pytest.approx(spacing.SIGMA_VT / np.sqrt(nfin), rel=0.05)
    assert abs(np.mean(values)) < 0.1 * spacing.SIGMA_VT / np.sqrt(nfin)


def test_mismatch_is_fixed_by_its_seed_and_left_off_without_one():
    devices = many(2, 50) + [["C1", "a", "0", "1f"]]
    assert spacing.mismatch(devices, 5) == spacing.mismatch(devices, 5)
    assert spacing.mismatch(devices, 5) != spacing.mismatch(devices, 6)
    assert spacing.mismatch(devices, None) == [" ".join(words) for words in devices]
    assert spacing.mismatch(devices, 5)[-1] == "C1 a 0 1f"


def test_mismatch_needs_one_fin_count():
    with pytest.raises(snipe_bench.SimulationError):
        spacing.mismatch([["N1", "d", "g", "s", "b", "nmos_rvt", "l=20n"]], 1)
    with pytest.raises(snipe_bench.SimulationError):
        spacing.mismatch([["N1", "d", "g", "s", "b", "nmos_rvt", "nfin=0"]], 1)


def table(shift=0.0):
    """Periods rising 5 ps a band, the fine range 10% above fine 0."""
    periods = {}
    for band in spacing.TABLE_BANDS:
        low = 100e-12 + 5e-12 * band + shift
        periods[(band, 0)] = low
        periods[(band, spacing.FINE_TOP)] = low * 1.1
    return periods


def test_choose_code_known_answer():
    band, fine, step = spacing.choose_code(table(), 1 / 210e-12)
    # 210 ps sits in the middle of band 20 (200 to 220 ps)
    assert band == 20
    assert fine == pytest.approx(63.5, abs=0.5)
    assert step == pytest.approx(20e-12 / 127)
    band, fine, _ = spacing.choose_code(table(), 1 / 400e-12)
    assert band == 56 and 0 <= fine <= 127
    t0 = 100e-12 + 5e-12 * band
    assert t0 + (t0 * 0.1) * fine / 127 == pytest.approx(400e-12, abs=0.2e-12)


def test_choose_code_fails_out_of_range_or_garbled():
    with pytest.raises(ValueError):
        spacing.choose_code(table(), 1 / 50e-12)
    garbled = table()
    garbled[(64, 0)] = garbled[(48, 0)] - 1e-12
    with pytest.raises(ValueError):
        spacing.choose_code(garbled, 1 / 210e-12)
    short = table()
    del short[(8, spacing.FINE_TOP)]
    with pytest.raises(ValueError):
        spacing.choose_code(short, 1 / 210e-12)


def lanes(period, offsets, duty=0.5, cycles=6, start=100e-12, step=0.25e-12):
    """Eight square waves with 10 ps edges, phase k rising at k*T/8 + offsets[k]."""
    t = np.arange(0, start + (cycles + 2) * period, step)
    waves = {"time": t}
    for k in range(8):
        rise0 = start + k * period / 8 + offsets[k]
        wave = np.zeros_like(t)
        for n in range(-1, cycles + 2):
            rise = rise0 + n * period
            up = np.clip((t - rise) / 10e-12 + 0.5, 0, 1)
            down = np.clip((t - rise - duty * period) / 10e-12 + 0.5, 0, 1)
            wave += VDD * (up - down)
        waves[f"phase{k}"] = wave
    return waves


def test_window_gap_known_answer():
    period = 213.33e-12
    offsets = np.zeros(8)
    offsets[3] = 2 * PS
    figures = spacing.window_figures(lanes(period, offsets), VDD, 150e-12)
    assert figures["period"] == pytest.approx(period, rel=1e-4)
    assert figures["gap"] == pytest.approx(2 * PS, abs=0.02 * PS)
    assert figures["duty"] == pytest.approx([50.0] * 8, abs=0.1)


def test_window_gap_either_sign_and_duty():
    period = 400e-12
    offsets = np.zeros(8)
    offsets[6] = -3 * PS
    figures = spacing.window_figures(lanes(period, offsets, duty=0.45), VDD, 150e-12)
    assert figures["gap"] == pytest.approx(3 * PS, abs=0.02 * PS)
    assert figures["duty"] == pytest.approx([45.0] * 8, abs=0.1)


def test_window_fails_on_short_or_swapped_phases():
    period = 213.33e-12
    waves = lanes(period, np.zeros(8), cycles=2)
    with pytest.raises(ValueError):
        spacing.window_figures(waves, VDD, 150e-12)
    waves = lanes(period, np.zeros(8))
    waves["phase2"], waves["phase5"] = waves["phase5"], waves["phase2"]
    with pytest.raises(ValueError):
        spacing.window_figures(waves, VDD, 150e-12)
    missing = lanes(period, np.zeros(8))
    del missing["phase7"]
    with pytest.raises(KeyError):
        spacing.window_figures(missing, VDD, 150e-12)


def test_worst_seed_in_either_order():
    assert spacing.worst_seed({1: 2e-12, 2: 5e-12, 3: 1e-12}) == (2, 5e-12)
    assert spacing.worst_seed({3: 5e-12, 2: 2e-12, 1: 1e-12}) == (3, 5e-12)
    with pytest.raises(ValueError):
        spacing.worst_seed({})
    with pytest.raises(ValueError):
        spacing.worst_seed({1: float("nan"), 2: 1e-12})
