"""The model bench's TDC sweep (model/block_fits.py, TDC sweep): the TDC rows' figures and the parts."""

from pathlib import Path

import numpy as np
import pytest

import block_fits as tdc

VDD = 0.7
PERIOD = 3.2e-9
EDGE = 15e-12


def code(offset, step, first):
    if abs(offset) < first:
        return 0
    return min(tdc.TAPS, int((abs(offset) - first) // step) + 1)


def synthetic(steps=(6e-12, 6e-12), firsts=(6e-12, 6e-12), swap_sign=False, offsets=None):
    """An ideal TDC: steps and first code edges for fb late and fb early, outputs 100 ps after the later edge."""
    if offsets is None:
        offsets = np.arange(-120e-12, 120.1e-12, 2.5e-12) + 0.3e-12
    points = {name: [(0.0, 0.0)] for name in tdc.NAMES}
    level = {name: 0.0 for name in tdc.NAMES}

    def move(name, when, value):
        points[name] += [(when, level[name]), (when + EDGE, value)]
        level[name] = value

    for cycle, offset in enumerate([0.0] + list(offsets)):
        ref = 0.5e-9 + cycle * PERIOD
        move("v(ref)", ref, VDD)
        move("v(fb)", ref + offset, VDD)
        move("v(ref)", ref + PERIOD / 2, 0.0)
        move("v(fb)", ref + offset + PERIOD / 2, 0.0)
        late = offset > 0
        taps = code(offset, steps[not late], firsts[not late])
        when = max(ref, ref + offset) + 100e-12
        for bit in range(tdc.TAPS):
            move(f"v(tdc{bit})", when, VDD if bit < taps else 0.0)
        move("v(sign)", when, VDD if late != swap_sign else 0.0)
    grid = sorted({when for series in points.values() for when, _ in series} | {(len(offsets) + 2) * PERIOD})
    t = np.array(grid)
    wave = {}
    for name, series in points.items():
        times, values = zip(*series)
        wave[name] = np.interp(t, times, values)
    return t, wave


def test_crossings_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert tdc.rising(t, v, 0.25) == pytest.approx([0.25])
    assert tdc.falling(t, v, 0.25) == pytest.approx([2.75])


def test_ideal_line():
    t, wave = synthetic()
    result = tdc.figures(tdc.cycles(t, wave, VDD))
    assert result["step_ps"] == pytest.approx(6.0, abs=0.2)
    assert result["range_ps"] == pytest.approx(96.0, abs=1.5)
    assert result["dnl_max_lsb"] < 0.45
    assert result["missing_codes"] == 0
    assert result["sign_errors"] == 0
    assert result["bubbles"] == 0
    assert result["settle_errors"] == 0
    assert result["zero_taps"] == 0


@pytest.mark.parametrize("steps", [(6e-12, 7e-12), (7e-12, 6e-12)])
def test_worst_side_either_order(steps):
    t, wave = synthetic(steps=steps)
    result = tdc.figures(tdc.cycles(t, wave, VDD))
    assert result["step_ps"] == pytest.approx(7.0, abs=0.2)
    assert result["step_min_ps"] == pytest.approx(6.0, abs=0.2)
    assert result["range_ps"] == pytest.approx(96.0, abs=1.5)


@pytest.mark.parametrize("firsts, offset", [((6e-12, 10e-12), -2.0), ((10e-12, 6e-12), 2.0)])
def test_offset_sign(firsts, offset):
    t, wave = synthetic(firsts=firsts)
    assert tdc.figures(tdc.cycles(t, wave, VDD))["offset_ps"] == pytest.approx(offset, abs=1.3)


def test_swapped_sign_is_caught():
    t, wave = synthetic(swap_sign=True)
    assert tdc.figures(tdc.cycles(t, wave, VDD))["sign_errors"] > 90


def test_short_sweep_fails():
    t, wave = synthetic(offsets=np.arange(-40e-12, 40.1e-12, 2.5e-12))
    with pytest.raises(ValueError):
        tdc.figures(tdc.cycles(t, wave, VDD))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        tdc.read_table(tmp_path / "none.txt", tdc.NAMES)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        tdc.read_table(empty, tdc.NAMES)
    short = tmp_path / "short.txt"
    short.write_text("time v(ref)\n0 0\n1e-9 0.7\n")
    with pytest.raises(ValueError):
        tdc.read_table(short, tdc.NAMES)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time " + " ".join(tdc.NAMES) + "\n0 1\n")
    with pytest.raises(ValueError):
        tdc.read_table(ragged, tdc.NAMES)


def test_flat_waveforms_fail():
    t = np.linspace(0, 10e-9, 100)
    wave = {name: np.zeros_like(t) for name in tdc.NAMES}
    with pytest.raises(ValueError):
        tdc.cycles(t, wave, VDD)


# the sweep in parts

CASES = Path(__file__).parent / "cases" / "tdc"
LINE = {"steps": (6e-12, 7e-12), "firsts": (6e-12, 8e-12)}


def planned(start, count):
    return [(tdc.FIRST_PS + (start + k) * tdc.STEP_PS) * 1e-12 + 0.3e-12 for k in range(count)]


def part(start, count, extra=0, shift=0):
    """One part's records as the bench reads them: its warm-up cycles first, then its own."""
    warm = tdc.warm_up(start)
    t, wave = synthetic(offsets=planned(start - warm + shift, count + warm + extra), **LINE)
    return tdc.cycles(t, wave, VDD, skip=1 + warm)


def test_plan_covers_the_sweep():
    assert [tdc.part_params(*p) for p in tdc.PARTS] == [
        {"first": "-126p", "cycles": "29"}, {"first": "-42p", "cycles": "29"}, {"first": "42p", "cycles": "29"}]
    parts = tdc.sweep_parts()
    assert list(parts) == ["sweep0", "sweep1", "sweep2", "sweep_zero"]
    # 1 ps from -9.5 to +9.5 ps after one warm-up cycle at -10.5 ps
    assert parts["sweep_zero"] == {"step": "1p", "first": "-10.5p", "cycles": "21"}


def test_every_deck_sets_its_own_values(tmp_path):
    import snipe_bench

    class Corner:
        header, netlist = tmp_path / "h.spice", tmp_path / "c.spice"

    lines = snipe_bench.deck_lines(tdc.SWEEP_DECK.read_text(), Corner)
    for values in tdc.sweep_parts().values():
        params = " ".join(line for line in snipe_bench.set_params(lines, values) if line.startswith(".param"))
        assert all(f"{name}={value}" in params for name, value in values.items())
    assert not any("tdc" in line and ".include" in line for line in lines if "pfd_tdc" not in line)


def zero_part(extra=0, shift=0):
    """The 1 ps part's records, its warm-up cycle first."""
    offsets = [(tdc.ZERO_FIRST_PS + (k - tdc.WARM_UP + shift) * tdc.ZERO_STEP_PS) * 1e-12 + 0.3e-12
               for k in range(tdc.ZERO_CYCLES + tdc.WARM_UP + extra)]
    t, wave = synthetic(offsets=offsets, **LINE)
    return tdc.cycles(t, wave, VDD, skip=1 + tdc.WARM_UP)


def test_zero_part_known_answer():
    part = zero_part()
    tdc.check_part(part, 3, tdc.ZERO_FIRST_PS, tdc.ZERO_STEP_PS, tdc.ZERO_CYCLES)
    assert [r["offset"] * 1e12 for r in part] == pytest.approx([x + 0.3 for x in np.arange(-9.5, 10)], abs=1e-3)
    offsets, taps, signs = tdc.readings(part[::-1])
    assert list(offsets) == sorted(offsets)
    # fb late from +0.5 ps on; first code edge at 6 ps late and 8 ps early
    assert list(signs) == [0] * 10 + [1] * 10
    assert list(taps) == [1, 1] + [0] * 14 + [1] * 4


def test_staircase_takes_the_1_ps_part_near_zero():
    sweep = [{"offset": x * 1e-12} for x in (-12.0, -9.0, 0.0, 9.0, 9.6, 12.0)]
    zero = [{"offset": x * 1e-12} for x in (-0.5, 0.5)]
    picked = tdc.staircase_records(sweep, zero)
    assert [round(r["offset"] * 1e12, 1) for r in picked] == [-0.5, 0.5, -12.0, 9.6, 12.0]


@pytest.mark.parametrize("extra, shift", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_zero_part_off_its_plan_fails(extra, shift):
    with pytest.raises(ValueError, match="part 3: "):
        tdc.check_part(zero_part(extra, shift), 3, tdc.ZERO_FIRST_PS, tdc.ZERO_STEP_PS, tdc.ZERO_CYCLES)


def test_parts_join_as_the_whole_sweep():
    joined = tdc.join([part(*p) for p in tdc.PARTS])
    t, wave = synthetic(offsets=planned(0, tdc.SWEEP_CYCLES), **LINE)
    whole = tdc.cycles(t, wave, VDD)
    assert [r["offset"] for r in joined] == pytest.approx([r["offset"] for r in whole], abs=1e-15)
    assert [r["bits"] for r in joined] == [r["bits"] for r in whole]
    assert tdc.figures(joined) == pytest.approx(tdc.figures(whole), abs=1e-9)
    assert tdc.figures(joined)["step_ps"] == pytest.approx(7.0, abs=0.4)


def test_parts_out_of_order_fail():
    parts = [part(*p) for p in tdc.PARTS]
    with pytest.raises(ValueError, match="planned"):
        tdc.join([parts[0], parts[2], parts[1]])


def test_missing_part_fails():
    parts = [part(*p) for p in tdc.PARTS]
    with pytest.raises(ValueError, match="parts read"):
        tdc.join(parts[:2])
    with pytest.raises(ValueError, match="parts read"):
        tdc.join(parts + [parts[-1]])


@pytest.mark.parametrize("extra", [1, -1])
def test_part_with_the_wrong_cycle_count_fails(extra):
    parts = [part(*p) for p in tdc.PARTS]
    parts[1] = part(*tdc.PARTS[1], extra=extra)
    with pytest.raises(ValueError, match="part 1: "):
        tdc.join(parts)


def test_part_at_the_wrong_offsets_fails():
    parts = [part(*p) for p in tdc.PARTS]
    parts[2] = part(*tdc.PARTS[2], shift=1)
    with pytest.raises(ValueError, match="part 2: cycle 0"):
        tdc.join(parts)


def test_plan_with_a_gap_or_overlap_fails():
    parts = [part(*p) for p in tdc.PARTS]
    for plan in (((0, 29), (30, 27), (57, 28)), ((0, 29), (28, 29), (57, 28)), ((0, 29), (29, 28), (57, 27))):
        with pytest.raises(ValueError, match="cover"):
            tdc.join(parts, plan)


def test_garbled_or_missing_part_fails(tmp_path):
    (tmp_path / "tdc.txt").write_text((CASES / "part_cut.txt").read_text())
    with pytest.raises(ValueError):
        tdc.read_part(tmp_path, 1, VDD)
    with pytest.raises(OSError):
        tdc.read_part(tmp_path / "part9", 1, VDD)


def test_sweep_without_its_zero_part_fails(tmp_path):
    with pytest.raises(OSError):
        tdc.read_sweep(tmp_path, VDD)
