import math
import types
from pathlib import Path

import numpy as np
import pytest

import noise
import noise_budget as budget
import noise_isf
import noise_ring
import noise_tdc

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases" / "noise"
T = 213e-12


# ISF extraction

def ring_waves(kicks, shifts, period=T, stop=None, step=0.25e-12):
    """Eight phases of an ideal ring whose timing jumps by shifts[k] at kicks[k]."""
    stop = stop or kicks[-1] + 4 * period
    time = np.arange(0, stop, step)
    jump = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        jump += np.where(time > kick, shift, 0.0)
    waves = {"time": time}
    for k in range(8):
        phase = 2 * np.pi * ((time - jump) / period - k / 8)
        waves[f"ph{k}"] = 0.35 + 0.35 * np.tanh(3 * np.sin(phase))
    return waves


def test_kick_shifts_known_answer():
    kicks = [1e-9 + k * 4 * T + 0.3 * k * T for k in range(6)]
    shifts = np.array([-0.40, 0.25, -0.10, 0.05, -0.60, 0.30]) * 1e-12
    waves = ring_waves(kicks, shifts)
    period, found, residual = noise_isf.kick_shifts(noise_isf.edge_types(waves, 0.35), kicks, T * 1.0005)
    assert period == pytest.approx(T, rel=1e-6)
    assert np.allclose(found, shifts, atol=3e-15)
    assert residual < 5e-15


def test_kick_shifts_sign_and_scale():
    kicks = [1e-9 + k * 4 * T for k in range(3)]
    shifts = np.array([-0.5, -1.0, 0.5]) * 1e-12
    _, found, _ = noise_isf.kick_shifts(noise_isf.edge_types(ring_waves(kicks, shifts), 0.35), kicks, T)
    assert found[0] < 0 < found[2]
    assert found[1] / found[0] == pytest.approx(2.0, rel=0.01)


def test_kick_shifts_rejects_crowded_kicks():
    kicks = [1e-9, 1e-9 + T]
    with pytest.raises(ValueError):
        noise_isf.kick_shifts(noise_isf.edge_types(ring_waves(kicks, [0, 0]), 0.35), kicks, T)


def test_kick_phase():
    rises = np.array([0.0, T, 2 * T])
    assert noise_isf.kick_phase(rises, 1.25 * T, T) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        noise_isf.kick_phase(rises, -1e-12, T)


def test_gamma_sign():
    # a positive kick that moves the edges earlier advances the phase
    assert noise.gamma([-1e3], 4.6875e9, 40e-15)[0] > 0


# ring noise constants

def test_white_fm_known_answer():
    h = np.full(16, 2e2)
    white = {"a": np.full(16, 1e-23), "b": np.full(16, 3e-23)}
    assert noise.white_fm(h, white, nodes=8) == pytest.approx(8 / 2 * 4e4 * 4e-23)


def test_flicker_uses_mean_of_h():
    # a sensitivity that averages to zero over the cycle gives no 1/f^3 part
    h = np.array([1.0, -1.0] * 8)
    assert noise.flicker_fm(h, {"a": np.ones(16)}) == pytest.approx(0.0, abs=1e-30)
    assert noise.flicker_fm(np.ones(16), {"a": np.full(16, 4.0)}, nodes=2) == pytest.approx(2 * 4.0)


def test_phase_noise_matches_c():
    f0, c = 4.6875e9, 1e-20
    assert noise.phase_noise(1e6, f0, c, 0.0) == pytest.approx(f0 ** 2 * c / 1e12)
    assert noise.phase_noise(1e5, f0, c, 1e5) == pytest.approx(2 * f0 ** 2 * c / 1e10)


def test_missing_noise_fails():
    with pytest.raises(ValueError):
        noise.white_fm(np.ones(4), {})
    with pytest.raises(ValueError):
        noise.white_fm(np.ones(4), {"a": np.ones(3)})


# integration

def test_open_loop_one_over_f2_closed_form():
    c, band = 2e-20, (1e4, 1e8)
    jitter, shares = noise.jitter_rms_s({"dco": ("ring", (c, 0.0))}, lambda f: np.zeros_like(f), band)
    expected = math.sqrt(2 * c / (4 * math.pi ** 2) * (1 / band[0] - 1 / band[1]))
    assert jitter == pytest.approx(expected, rel=1e-3)
    assert shares == {"dco": pytest.approx(1.0)}


def test_sampled_source_through_unit_transfer():
    rms, band = 1e-12, (1e4, 1e8)
    jitter, _ = noise.jitter_rms_s({"tdc": ("ref", rms)}, lambda f: np.ones_like(f, dtype=complex), band)
    assert jitter == pytest.approx(math.sqrt(2 * rms ** 2 * noise.T_REF * (band[1] - band[0])), rel=1e-3)


