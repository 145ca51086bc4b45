import math
import pathlib

import numpy as np
import pytest

import snipe_bench as sm

ROOT = pathlib.Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases" / "measure"
PS = 1e-12
F_VCO = 3.125e9
T_VCO = 1.0 / F_VCO


def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, count)), [stop]))


def trapezoid(t, period, rise, delay, high=0.7):
    # 50% duty, linear edges
    phase = np.mod(t - delay, period)
    half = period / 2.0
    return high * np.interp(phase, [0.0, rise, half, half + rise, period], [0.0, 1.0, 1.0, 0.0, 0.0])


# read_wrdata, on files written by ngspice from rc_pulse.sp

def test_wrdata_pair_columns():
    data = sm.read_wrdata(CASES / "pair.txt", ["a", "b"])
    assert set(data) == {"time", "a", "b"}
    assert data["time"].size == 74
    rise = sm.crossings(data["time"], data["a"], 0.35, "rise")
    fall = sm.crossings(data["time"], data["a"], 0.35, "fall")
    assert rise == pytest.approx([7.5 * PS, 327.5 * PS], abs=1e-16)
    assert fall == pytest.approx([167.5 * PS], abs=1e-16)
    # b is the RC output, so it must lag a
    assert sm.crossings(data["time"], data["b"], 0.35)[0] > 20 * PS


def test_wrdata_single_scale_with_names_matches_pair():
    pair = sm.read_wrdata(CASES / "pair.txt", ["a", "b"])
    single = sm.read_wrdata(CASES / "single_named.txt", ["a", "b"])
    for name in ("time", "a", "b"):
        assert np.array_equal(pair[name], single[name])


def test_wrdata_single_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0 0.1\n 1e-12 0.2\n 2e-12 0.3\n")
    data = sm.read_wrdata(path, ["x"])
    assert data["x"] == pytest.approx([0.1, 0.2, 0.3])


def test_wrdata_pair_columns_with_names(tmp_path):
    path = tmp_path / "pair_named.txt"
    path.write_text(" time a time b\n" + (CASES / "pair.txt").read_text())
    data = sm.read_wrdata(path, ["a", "b"])
    assert np.array_equal(data["b"], sm.read_wrdata(CASES / "pair.txt", ["a", "b"])["b"])
    with pytest.raises(ValueError, match="header"):
        sm.read_wrdata(path, ["b", "a"])


def test_wrdata_garbled_first_line_raises(tmp_path):
    path = damaged(tmp_path, 0, " garbage in first row")
    with pytest.raises(ValueError, match="header"):
        sm.read_wrdata(path, ["a", "b"])


