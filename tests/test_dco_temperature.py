import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

import snipe_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "temperature"
TARGET = 3.125e9

spec = importlib.util.spec_from_file_location("dco_temperature", ROOT / "scripts" / "dco_temperature.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def points(name, reverse=False):
    """{key: f} of a case file, in file order or reversed."""
    table = np.loadtxt(CASES / name, ndmin=2)
    rows = [(float(key), float(f)) for key, f in table]
    return dict(rows[::-1] if reverse else rows)


def codes(name, reverse=False):
    return {int(key): f for key, f in points(name, reverse).items()}


# crossing temperature

@pytest.mark.parametrize("reverse", [False, True])
def test_warming_limit_of_a_linear_sweep(reverse):
    assert sweep.limit_temperature(points("warm_linear.txt", reverse), TARGET, -40.0, True) == pytest.approx(-11.0,
                                                                                                             abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_cooling_limit_of_a_linear_sweep(reverse):
    assert sweep.limit_temperature(points("cool_linear.txt", reverse), TARGET, 125.0, False) == pytest.approx(75.0,
                                                                                                              abs=0.01)


def test_limit_sides_are_not_swapped():
    # the cooling sweep read as a warming one misses at its own start
    with pytest.raises(ValueError, match="misses the target"):
        sweep.limit_temperature(points("cool_linear.txt"), TARGET, 125.0, True)
    with pytest.raises(ValueError, match="misses the target"):
        sweep.limit_temperature(points("warm_linear.txt"), TARGET, -40.0, False)


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_crossing_counts_on_warming(reverse):
    assert sweep.limit_temperature(points("warm_dip.txt", reverse), TARGET, 25.0, True) == pytest.approx(50.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_crossing_counts_on_cooling(reverse):
    assert sweep.limit_temperature(points("cool_dip.txt", reverse), TARGET, 125.0, False) == pytest.approx(95.0)


def test_sweep_that_holds_gives_none():
    warm = points("warm_linear.txt")
    assert sweep.limit_temperature(warm, 2.9e9, -40.0, True) is None
    assert sweep.limit_temperature(points("cool_linear.txt"), 3.4e9, 125.0, False) is None


def test_refined_point_moves_the_crossing():
    warm = points("warm_linear.txt")
    warm[-11.0] = 3.0e9
    # read between -20 C and the new point, not the grid point beyond it
    assert sweep.limit_temperature(warm, TARGET, -40.0, True) == pytest.approx(-20 + 9 * 0.028125 / 0.153125)


def test_garbled_or_missing_sweep_fails():
    with pytest.raises(ValueError):
        sweep.limit_temperature(points("garbled.txt"), TARGET, -40.0, True)
    with pytest.raises(ValueError, match="no point at the calibration"):
        sweep.limit_temperature(points("warm_linear.txt"), TARGET, 25.5, True)
    with pytest.raises(ValueError, match="no points"):
        sweep.limit_temperature({}, TARGET, -40.0, True)
    with pytest.raises(ValueError, match="outside"):
        sweep.limit_temperature({-40.0: 3.2e9, 150.0: 3.0e9}, TARGET, -40.0, True)
    with pytest.raises(ValueError, match="not a number"):
        sweep.limit_temperature({-40.0: "3.2e9 GHz", 0.0: 3.0e9}, TARGET, -40.0, True)
    with pytest.raises(OSError):
        points("no_such_sweep.txt")


# code choice

@pytest.mark.parametrize("reverse", [False, True])
def test_band_is_the_highest_that_races_fast(reverse):
    assert sweep.search_band(codes("band_table.txt", reverse), TARGET) == 49


def test_band_moves_with_the_target():
    table = codes("band_table.txt")
    assert sweep.search_band(table, 3.19e9) == 47
    assert sweep.search_band(table, 3.18e9) == 48


def test_band_search_needs_its_bracket():
    table = codes("band_table.txt")
    with pytest.raises(ValueError, match="not measured"):
        sweep.search_band({band: table[band] for band in (45, 46, 47, 48, 49)}, TARGET)
    with pytest.raises(ValueError, match="lower bands not measured"):
        sweep.search_band(table, 3.4e9)
    with pytest.raises(ValueError, match="out of range"):
        sweep.search_band({0: 3.0e9, 1: 2.9e9}, TARGET)
    assert sweep.search_band({126: 3.2e9, 127: 3.13e9}, TARGET) == 127


def test_band_search_refuses_a_garbled_table():
    table = codes("band_table.txt")
    table[47], table[48] = table[48], table[47]
    with pytest.raises(ValueError, match="does not fall"):
        sweep.search_band(table, TARGET)
    with pytest.raises(ValueError):
        sweep.search_band({48: float("nan"), 49: 3.1e9}, TARGET)


@pytest.mark.parametrize("reverse", [False, True])
def test_fine_leaves_the_target_between_the_code_and_the_next(reverse):
    # 3.125 GHz at fine 47.625 on the case's line
    assert sweep.search_fine(codes("fine_curve.txt", reverse), TARGET) == 47


def test_fine_follows_the_target():
    curve = codes("fine_curve.txt")
    assert sweep.search_fine(curve, 3.19e9) == 6
    assert sweep.search_fine(curve, 3.01e9) == 120
    assert sweep.search_fine(curve, 3.0001e9) == 126


def test_fine_search_outside_the_band_steps_it():
    curve = codes("fine_curve.txt")
    with pytest.raises(ValueError, match="step the band up"):
        sweep.search_fine(curve, 2.99e9)
    with pytest.raises(ValueError, match="step the band down"):
        sweep.search_fine(curve, 3.21e9)


def test_fine_search_needs_both_ends_and_numbers():
    curve = codes("fine_curve.txt")
    with pytest.raises(ValueError, match="needs fine 0"):
        sweep.search_fine({fine: f for fine, f in curve.items() if fine != 127}, TARGET)
    with pytest.raises(ValueError):
        sweep.search_fine(curve | {64: math.inf}, TARGET)
    with pytest.raises(ValueError, match="does not fall"):
        sweep.search_fine(curve | {64: 3.18e9}, TARGET)


def test_prediction_from_a_coarse_table():
    table = codes("band_table.txt")
    coarse = {band: table[band] for band in (45, 48, 51)}
    assert sweep.predict_band(coarse, TARGET) == 49
    with pytest.raises(ValueError, match="outside"):
        sweep.predict_band(coarse, 3.5e9)


# window frequency

def sine_series(f, start=0.0, stop=4e-9, phase=0.3):
    t = np.linspace(start, stop, 40001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * f * t + phase)
    return [snipe_bench.crossings(t, v, level, edge) for level in (0.2, 0.35, 0.5) for edge in ("rise", "fall")]


def test_window_frequency_of_a_known_sine():
    assert sweep.window_frequency(sine_series(3.125e9), 1e-9, 3e-9, 2) == pytest.approx(3.125e9, rel=1e-4)
    assert sweep.window_frequency(sine_series(1.5625e9), 1e-9, 3.5e-9, 2) == pytest.approx(1.5625e9, rel=1e-4)


def test_window_too_short_fails():
    with pytest.raises(ValueError, match="full periods"):
        sweep.window_frequency(sine_series(3.125e9), 1e-9, 1.5e-9, 2)
    with pytest.raises(ValueError, match="empty"):
        sweep.window_frequency(sine_series(3.125e9), 2e-9, 1e-9)
    with pytest.raises(ValueError, match="no crossing"):
        sweep.window_frequency([], 1e-9, 2e-9)


# run folder and header

def write_run(folder, f, log="No. of Data Rows : 4001\n"):
    folder.mkdir(parents=True, exist_ok=True)
    t = np.linspace(0, 4e-9, 4001)
    columns = [0.35 + 0.35 * np.sin(2 * np.pi * f * t - 2 * np.pi * k / 8) for k in range(4)]
    np.savetxt(folder / sweep.WAVE, np.column_stack([t] + columns))
    (folder / sweep.LOG).write_text(log)


def test_run_frequencies_per_segment(tmp_path):
    write_run(tmp_path, 2.5e9)
    segments = [(0.0, 0.5e-9, 2.0e-9, 10, 0), (2.0e-9, 2.2e-9, 3.9e-9, 10, 127)]
    found = sweep.frequencies(tmp_path, segments, 0.7, 2)
    assert found[(10, 0)] == pytest.approx(2.5e9, rel=1e-3)
    assert found[(10, 127)] == pytest.approx(2.5e9, rel=1e-3)


def test_run_with_an_aborted_log_or_short_wave_fails(tmp_path):
    write_run(tmp_path, 2.5e9, log="doAnalyses: TRAN:  Timestep too small\n")
    segments = [(0.0, 0.5e-9, 2.0e-9, 10, 0)]
    with pytest.raises(snipe_bench.SimulationError, match="ngspice reports"):
        sweep.frequencies(tmp_path, segments, 0.7, 2)
    write_run(tmp_path, 2.5e9)
    with pytest.raises(snipe_bench.SimulationError, match="before the last window"):
        sweep.frequencies(tmp_path, [(0.0, 0.5e-9, 5e-9, 10, 0)], 0.7, 2)
    (tmp_path / sweep.WAVE).write_text("0 0.1 0.2 0.3\n1e-12 x 0.2 0.3 0.4\n")
    with pytest.raises(ValueError):
        sweep.frequencies(tmp_path, segments, 0.7, 2)
    (tmp_path / sweep.WAVE).unlink()
    with pytest.raises(ValueError, match="cannot read"):
        sweep.frequencies(tmp_path, segments, 0.7, 2)


def test_header_takes_the_temperature_and_keeps_the_corner(tmp_path):
    corner = type("Corner", (), {})()
    corner.header = tmp_path / "corner.spice"
    corner.header.write_text("* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param cscale=1.0\n")
    out = sweep.header_at(corner, -12.5, tmp_path / "header.spice").read_text()
    assert out == "* tt\n.include models.pm\n.temp -12.5\n.param vdd=0.7\n.param cscale=1.0\n"
    corner.header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(snipe_bench.SimulationError, match="0 .temp lines"):
        sweep.header_at(corner, 0, tmp_path / "header.spice")
    corner.header.write_text(".temp 25\n.temp 27\n")
    with pytest.raises(snipe_bench.SimulationError, match="2 .temp lines"):
        sweep.header_at(corner, 0, tmp_path / "header.spice")


# table rows

def test_rows_give_the_range_end_where_the_calibration_holds():
    results = {"ff": [{"ratio": 10, "band": 88, "fine": 73, "low": None, "high": -11.0}],
               "ss": [{"ratio": 10, "band": 24, "fine": 107, "low": 65.0, "high": None}],
               "tt": [{"ratio": 10, "band": 49, "fine": 62, "low": -20.0, "high": 119.0}]}
    rows = sweep.swing_rows(results)
    assert rows[0] == ("ff", 10, 88, 73, -40.0, True, -11.0, False, 29.0)
    assert rows[1] == ("ss", 10, 24, 107, 65.0, False, 125.0, True, 60.0)
    assert rows[2] == ("tt", 10, 49, 62, -20.0, False, 119.0, False, 139.0)


def test_signoff_corner_other_than_the_one_asked_for_fails(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* corner\n.temp 125\n")
    values = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
              "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": 0.665, "SIGNOFF_CSCALE": 1.1, "SIGNOFF_RSCALE": 1.15,
              "SIGNOFF_CORNER": "ss"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    runs = sweep.Sweep(tmp_path / "runs")
    assert runs.corner("ss").vdd == pytest.approx(0.665)
    with pytest.raises(snipe_bench.SimulationError, match="asked for tt"):
        runs.corner("tt")
    monkeypatch.setenv("SIGNOFF_WSCALE", "2")
    with pytest.raises(snipe_bench.SimulationError, match="wscale 2"):
        runs.corner("ss")