def test_high_pass_removes_ring_noise():
    sources = {"dco": ("ring", (2e-20, 0.0))}
    open_jitter, _ = noise.jitter_rms_s(sources, lambda f: np.zeros_like(f))
    closed, _ = noise.jitter_rms_s(sources, lambda f: 1 / (1 + 1j * f / 10e6))
    assert closed < 0.3 * open_jitter


def test_shares_follow_the_sources():
    flat = lambda f: np.ones_like(f, dtype=complex)  # noqa: E731
    for first, second in ((1e-12, 2e-12), (2e-12, 1e-12)):
        _, shares = noise.jitter_rms_s({"a": ("ref", first), "b": ("ref", second)}, flat)
        assert shares["a"] == pytest.approx(first ** 2 / (first ** 2 + second ** 2), rel=1e-6)


def test_worst_in_both_orders():
    assert noise.worst({"tt": 1.2e-12, "ss": 2.5e-12}) == ("ss", 2.5e-12)
    assert noise.worst({"ss": 2.5e-12, "tt": 1.2e-12}) == ("ss", 2.5e-12)
    with pytest.raises(ValueError):
        noise.worst({})


def test_bad_transfer_fails():
    with pytest.raises(ValueError):
        noise.jitter_rms_s({"a": ("ref", 1e-12)}, lambda f: np.full_like(f, np.nan))
    with pytest.raises(ValueError):
        noise.budget_sources({"dco_c_s": 1e-20})


# code search

def test_pick_code_known_answer():
    bands = [20, 24, 28]
    # period rises 0.2 ps a fine LSB from 200, 204 and 208 ps
    periods = [[base, base + 64 * 0.2e-12, base + 127 * 0.2e-12] for base in (200e-12, 204e-12, 208e-12)]
    choice = budget.pick_code(bands, periods, 218e-12)
    assert choice["band"] == 24
    assert choice["fine_exact"] == pytest.approx((218e-12 - 204e-12) / 0.2e-12, rel=1e-6)
    assert choice["t_fine"] == pytest.approx(0.2e-12, rel=1e-6)
    assert budget.pick_code(bands, periods, 100e-12) is None


# parsers

def test_parse_noise_case():
    text = (CASES / "one_point.txt").read_text()
    block = noise_ring.parse_noise(text, 1)[0]
    assert set(block["white"]) == {"n.xdco.xs1.n1", "n.xdco.xs1.n2"}
    low, high = noise_ring.NOISE_BAND
    assert block["white"]["n.xdco.xs1.n1"] == pytest.approx(
        (2.409369e-08 ** 2 + 5.675254e-12 ** 2 + 4.121933e-19 ** 2 + 2.633432e-13 ** 2
         + 8.116089e-12 ** 2) / (high - low), rel=1e-6)
    assert block["flicker"]["n.xdco.xs1.n2"] == pytest.approx(1.845416e-09 ** 2 / math.log(high / low))
    assert block["capacitance"] == pytest.approx(2.82951e-07 / (2 * math.pi * 1e9))
    # bank switches: density squared at each of the seven harmonics
    assert set(block["bank"]) == {"n.xdco.xf0.n7", "n.xdco.xc0.n1"}
    assert block["bank"]["n.xdco.xf0.n7"][0] == pytest.approx(5.45712239e-13 ** 2)
    assert block["bank"]["n.xdco.xf0.n7"][6] == pytest.approx(2.34e-12 ** 2)
    assert block["bank"]["n.xdco.xc0.n1"].size == noise_ring.HARMONICS


def test_parse_banks_short_garbled_or_missing_fails():
    text = (CASES / "one_point.txt").read_text()
    with pytest.raises(ValueError, match="harmonics"):
        noise_ring.parse_noise(text.replace("6\t3.29000000e+10\t2.34000000e-12", ""), 1)
    with pytest.raises(ValueError, match="not numeric"):
        noise_ring.parse_noise(text.replace("1.04517837e-12", "1.045x7e-12"), 1)
    with pytest.raises(ValueError, match="bank"):
        noise_ring.parse_noise(text.replace("BANK ", "BNK "), 1)


def test_bank_devices_from_the_netlist():
    text = (".subckt snp_dco_coarse b0 x vdd vss\nC1 x plate0 1f\nN1 plate0 b0 vss vss nmos_rvt\n"
            "N2 plate1 b1 vss vss nmos_rvt\n.ends\n.subckt snp_dco_fine f0 x vdd vss\n"
            "N1 plate0 f0 vss vss nmos_rvt\n.ends\n")
    assert noise_ring.bank_devices(text) == ["n.xdco.xc0.n1", "n.xdco.xc0.n2", "n.xdco.xf0.n1"]
    with pytest.raises(noise_isf.BudgetError, match="snp_dco_fine"):
        noise_ring.bank_devices(text.split(".subckt snp_dco_fine")[0])