def test_wrdata_header_in_wrong_order_raises():
    with pytest.raises(ValueError, match="header"):
        sm.read_wrdata(CASES / "single_named.txt", ["b", "a"])


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        sm.read_wrdata(tmp_path / "absent.txt", ["a", "b"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_wrdata_empty_file_raises(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sm.read_wrdata(path, ["a", "b"])


def damaged(tmp_path, row, replacement):
    lines = (CASES / "pair.txt").read_text().splitlines()
    lines[row] = replacement
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("replacement", [
    " 1.20000000e-10  7.0000000x-01  1.20000000e-10  6.9e-01",
    " 1.20000000e-10  Error: timestep too small",
    " 1.20000000e-10  nan  1.20000000e-10  6.9e-01",
    " 1.20000000e-10  7.0e-01  1.20000000e-10",
    " 1.20000000e-10  7.0e-01  1.20000000e-10  6.9e-01  0.0",
    " 1.20000000e-10  7.0e-01  1.30000000e-10  6.9e-01",
    " 0.00000000e+00  7.0e-01  0.00000000e+00  6.9e-01",
])
def test_wrdata_garbled_row_raises(tmp_path, replacement):
    path = damaged(tmp_path, 30, replacement)
    with pytest.raises(ValueError):
        sm.read_wrdata(path, ["a", "b"])


def test_wrdata_column_count_not_fitting_names_raises():
    with pytest.raises(ValueError, match="repeats time"):
        sm.read_wrdata(CASES / "pair.txt", ["a", "b", "c"])
    with pytest.raises(ValueError, match="columns"):
        sm.read_wrdata(CASES / "single_named.txt", ["a"])


def test_wrdata_single_row_raises(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.0 0.1 0.0 0.2\n")
    with pytest.raises(ValueError):
        sm.read_wrdata(path, ["a", "b"])


@pytest.mark.parametrize("names", [[], ["a", "a"], ["time", "a"]])
def test_wrdata_bad_names_raise(names):
    with pytest.raises(ValueError):
        sm.read_wrdata(CASES / "pair.txt", names)


# crossings and frequency

def test_crossings_of_uneven_sine():
    t = uneven_time(10e-9, 20000)
    delay = 37 * PS
    v = 0.35 + 0.3 * np.sin(2 * math.pi * F_VCO * (t - delay))
    rise = sm.crossings(t, v, 0.35, "rise")
    fall = sm.crossings(t, v, 0.35, "fall")
    cycles = np.arange(rise.size)
    assert rise.size == 32
    assert rise == pytest.approx(delay + cycles * T_VCO, abs=0.02 * PS)
    assert fall == pytest.approx(delay + T_VCO / 2 + np.arange(fall.size) * T_VCO, abs=0.02 * PS)


def test_crossings_of_uneven_trapezoid_are_exact():
    t = uneven_time(3e-9, 3000, seed=2)
    delay = 50 * PS
    v = trapezoid(t, T_VCO, 15 * PS, delay)
    rise = sm.crossings(t, v, 0.35, "rise")
    fall = sm.crossings(t, v, 0.35, "fall")
    expected_rise = delay + 7.5 * PS + np.arange(rise.size) * T_VCO
    assert rise.size == 10
    assert rise == pytest.approx(expected_rise, abs=1e-18)
    assert fall == pytest.approx(expected_rise[:fall.size] + T_VCO / 2, abs=1e-18)


def test_crossings_sample_on_level_counts_once():
    t = [0.0, 1 * PS, 2 * PS, 3 * PS, 4 * PS, 5 * PS]
    v = [0.0, 0.35, 0.35, 0.7, 0.35, 0.0]
    assert sm.crossings(t, v, 0.35, "rise") == pytest.approx([1 * PS], abs=1e-18)
    assert sm.crossings(t, v, 0.35, "fall") == pytest.approx([4 * PS], abs=1e-18)


def test_crossings_bad_input_raises():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        sm.crossings(t, t, 0.5e-9, "up")
    with pytest.raises(ValueError):
        sm.crossings(t, t[:-1], 0.5e-9)
    with pytest.raises(ValueError):
        sm.crossings(t[::-1], t, 0.5e-9)
    with pytest.raises(ValueError):
        sm.crossings(t, np.where(t > 0.5e-9, np.nan, t), 0.2e-9)
    with pytest.raises(ValueError):
        sm.crossings([0.0], [0.0], 0.0)


# rise_times

def test_rise_times_of_trapezoid():
    t = uneven_time(2e-9, 4000)
    v = trapezoid(t, 500 * PS, 20 * PS, 30 * PS)
    # linear edge: 20 to 80% is 0.6 of the 0-100% ramp
    assert sm.rise_times(t, v, 0.7) == pytest.approx([12 * PS] * 4, abs=0.05 * PS)


def test_rise_times_tell_two_edges_apart():
    t = uneven_time(1e-9, 4000)
    slow, fast = trapezoid(t, 500 * PS, 32 * PS, 30 * PS), trapezoid(t, 500 * PS, 16 * PS, 30 * PS)
    assert sm.rise_times(t, slow, 0.7) == pytest.approx([19.2 * PS] * 2, abs=0.05 * PS)
    assert sm.rise_times(t, fast, 0.7) == pytest.approx([9.6 * PS] * 2, abs=0.05 * PS)


def test_rise_times_ignore_falling_edges_and_partial_rises():
    t = np.linspace(0.0, 400 * PS, 4001)
    # a rise to 50%, back to 0, then a full rise; only the last counts
    v = np.interp(t, [0, 50e-12, 100e-12, 200e-12, 300e-12, 400e-12], [0, 0.35, 0.0, 0.0, 0.7, 0.7])
    assert sm.rise_times(t, v, 0.7) == pytest.approx([60 * PS], abs=0.01 * PS)
    # a dip to 50% and back is no edge; the full rise after it is
    v = np.interp(t, [0, 50e-12, 100e-12, 200e-12, 230e-12, 300e-12, 340e-12],
                  [0.7, 0.35, 0.7, 0.7, 0.0, 0.0, 0.7])
    assert sm.rise_times(t, v, 0.7) == pytest.approx([24 * PS], abs=0.01 * PS)


def test_rise_times_bad_input_raises():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError):
        sm.rise_times(t, np.zeros_like(t), 0.7)
    with pytest.raises(ValueError):
        sm.rise_times(t, np.linspace(0, 0.7, 101), 0.7, 0.8, 0.2)
    with pytest.raises(ValueError):
        sm.rise_times(t, np.linspace(0, 0.7, 101), 0.0)
    with pytest.raises(ValueError):
        sm.rise_times(t, np.full(101, np.nan), 0.7)


def test_frequency_of_uneven_sine():
    t = uneven_time(10e-9, 20000, seed=3)
    v = 0.35 + 0.3 * np.sin(2 * math.pi * F_VCO * t + 1.0)
    assert sm.frequency(t, v, 0.35) == pytest.approx(F_VCO, rel=1e-5)


def test_frequency_window_selects_segment():
    t = uneven_time(10e-9, 40000, seed=4)
    slow, fast = 2.5e9, 4.6875e9
    phase = np.where(t < 5e-9, slow * t, slow * 5e-9 + fast * (t - 5e-9))
    v = 0.35 + 0.3 * np.sin(2 * math.pi * phase)
    assert sm.frequency(t, v, 0.35, t_stop=4.9e-9) == pytest.approx(slow, rel=1e-5)
    assert sm.frequency(t, v, 0.35, t_start=5.1e-9) == pytest.approx(fast, rel=1e-5)


def test_frequency_too_few_crossings_raises():
    t = uneven_time(10e-9, 20000, seed=5)
    v = 0.35 + 0.3 * np.sin(2 * math.pi * F_VCO * t)
    with pytest.raises(ValueError, match="crossings"):
        sm.frequency(t, v, 0.35, t_start=1e-9, t_stop=1.5e-9)
    with pytest.raises(ValueError, match="crossings"):
        sm.frequency(t, np.full(t.size, 0.7), 0.35)


# tie_pp

def sinusoidal_tie_edges(count=1600, period=T_VCO, amplitude=1 * PS):
    cycle = np.arange(count)
    return 2e-9 + cycle * period + amplitude * np.sin(2 * math.pi * cycle / 16)


def test_tie_pp_with_period_given():
    assert sm.tie_pp(sinusoidal_tie_edges(), T_VCO) == pytest.approx(2 * PS, abs=1e-16)


def test_tie_pp_with_fitted_period():
    assert sm.tie_pp(sinusoidal_tie_edges()) == pytest.approx(2 * PS, rel=0.01)


def test_tie_pp_keeps_given_period():
    # 0.01% frequency error drifts 51 ps over 1600 cycles against the stated grid
    edges = sinusoidal_tie_edges(period=T_VCO * 1.0001)
    assert sm.tie_pp(edges) == pytest.approx(2 * PS, rel=0.01)
    assert sm.tie_pp(edges, T_VCO) == pytest.approx(2 * PS + 1599 * T_VCO * 1e-4, rel=0.01)


def test_tie_pp_bad_input_raises():
    with pytest.raises(ValueError):
        sm.tie_pp([0.0, T_VCO])
    with pytest.raises(ValueError):
        sm.tie_pp([0.0, T_VCO, np.nan, 3 * T_VCO])
    with pytest.raises(ValueError):
        sm.tie_pp([0.0, 2 * T_VCO, T_VCO])
    with pytest.raises(ValueError):
        sm.tie_pp(sinusoidal_tie_edges(), 0.0)


# band_overlap_pct

def test_band_overlap_least_in_both_positions():
    tops = [5.0e9, 4.8e9, 4.6e9]
    assert sm.band_overlap_pct(tops, [4.7e9, 4.5e9, 4.3e9]) == pytest.approx(100 * 0.1 / 4.7, rel=1e-9)
    assert sm.band_overlap_pct(tops, [4.6e9, 4.55e9, 4.3e9]) == pytest.approx(100 * 0.05 / 4.55, rel=1e-9)
    assert sm.band_overlap_pct(tops, [4.71e9, 4.7e9, 4.3e9]) == pytest.approx(-100 * 0.1 / 4.7, rel=1e-9)


def test_band_overlap_gap_is_negative():
    assert sm.band_overlap_pct([5.0e9, 4.6e9], [4.7e9, 4.3e9]) == pytest.approx(-100 * 0.1 / 4.7, rel=1e-9)


def test_band_overlap_reversed_order_raises():
    tops = np.array([5.0e9, 4.8e9, 4.6e9])
    bottoms = np.array([4.7e9, 4.5e9, 4.3e9])
    with pytest.raises(ValueError):
        sm.band_overlap_pct(tops[::-1], bottoms[::-1])
    with pytest.raises(ValueError):
        sm.band_overlap_pct(bottoms, tops)


def test_band_overlap_bad_input_raises():
    with pytest.raises(ValueError):
        sm.band_overlap_pct([5.0e9], [4.7e9])
    with pytest.raises(ValueError):
        sm.band_overlap_pct([5.0e9, 4.8e9], [4.7e9, 4.5e9, 4.3e9])
    with pytest.raises(ValueError):
        sm.band_overlap_pct([5.0e9, 4.8e9], [4.7e9, np.nan])
    with pytest.raises(ValueError):
        sm.band_overlap_pct([5.0e9, 5.0e9], [4.7e9, 4.5e9])


# spacing_error

T_FAST = 1.0 / 4.6875e9


def eight_phases(cycles=6, period=T_FAST, start=1e-9):
    phases = []
    for k in range(8):
        first = -1 if k >= 4 else 0
        phases.append(start + np.arange(first, cycles) * period + k * period / 8)
    return phases


def test_spacing_ideal_is_zero():
    assert sm.spacing_error(eight_phases(), T_FAST) == pytest.approx(0.0, abs=1e-18)


def test_spacing_worst_edge_in_both_orders():
    phases = eight_phases()
    phases[2] = phases[2] + 1 * PS
    phases[5][4] += 3 * PS
    assert sm.spacing_error(phases, T_FAST) == pytest.approx(3 * PS, abs=1e-16)
    phases = eight_phases()
    phases[2] = phases[2] + 3 * PS
    phases[5][4] += 1 * PS
    assert sm.spacing_error(phases, T_FAST) == pytest.approx(3 * PS, abs=1e-16)


def test_spacing_counts_ph7_to_next_ph0():
    phases = eight_phases()
    phases[0][-1] += 2.5 * PS
    assert sm.spacing_error(phases, T_FAST) == pytest.approx(2.5 * PS, abs=1e-16)


def test_spacing_at_other_period():
    period = 1.0 / 2.5e9
    phases = eight_phases(period=period)
    phases[6] = phases[6] - 4 * PS
    assert sm.spacing_error(phases, period) == pytest.approx(4 * PS, abs=1e-16)


def test_spacing_out_of_order_raises():
    phases = eight_phases()
    with pytest.raises(ValueError, match="order"):
        sm.spacing_error([phases[0], phases[2], phases[1]] + phases[3:], T_FAST)
    with pytest.raises(ValueError, match="order"):
        sm.spacing_error(phases[::-1], T_FAST)
    with pytest.raises(ValueError, match="order"):
        sm.spacing_error([phases[0], phases[5]] + phases[2:], T_FAST)


def test_spacing_bad_input_raises():
    phases = eight_phases()
    with pytest.raises(ValueError):
        sm.spacing_error(phases[:7], T_FAST)
    with pytest.raises(ValueError):
        sm.spacing_error(phases[:7] + [np.array([])], T_FAST)
    with pytest.raises(ValueError):
        sm.spacing_error([phase[:1] for phase in phases], T_FAST)
    with pytest.raises(ValueError):
        sm.spacing_error(phases, -T_FAST)


# start_offset

def test_start_offset_sign_and_count():
    release = 3.2e-9
    edges = np.concatenate((release - np.arange(3, 0, -1) * T_VCO,
                            release + np.arange(1, 16) * T_VCO + 5 * PS))
    assert sm.start_offset(edges, release, T_VCO, 10) == pytest.approx(5 * PS, abs=1e-16)
    assert sm.start_offset(edges - 8 * PS, release, T_VCO, 1) == pytest.approx(-3 * PS, abs=1e-16)


def test_start_offset_bad_input_raises():
    release = 3.2e-9
    edges = release + np.arange(1, 9) * T_VCO
    with pytest.raises(ValueError):
        sm.start_offset(edges, release, T_VCO, 9)
    with pytest.raises(ValueError):
        sm.start_offset(edges, release, T_VCO, 0)
    with pytest.raises(ValueError):
        sm.start_offset(edges, release, T_VCO, 2.0)
    with pytest.raises(ValueError):
        sm.start_offset([], release, T_VCO, 1)


# worst

def test_worst_in_both_orders():
    assert sm.worst([1.0, -3.0]) == -3.0
    assert sm.worst([-3.0, 1.0]) == -3.0
    assert sm.worst([2.5, -1.0, 0.5]) == 2.5
    assert sm.worst([-1.0, 0.5, 2.5]) == 2.5
    assert sm.worst([1.0, 3.0], key=lambda value: -value) == 1.0
    assert sm.worst([3.0, 1.0], key=lambda value: -value) == 1.0


def test_worst_bad_input_raises():
    with pytest.raises(ValueError):
        sm.worst([])
    with pytest.raises(ValueError):
        sm.worst([1.0, float("nan"), 2.0])
    with pytest.raises(ValueError):
        sm.worst([1.0, None])