def test_parse_noise_missing_flicker_fails():
    text = "\n".join(line for line in (CASES / "one_point.txt").read_text().splitlines()
                     if "n2_1overf" not in line)
    with pytest.raises(ValueError, match="flicker"):
        noise_ring.parse_noise(text, 1)


def test_parse_noise_garbled_or_short_fails():
    text = (CASES / "one_point.txt").read_text()
    with pytest.raises(ValueError):
        noise_ring.parse_noise(text.replace("2.409369e-08", "2.40x"), 1)
    with pytest.raises(ValueError, match="bias point 1"):
        noise_ring.parse_noise(text, 2)
    with pytest.raises(ValueError, match="current"):
        noise_ring.parse_noise(text.replace("i(v_ph0)", "i(v_ph1)"), 1)


def split_case():
    """The one-point case as the noise deck and the capacitance deck print it."""
    lines = (CASES / "one_point.txt").read_text().splitlines()
    current = [line for line in lines if line.startswith("i(v_ph0)")]
    noise_text = "\n".join(line for line in lines if not line.startswith("i(v_ph0)")) + "\n"
    return noise_text, "BIAS 0\n" + current[0] + "\nEND 0\n"


def test_join_points_known_answer():
    noise_text, cap_text = split_case()
    whole = noise_ring.parse_noise((CASES / "one_point.txt").read_text(), 1)[0]
    joined = noise_ring.parse_noise(noise_ring.join_points(noise_text, cap_text, 1), 1)[0]
    assert joined["white"] == whole["white"] and joined["flicker"] == whole["flicker"]
    assert joined["bank"].keys() == whole["bank"].keys()
    assert all(np.array_equal(joined["bank"][d], whole["bank"][d]) for d in whole["bank"])
    assert joined["capacitance"] == pytest.approx(2.82951e-07 / (2 * math.pi * 1e9))


def test_join_points_matches_by_index():
    # point 1 printed before point 0 in the capacitance output
    noise_text = "BIAS 0\nA0\nEND 0\nBIAS 1\nA1\nEND 1\n"
    cap_text = "BIAS 1\nC1\nEND 1\nBIAS 0\nC0\nEND 0\n"
    assert noise_ring.join_points(noise_text, cap_text, 2) == "BIAS 0\nA0\nC0\nEND 0\nBIAS 1\nA1\nC1\nEND 1\n"


def test_join_points_missing_or_garbled_fails():
    noise_text, cap_text = split_case()
    with pytest.raises(ValueError, match="capacitance output: bias point 0"):
        noise_ring.join_points(noise_text, "", 1)
    with pytest.raises(ValueError, match="noise output: bias point 1"):
        noise_ring.join_points(noise_text, cap_text, 2)
    with pytest.raises(ValueError, match="capacitance output"):
        noise_ring.join_points(noise_text, cap_text.replace("END 0", "EN 0"), 1)
    # a capacitance output without the current fails in the parser
    with pytest.raises(ValueError, match="current"):
        noise_ring.parse_noise(noise_ring.join_points(noise_text, "BIAS 0\nEND 0\n", 1), 1)


def test_dco_noise_decks_split():
    corner = types.SimpleNamespace(vdd=0.7, header="h.spice", netlist="c.spice")
    code = {"band": 26, "fine": 110}
    points = [{"phase": j / 2, **{f"ph{k}": 0.1 * k + 0.01 * j for k in range(8)}} for j in range(2)]
    banks = ["n.xdco.xf0.n7", "n.xdco.xc0.n1"]
    noise_deck = noise_ring.noise_deck(corner, code, points, 4.7e9, banks)
    # each point's second .noise is at the harmonics, and prints every bank switch
    harmonic = f"noise v(iout) v_ph0 lin {noise_ring.HARMONICS} 4.7e+09 {noise_ring.HARMONICS * 4.7e9:.8g} 1"
    assert noise_deck.count(harmonic) == 2
    assert noise_deck.count("print onoise_n.xdco.xf0.n7 >> @OUT") == 2
    start = noise_deck.index(harmonic)
    assert noise_deck[start + 1] == "setplot previous"
    noise_deck = [line for line in noise_deck if line != harmonic]
    cap_deck = noise_ring.cap_deck(corner, code, points)
    # the phase buffers only in the capacitance deck, and there only the one on ph0
    assert not any(line.startswith(("xpb", "Clane", "Cw_phase")) for line in noise_deck)
    assert ".options rshunt=1e9" in cap_deck and not any(".options" in line for line in noise_deck)
    assert [line for line in cap_deck if line.startswith(("xpb", "Clane", "Cw_phase"))] == [
        "xpb0 ph0 phase0 vdd 0 phbuf", "Clane0 phase0 0 {200f*cscale}",
        "Cw_phase0 phase0 0 {1f*cscale*wscale}"]
    for deck, analysis, other in ((noise_deck, "noise v(iout)", "ac lin"),
                                  (cap_deck, "ac lin 1 1e+09 1e+09", "noise ")):
        assert sum(line.startswith(analysis) for line in deck) == 2
        assert not any(line.startswith(other) for line in deck)
        assert "alter v_ph7 = 0.71" in deck and "v_ph3 ph3 0 dc 0.3" in deck
        assert "v_ph0 ph0 0 dc 0 ac 1" in deck
        # band 26 = 0011010, fine 110 = 1101110
        assert "v_band1 band1 0 0.7" in deck and "v_band0 band0 0 0" in deck
        assert "v_fine0 fine0 0 0" in deck and "v_fine6 fine6 0 0.7" in deck
        assert deck.index("echo BIAS 1 >> @OUT") < deck.index("echo END 1 >> @OUT")
        assert deck.count("destroy all") == 2


def test_parse_tdc_noise():
    sigma, rate = noise_tdc.parse_tdc_noise("onoise_total = 2.0e-03\nSLOPE 0.14 1.0e-10 1.02e-10\n")
    assert sigma == 2e-3
    assert rate == pytest.approx(0.14 / 2e-12)
    with pytest.raises(ValueError):
        noise_tdc.parse_tdc_noise("onoise_total = 2.0e-03\n")
    with pytest.raises(ValueError):
        noise_tdc.parse_tdc_noise("onoise_total = 0\nSLOPE 0.14 1.0e-10 1.02e-10\n")
    with pytest.raises(ValueError):
        # a falling edge in place of the rising one
        noise_tdc.parse_tdc_noise("onoise_total = 2.0e-03\nSLOPE 0.14 1.02e-10 1.0e-10\n")


def test_edge_state_is_consistent():
    state = noise_tdc.edge_state(0.735)
    high = "0.735"
    # input low, the taps alternate, e2 (the flop's d) low
    assert [state[f"e{k}"] for k in range(5)] == ["0", high, "0", high, "0"]
    assert [state[f"xe{k}.o"] for k in range(4)] == [high, "0", high, "0"]
    # master follows d low, slave holds q high
    assert (state["xeflop.m"], state["xeflop.mb"]) == (high, "0")
    assert (state["qe"], state["xeflop.s"]) == (high, "0")


def test_tdc_decks_split():
    corner = types.SimpleNamespace(vdd=0.7, header="h.spice", netlist="c.spice")
    noise_deck = noise_tdc.tdc_noise_deck(corner)
    edge_deck = noise_tdc.tdc_edge_deck(corner)
    # the flop and the edge stay out of the sweep; the edge run has no operating point
    assert not any("snp_tdc_dff" in line or "vedge" in line for line in noise_deck)
    assert "tran 0.1p 300p uic" in edge_deck
    ic = [line for line in edge_deck if line.startswith(".ic ")]
    assert len(ic) == 1 and "v(xeflop.n1)=0" in ic[0] and "v(qe)=0.7 " in ic[0] + " "
    assert "meas tran tlow when v(e2)=0.28 rise=1" in edge_deck


# ISF checks

def test_linearity_judges_the_larger_pair_in_both_orders():
    good, poor = (0.98, 2.0, 2.04, -300e-15), (0.74, 2.0, 1.5, -8e-15)
    for pairs in ([good, poor], [poor, good]):
        phase, error = noise_isf.check_linearity(pairs)
        assert phase == 0.98 and error == pytest.approx(0.02)
    bad = (0.98, 2.0, 2.2, -300e-15)
    for pairs in ([bad, poor], [poor, bad]):
        with pytest.raises(noise_isf.BudgetError):
            noise_isf.check_linearity(pairs)
    with pytest.raises(ValueError):
        noise_isf.check_linearity([])


def test_symmetry_half_cycle():
    phase = np.arange(24) / 24
    h = np.sin(2 * np.pi * phase) * 500.0
    assert noise_isf.check_symmetry([(0.25, -500.0)], phase, h) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(noise_isf.BudgetError):
        # the same node a full cycle on, in place of half
        noise_isf.check_symmetry([(0.25, 500.0)], phase, h)


def test_cycle_stats_uneven_samples():
    # a doubled kick at the peak must not pull the mean or the rms
    phase = np.concatenate([np.arange(48) / 48, [0.25, 0.25]])
    values = 0.05 + 0.6 * np.sin(2 * np.pi * phase)
    rms, mean = noise.cycle_stats(phase, values)
    assert mean == pytest.approx(0.05, abs=2e-3)
    assert rms == pytest.approx(math.sqrt(0.05 ** 2 + 0.6 ** 2 / 2), rel=5e-3)


# quantization from the model's staircase

def test_budget_counts_the_quantization_once():
    figures = {"dco_c_s": 3.61e-17, "dco_flicker_corner_hz": 0.92e6, "tdc_rms_s": 1.84e-13,
               "ref_floor_dbc": -157.1, "tdc_step_s": 5.69e-12, "t_fine_s": 0.245e-12,
               "f0_hz": 4.6875e9}
    linear = noise.budget_sources(figures)
    assert linear["tdc quantization"] == ("ref", pytest.approx(5.69e-12 / math.sqrt(12)))
    model = noise.budget_sources(figures, quantization=0.9e-12)
    assert model["tdc quantization"] == ("ref", 0.9e-12)
    assert set(model) == set(linear)
    # with the model's residual the step is not needed
    del figures["tdc_step_s"]
    assert noise.budget_sources(figures, quantization=0.9e-12)["tdc device"] == ("ref", 1.84e-13)
    with pytest.raises(ValueError):
        noise.budget_sources(figures)
    with pytest.raises(ValueError):
        noise.budget_sources(figures, quantization=float("nan"))


# the model's transfer between and beyond its points

GRID = np.array([1, 2, 3, 5, 7, 10, 13, 16, 20, 25, 30, 40, 50, 60]) * 1e6


def second_order(f, fn=12e6, zeta=0.8):
    s = 2j * np.pi * np.asarray(f)
    wn = 2 * np.pi * fn
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def test_measured_transfer_between_points():
    transfer = noise.measured_transfer(GRID, second_order(GRID), second_order)
    f = np.logspace(6, math.log10(60e6), 200)
    assert np.allclose(transfer(f), second_order(f), rtol=0.03, atol=0.005)
    assert np.allclose(transfer(GRID), second_order(GRID), rtol=1e-9)
    # outside the points it is the outside transfer itself when that meets them
    f = np.array([1e4, 1e5, 5e5, 80e6, 100e6])
    assert np.allclose(transfer(f), second_order(f), rtol=1e-9)


def test_measured_transfer_joins_the_outside_at_both_ends():
    wide = lambda f: second_order(f, fn=20e6)  # noqa: E731
    transfer = noise.measured_transfer(GRID, second_order(GRID), wide)
    for end, beyond in ((GRID[0], GRID[0] * 0.999), (GRID[-1], GRID[-1] * 1.001)):
        assert transfer(np.array([beyond]))[0] == pytest.approx(second_order(end), rel=0.01)
    # far below, 1 - H keeps the outside's slope: a tenth of the frequency, a hundredth of 1 - H
    low = 1 - transfer(np.array([1e5, 1e4]))
    assert abs(low[1] / low[0]) == pytest.approx(0.01, rel=0.05)
    # far above, H keeps the outside's shape, scaled
    high = transfer(np.array([100e6]))[0] / wide(np.array([100e6]))[0]
    assert high == pytest.approx(second_order(GRID[-1]) / wide(GRID[-1]), rel=1e-9)


@pytest.mark.parametrize("change", ["length", "order", "nan", "zero", "text"])
def test_measured_transfer_garbled_fails(change):
    f, h = GRID.copy(), second_order(GRID)
    if change == "length":
        h = h[:-1]
    elif change == "order":
        f = f[::-1]
    elif change == "nan":
        h[4] = np.nan
    elif change == "zero":
        h[2] = 0
    else:
        h = ["x"] * GRID.size
    with pytest.raises(ValueError):
        noise.measured_transfer(f, h, second_order)


# a code from another fit

def test_check_code_known_and_garbled():
    code = {"band": 26, "fine": 110, "fine_exact": 110.2, "t_fine": 2.49e-13, "period": 2.133e-10}
    assert budget.check_code(code) == code
    for key, value in (("band", 130), ("fine", 109.5), ("fine_exact", 112.0), ("t_fine", -1e-13),
                       ("period", float("nan")), ("t_fine", "fast")):
        with pytest.raises(ValueError):
            budget.check_code(dict(code, **{key: value}))
    with pytest.raises(ValueError):
        budget.check_code({key: value for key, value in code.items() if key != "period"})


# period at a given code

class FakeCorner:
    vdd = 0.7
    header = "header.spice"
    netlist = "cells.spice"


class FakeRunner:
    def __init__(self, period, stop_at=None):
        self.period, self.stop_at, self.decks = period, stop_at, []

    def run(self, label, lines, saves, outfile):
        self.decks.append((label, lines))
        tstop = float(next(line for line in lines if line.startswith("tran")).split()[2])
        time = np.arange(0, tstop, 0.25e-12)
        wave = 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * (time - 0.41e-9) / self.period))
        if self.stop_at is not None:
            wave = np.where(time > self.stop_at, 0.0, wave)
        return {"time": time, "ph0": wave}


def test_code_period_known_answer():
    code = {"band": 26, "fine": 110, "fine_exact": 110.1, "t_fine": 2.49e-13, "period": 213.3e-12}
    for actual in (212.986e-12, 213.9e-12):
        runner = FakeRunner(actual)
        assert budget.code_period(runner, FakeCorner, code) == pytest.approx(actual, abs=0.01e-12)
    label, lines = runner.decks[-1]
    assert label == "period"
    # read from 4 estimated periods after the release, over 8 of them
    tstop = float(next(line for line in lines if line.startswith("tran")).split()[2])
    assert tstop == pytest.approx(budget.HOLD_FALL + 12.5 * 213.3e-12, rel=1e-9)


def test_code_period_stopped_ring_fails():
    code = {"band": 26, "fine": 110, "fine_exact": 110.1, "t_fine": 2.49e-13, "period": 213.3e-12}
    with pytest.raises(noise_isf.BudgetError):
        budget.code_period(FakeRunner(213e-12, stop_at=0.9e-9), FakeCorner, code)


def test_window_periods_both_segments():
    time = np.arange(0, 4e-9, 0.25e-12)
    period = np.where(time < 2e-9, 200e-12, 250e-12)
    phase = np.cumsum(0.25e-12 / period)
    wave = 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * phase))
    segments = [(0.0, 1, 0, 0.5e-9), (2e-9, 2, 0, 2.5e-9)]
    periods = budget.window_periods(time, wave, 0.35, segments, 4e-9)
    assert periods == pytest.approx([200e-12, 250e-12], abs=0.05e-12)


# sources of DR18: sigma-delta, reference floor, bank switches, convergence

def first_order_sigma_delta(words, bits=5):
    """Fine codes of a first-order sigma-delta with a 5-bit residue, one per clock."""
    residue, codes = 0, []
    for word in words:
        total = residue + (word & ((1 << bits) - 1))
        codes.append((word >> bits) + (total >> bits))
        residue = total & ((1 << bits) - 1)
    return np.array(codes)


def test_sigma_delta_known_step_and_rate():
    # a dithered word, as the loop's word moves by Kp d each cycle
    rng = np.random.default_rng(3)
    words = 64 * 32 + rng.integers(0, 32, 2 ** 16)
    codes = first_order_sigma_delta(words)
    t_fine, per_clock, f0 = 0.25e-12, 4, 4.6875e9
    # timing error of the ring: per_clock periods a clock at t_fine per LSB off the word
    timing = np.cumsum(per_clock * t_fine * (codes - words / 32))
    rms, clock = noise.sigma_delta_source(t_fine, f0)
    assert clock == pytest.approx(per_clock / f0)
    assert rms == pytest.approx(1e-12 / math.sqrt(12))
    assert np.std(timing) == pytest.approx(rms, rel=0.05)
    # white at the clock rate: the spectrum at the clock's sampling is 2 rms^2 T_clock
    spectrum = noise.residual_spectrum(timing, t_ref=clock, band=(1e5, 1 / (2 * clock)))
    level = np.mean(spectrum(np.logspace(6, 8.5, 20)))
    assert level == pytest.approx(noise.sampled_psd(rms, clock), rel=0.15)


def test_sigma_delta_goes_through_one_minus_h():
    source = {"sd": ("sd", (0.3e-12, 4 / 4.6875e9))}
    passed, _ = noise.jitter_rms_s(source, lambda f: np.zeros_like(f, dtype=complex))
    assert passed == pytest.approx(0.3e-12 * math.sqrt(2 * 4 / 4.6875e9 * (100e6 - 10e3)), rel=0.01)
    removed, _ = noise.jitter_rms_s(dict(source, tiny=("ref", 1e-18)),
                                     lambda f: np.ones_like(f, dtype=complex))
    assert removed < 1e-16


def test_floor_integrated_over_a_known_band():
    # -150 dBc/Hz at 312.5 MHz: S_x = 2e-15 / (2 pi 312.5 MHz)^2 = 5.188e-34 s^2/Hz
    assert noise.floor_psd(-150.0) == pytest.approx(5.188e-34, rel=1e-3)
    rms, shares = noise.jitter_rms_s({"reference": ("floor", -150.0)},
                                     lambda f: np.ones_like(f, dtype=complex))
    assert rms == pytest.approx(227.8e-15, rel=2e-3)
    assert noise.floor_dbc(rms) == pytest.approx(-150.0, abs=0.01)
    # the model's draw once a cycle has the floor's spectrum
    assert noise.sampled_psd(noise.floor_cycle_rms(-150.0)) == pytest.approx(noise.floor_psd(-150.0))
    # the budget's stated figure: 100 fs over the band
    assert budget.REF_FLOOR_DBC == pytest.approx(noise.floor_dbc(100e-15))
    assert -160 < budget.REF_FLOOR_DBC < -155


@pytest.mark.parametrize("value", [3.0, float("nan"), "-150", None])
def test_floor_garbled_fails(value):
    with pytest.raises(ValueError):
        noise.floor_psd(value)


def test_shaped_noise_known_answer():
    phase = np.arange(16) / 16
    h = 2.0 * np.cos(2 * np.pi * phase)
    # flat at every harmonic: the white-FM formula
    flat = noise.shaped_fm(h, {"d": np.full(7, 3e-24)}, nodes=8)
    assert flat == pytest.approx(noise.white_fm(h, {"d": np.full(16, 3e-24)}, nodes=8), rel=1e-9)
    assert flat == pytest.approx(8 * 4.0 * 3e-24 / 4, rel=1e-9)
    # density only at 2 f0 misses an h at f0, and meets one at 2 f0
    second = np.array([0, 3e-24, 0, 0, 0, 0, 0])
    assert noise.shaped_fm(h, {"d": second}) == pytest.approx(0.0, abs=1e-40)
    assert noise.shaped_fm(2.0 * np.cos(4 * np.pi * phase), {"d": second}) == pytest.approx(flat)
    with pytest.raises(ValueError):
        noise.harmonics(h, 8)
    with pytest.raises(ValueError):
        noise.shaped_fm(h, {"d": np.array([1e-24, -1e-24])})
    with pytest.raises(ValueError):
        noise.shaped_fm(h, {})


def test_converged_pick_in_both_orders():
    rows = {16: {"c": 3.0e-17, "b": 1.0e-10}, 32: {"c": 3.3e-17, "b": 1.02e-10},
            64: {"c": 3.35e-17, "b": 1.03e-10}}
    for order in (list(rows), list(rows)[::-1]):
        count, changes = noise.converged({k: rows[k] for k in order}, 0.05)
        assert count == 32
        assert changes[16] == pytest.approx(0.1) and changes[32] == pytest.approx(0.05 / 3.3, rel=1e-6)
    # a figure that moves too much at the last doubling fails
    with pytest.raises(ValueError, match="not converged"):
        noise.converged({**rows, 64: {"c": 3.35e-17, "b": 1.3e-10}}, 0.05)
    # already within the limit at 16 points
    assert noise.converged({**rows, 16: {"c": 3.25e-17, "b": 1.01e-10}}, 0.05)[0] == 16


@pytest.mark.parametrize("change", ["missing", "nan", "text", "one"])
def test_converged_missing_or_garbled_fails(change):
    rows = {16: {"c": 3.0e-17, "b": 1.0e-10}, 32: {"c": 3.1e-17, "b": 1.0e-10}}
    if change == "missing":
        del rows[32]["b"]
    elif change == "nan":
        rows[32]["c"] = float("nan")
    elif change == "text":
        rows[16]["c"] = "3e-17"
    else:
        del rows[32]
    with pytest.raises(ValueError):
        noise.converged(rows, 0.05)


def test_ring_estimates_subsets():
    phase = np.arange(64) / 64
    h = np.sin(2 * np.pi * phase) + 0.3
    white = {"a": np.full(64, 2e-24)}
    flicker = {"a": np.full(64, 1e-16)}
    bank = {"s": np.tile(np.full(7, 1e-24), (64, 1))}
    rows = budget.ring_estimates(h, white, flicker, bank)
    assert sorted(rows) == [16, 32, 64]
    for row in rows.values():
        assert row["ring"] == pytest.approx(4 * 2e-24 * (0.5 + 0.09), rel=1e-9)
        assert row["bank"] == pytest.approx(4 * 1e-24 * 0.5, rel=1e-9)
        assert row["c"] == pytest.approx(row["ring"] + row["bank"])
        assert row["b"] == pytest.approx(8 * 0.09 * 1e-16, rel=1e-9)
    # a cycle sampled every 16th point sees a narrow peak that the full run spreads
    white["a"][1] = 64 * 2e-24
    rows = budget.ring_estimates(h, white, flicker, bank)
    assert rows[16]["ring"] < rows[64]["ring"]
    with pytest.raises(ValueError):
        budget.ring_estimates(h[:48], white, flicker, bank)


def test_figure_of_merit_known_answer():
    assert budget.figure_of_merit(-90.0, 1e9, 1e-3) == pytest.approx(-150.0)
    assert budget.figure_of_merit(-90.0, 1e9, 2e-3) == pytest.approx(-150.0 + 10 * math.log10(2))
    with pytest.raises(ValueError):
        budget.figure_of_merit(-90.0, 1e9, 0.0)


def test_ring_power_known_answer():
    time = np.arange(0, 3e-9, 1e-12)
    rises = np.arange(0.1e-9, 3e-9, T)
    # 1 mA drawn, 0.5 mA more in the first half of each cycle
    current = -(1e-3 + 0.5e-3 * (((time - rises[0]) / T) % 1 < 0.5))
    power = noise_isf.ring_power({"time": time, "iring": current}, rises, 2.9e-9, T, 0.7)
    assert power == pytest.approx(0.7 * 1.25e-3, rel=0.01)
    with pytest.raises(noise_isf.BudgetError):
        noise_isf.ring_power({"time": time, "iring": -current}, rises, 2.9e-9, T, 0.7)
    with pytest.raises(noise_isf.BudgetError):
        noise_isf.ring_power({"time": time, "iring": current}, rises, 0.5e-9, T, 0.7)


def test_kick_deck_has_the_ring_supply():
    corner = types.SimpleNamespace(vdd=0.7, header="h.spice", netlist="c.spice")
    lines, saves = noise_isf.dco_deck(corner, "kicks", "isf.txt", [(0.0, 26, 110)], 2e-9,
                                      [("ph0", 1e-9, 0.5e-15)])
    assert saves[-1] == "iring" and lines[-4].endswith("i(vring)")
    assert any(line.startswith("vring vddr 0 pwl(") for line in lines)
    assert "+ hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr 0 dco" in lines
    plain, saves = noise_isf.dco_deck(corner, "period", "p.txt", [(0.0, 26, 110)], 2e-9)
    assert saves == ["ph0"] and not any(line.startswith("vring") for line in plain)


def test_residual_spectrum_and_band_rms():
    rng = np.random.default_rng(5)
    white = 1e-12 * rng.standard_normal((2 ** 16, 4))
    spectrum = noise.residual_spectrum(white)
    assert np.mean(spectrum(np.logspace(5, 8, 10))) == pytest.approx(noise.sampled_psd(1e-12), rel=0.1)
    assert noise.band_rms(white) == pytest.approx(1e-12 * math.sqrt((100e6 - 10e3) / 156.25e6), rel=0.02)
    # a tone at 20 MHz of 1 ps amplitude: all in the band, none above it
    k = np.arange(2 ** 16)
    tone = 1e-12 * np.sin(2 * np.pi * round(20e6 * 2 ** 16 / 312.5e6) * k / 2 ** 16)
    assert noise.band_rms(tone) == pytest.approx(1e-12 / math.sqrt(2), rel=0.01)
    assert noise.band_rms(tone, band=(30e6, 100e6)) < 1e-15
    shaped = noise.residual_spectrum(tone + 1e-14 * rng.standard_normal(k.size))
    assert shaped(20e6) > 100 * shaped(5e6)
    with pytest.raises(ValueError):
        noise.band_rms(white[:2 ** 14])
    with pytest.raises(ValueError):
        noise.residual_spectrum(white[:100])
    with pytest.raises(ValueError):
        noise.band_rms(np.full((2 ** 16, 1), float("nan")))


def test_budget_sources_hold_every_source():
    figures = {"dco_c_s": 3.6e-17, "dco_flicker_corner_hz": 0.9e6, "t_fine_s": 0.245e-12,
               "f0_hz": 4.6875e9, "tdc_step_s": 5.6e-12, "tdc_rms_s": 1.8e-13,
               "ref_floor_dbc": -157.0}
    sources = noise.budget_sources(figures)
    assert sources["sigma-delta"] == ("sd", noise.sigma_delta_source(0.245e-12, 4.6875e9))
    assert sources["reference"] == ("floor", -157.0)
    assert sources["tdc quantization"] == ("ref", noise.quantization_rms(5.6e-12))
    spectrum = noise.residual_spectrum(np.ones((512, 1)) + np.arange(512)[:, None] * 1e-3)
    assert noise.budget_sources(figures, quantization=spectrum)["tdc quantization"][0] == "psd"
    for key in ("t_fine_s", "ref_floor_dbc", "f0_hz"):
        with pytest.raises(ValueError, match=key):
            noise.budget_sources({k: v for k, v in figures.items() if k != key})
