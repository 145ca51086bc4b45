import os
from types import SimpleNamespace

import numpy as np
import pytest

import dco
import snipe_bench

LEVEL = 0.35
RUNS = 4


def bands(overlap_at=None, overlap_pct=1.5):
    """Band tops falling 1% a band, fine range 3%, so each overlap is about 2%."""
    top = 5e9 * 0.99 ** np.arange(dco.BANDS)
    bottom = top * 0.97
    if overlap_at is not None:
        bottom[overlap_at] = top[overlap_at + 1] / (1 + overlap_pct / 100)
    return top, bottom


def sweep(runs=RUNS):
    """Codes of the sweep in snake order, shared out in equal runs."""
    codes = [dco.code_at(s) for s in range(2 * dco.BANDS)]
    size = len(codes) // runs
    return [codes[k * size:(k + 1) * size] for k in range(runs)]


def write_run(folder, codes, top, bottom, cycles=4, swap_fine=False):
    """Sines on the measured phases, 45 degrees apart, at each code's frequency in its segment,
    after a settling segment."""
    os.makedirs(folder, exist_ok=True)
    times, values, rows = [], [], []
    t = 1e-9
    shifts = 2 * np.pi * np.arange(len(dco.MEASURED)) / 8
    for band, fine in codes:
        use_top = (fine == 0) != swap_fine
        f = top[band] if use_top else bottom[band]
        length = (cycles + 1) / f
        local = np.linspace(0, length, 60 * (cycles + 1), endpoint=False)
        times.append(t + local)
        values.append(LEVEL + LEVEL * np.sin(2 * np.pi * f * local[:, None] - 1.0 - shifts))
        rows.append((t + 0.5 / f, t + length, band, fine))
        t += length
    times.append([t + 1e-11])
    values.append(values[-1][-1:])
    time = np.concatenate(times)
    np.savetxt(os.path.join(folder, dco.WAVE), np.column_stack([time, np.concatenate(values)]))
    dco.write_schedule(os.path.join(folder, dco.SCHEDULE), rows)
    with open(os.path.join(folder, dco.LOG), "w") as handle:
        handle.write("No. of Data Rows : 1000\n")


def write_case(folder, top, bottom, runs=None, **options):
    runs = sweep() if runs is None else runs
    names = [f"run{k}" for k in range(len(runs))]
    for name, codes in zip(names, runs):
        write_run(os.path.join(folder, name), codes, top, bottom, **options)
    return names


def run(folder, names, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(2 * LEVEL))
    dco.post(names)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {name: float(value) for name, value in printed.items()}


# known answers

def test_known_bands(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    result = run(tmp_path, names, monkeypatch, capsys)
    assert set(result) == {"fmin_ghz", "fmax_ghz", "overlap_pct"}
    assert result["fmax_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert result["fmin_ghz"] == pytest.approx(bottom[-1] / 1e9, rel=1e-3)
    expected = (0.99 / 0.97 - 1) * 100
    assert result["overlap_pct"] == pytest.approx(expected, abs=0.02)
    table = np.genfromtxt(tmp_path / "dco_bands.csv", delimiter=",", names=True)
    assert table["f_fine127_ghz"][10] == pytest.approx(bottom[10] / 1e9, rel=1e-3)


def test_runs_in_any_split_give_one_table(tmp_path):
    top, bottom = bands()
    one = write_case(tmp_path / "one", top, bottom, runs=sweep(1))
    eight = write_case(tmp_path / "eight", top, bottom, runs=sweep(8))
    merged_one = dco.merge([tmp_path / "one" / name for name in one], LEVEL)
    merged_eight = dco.merge([tmp_path / "eight" / name for name in eight], LEVEL)
    for a, b in zip(merged_one, merged_eight):
        assert a == pytest.approx(b, rel=1e-9)
    assert merged_eight[0] == pytest.approx(top, rel=1e-3)
    assert merged_eight[1] == pytest.approx(bottom, rel=1e-3)


@pytest.mark.parametrize("where", [3, dco.BANDS // RUNS - 1, dco.BANDS - 2])
def test_least_overlap_found_anywhere(tmp_path, monkeypatch, capsys, where):
    top, bottom = bands(overlap_at=where, overlap_pct=0.6)
    names = write_case(tmp_path, top, bottom)
    assert run(tmp_path, names, monkeypatch, capsys)["overlap_pct"] == pytest.approx(0.6, abs=0.02)


def square(t, period, duty, delay=0.0):
    """0 to 2 LEVEL, high for duty of each period from delay on."""
    return 2 * LEVEL * (((t - delay) / period) % 1.0 < duty)


def sawtooth(t, period, rise_share, delay=0.0):
    """0 to 2 LEVEL: a slow rise over rise_share of each period, then a fast fall."""
    phase = ((t - delay) / period) % 1.0
    return 2 * LEVEL * np.where(phase < rise_share, phase / rise_share, (1 - phase) / (1 - rise_share))


LEVELS = [2 * LEVEL * share for share in dco.LEVELS]


def test_window_frequency_known_answer():
    t = np.arange(0, 2e-9, 0.1e-12)
    period = 263e-12
    waves = [LEVEL + LEVEL * np.sin(2 * np.pi * (t / period - k / 8)) for k in range(4)]
    f = dco.window_frequency(dco.crossing_series(t, waves, LEVELS), 0.3e-9, 0.3e-9 + dco.WINDOW * period)
    assert f == pytest.approx(1 / period, rel=1e-4)
    # the same window at twice the frequency
    fast = [LEVEL + LEVEL * np.sin(4 * np.pi * (t / period - k / 8)) for k in range(4)]
    assert dco.window_frequency(dco.crossing_series(t, fast, LEVELS), 0.3e-9, 0.3e-9 + dco.WINDOW * period) == pytest.approx(2 / period, rel=1e-4)


def test_window_frequency_levels_do_not_bias_an_uneven_edge():
    """A slow rise and a fast fall cross the levels at unequal spacings; every period stays one period."""
    t = np.arange(0, 2e-9, 0.05e-12)
    waves = [sawtooth(t, 200e-12, 0.8, delay=k * 25e-12) for k in range(4)]
    for start in np.arange(0.3e-9, 0.5e-9, 17e-12):
        assert dco.window_frequency(dco.crossing_series(t, waves, LEVELS), start, start + dco.WINDOW * 200e-12) == pytest.approx(5e9, rel=1e-4)


def test_window_frequency_counts_falling_edges_as_whole_periods():
    """Only the falling edges 25 and 125 ps fall in the window: one full period, not a high time."""
    t = np.arange(0, 1e-9, 0.05e-12)
    wave = square(t, 100e-12, 0.25)
    assert dco.window_frequency(dco.crossing_series(t, [wave], [LEVEL]), 10e-12, 130e-12) == pytest.approx(10e9, rel=1e-3)
    # the same with the edge directions swapped
    assert dco.window_frequency(dco.crossing_series(t, [2 * LEVEL - wave], [LEVEL]), 10e-12, 130e-12) == pytest.approx(10e9, rel=1e-3)


def test_window_frequency_takes_every_phase_and_level():
    """Phase 1 has the only rising pair in the window; phase 0 alone has none."""
    t = np.arange(0, 1e-9, 0.05e-12)
    waves = [square(t, 100e-12, 0.5), square(t, 100e-12, 0.5, delay=12.5e-12)]
    assert dco.window_frequency(dco.crossing_series(t, waves, [LEVEL]), 5e-12, 115e-12) == pytest.approx(10e9, rel=1e-3)
    with pytest.raises(ValueError, match="no full period"):
        dco.window_frequency(dco.crossing_series(t, waves[:1], [LEVEL]), 5e-12, 105e-12)
    # a slow rise crosses the low level 16 ps before the middle one: only the low level has a pair
    ramp = sawtooth(t, 100e-12, 0.8)
    window = (20e-12, 126e-12)
    with pytest.raises(ValueError, match="no full period"):
        dco.window_frequency(dco.crossing_series(t, [ramp], [LEVEL]), *window)
    assert dco.window_frequency(dco.crossing_series(t, [ramp], LEVELS), *window) == pytest.approx(10e9, rel=1e-3)


@pytest.mark.parametrize("window", [(2e-10, 2.9e-10), (3e-10, 3e-10), (3e-10, 2e-10)])
def test_window_frequency_short_or_empty_window_fails(window):
    t = np.arange(0, 1e-9, 0.1e-12)
    waves = [square(t, 100e-12, 0.5)]
    with pytest.raises(ValueError):
        dco.window_frequency(dco.crossing_series(t, waves, LEVELS), *window)


def table_found(scale=1.0):
    return {(band, fine): 1 / snipe_bench.dco_expected_period(band, fine, scale) for band, fine in dco.table_codes()}


def test_table_periods_interpolate_between_table_bands():
    period_of = dco.table_periods(table_found(0.8))
    for band in dco.TABLE_BANDS:
        assert period_of(band, 0) == pytest.approx(snipe_bench.dco_expected_period(band, 0, 0.8), rel=1e-9)
    # fine 127 is linear in band, so the interpolation is exact there too
    assert period_of(45, dco.FINE_TOP) == pytest.approx(snipe_bench.dco_expected_period(45, dco.FINE_TOP, 0.8), rel=1e-9)
    assert period_of(45, 0) < period_of(45, dco.FINE_TOP)


def test_table_periods_fail_on_a_missing_or_unordered_code():
    found = table_found()
    del found[(dco.TABLE_BANDS[2], 0)]
    with pytest.raises(ValueError, match="lacks"):
        dco.table_periods(found)
    found = table_found()
    found[(dco.TABLE_BANDS[1], 0)], found[(dco.TABLE_BANDS[2], 0)] = (
        found[(dco.TABLE_BANDS[2], 0)], found[(dco.TABLE_BANDS[1], 0)])
    with pytest.raises(ValueError, match="do not rise"):
        dco.table_periods(found)


def test_table_covers_both_ends_of_each_table_band():
    codes = [(band, fine) for _, _, _, band, fine in dco.table_schedule(1.0)]
    assert sorted(codes) == sorted((band, fine) for band in dco.TABLE_BANDS for fine in (0, dco.FINE_TOP))
    for (_, _, _, band, fine), (_, _, _, after, after_fine) in zip(dco.table_schedule(1.0)[:-1],
                                                                  dco.table_schedule(1.0)[1:]):
        assert (band == after) != (fine == after_fine)


# the bench's own split

def test_bench_schedule_covers_every_code_once():
    period_of = dco.table_periods(table_found())
    codes = [(band, fine) for run in range(dco.RUNS) for _, _, _, band, fine in dco.schedule(run, period_of)]
    assert sorted(codes) == [(band, fine) for band in range(dco.BANDS) for fine in (0, dco.FINE_TOP)]


def test_bench_windows_follow_the_table():
    """Each window opens after its code change has settled and lasts WINDOW table periods; every
    run steps one bit group at a time."""
    period_of = dco.table_periods(table_found(0.7))
    for run in range(dco.RUNS):
        segments = dco.schedule(run, period_of)
        assert segments[0][3] == dco.FIRST_BANDS[run] and segments[0][4] == 0
        first = period_of(*segments[0][3:])
        assert segments[0][1] >= dco.HOLD_FALL + dco.FIRST_SETTLE * first
        assert segments[0][2] - segments[0][1] == pytest.approx(dco.FIRST_WINDOW * first, rel=1e-9)
        for before, (start, t_from, t_to, band, fine) in zip(segments, segments[1:]):
            period = period_of(band, fine)
            assert start == pytest.approx(before[2])
            assert t_to - t_from == pytest.approx(dco.WINDOW * period, rel=1e-9)
            settle = dco.settling(before[3:], (band, fine), period, period_of(0, 0))
            assert t_from - start == pytest.approx(settle, rel=1e-9)
            assert (band == before[3]) != (fine == before[4])


@pytest.mark.parametrize("before, after, opens", [
    ((5, 0), (5, 127), False), ((5, 127), (5, 0), True),      # fine bits close, open
    ((4, 127), (5, 127), False), ((5, 0), (6, 0), True),      # band 4 to 5 closes bit 0; 5 to 6 opens it
    ((63, 0), (64, 0), True), ((64, 0), (63, 0), True), ((0, 0), (127, 0), False)])
def test_settling_is_longer_where_a_switch_opens(before, after, opens):
    assert dco.opens(before, after) == opens
    edge, code = dco.OPEN_SETTLE if opens else dco.CLOSE_SETTLE
    assert dco.settling(before, after, 400e-12, 90e-12) == pytest.approx(edge * 90e-12 + code * 400e-12)
    # a switch that opens settles longer at a slow band
    assert dco.settling((5, 127), (5, 0), 400e-12, 90e-12) > dco.settling((5, 0), (5, 127), 400e-12, 90e-12)


def test_first_code_is_set_from_the_start():
    segments = dco.schedule(2, dco.table_periods(table_found()))
    points = dco.source_points(segments, lambda seg: 0.7 * ((seg[3] >> 6) & 1), 1e-6)
    assert points[0] == (0.0, 0.7)
    points = dco.source_points(segments, lambda seg: 0.7 * (seg[4] == dco.FINE_TOP), 1e-6)
    assert points[0] == (0.0, 0.0) and points[1] == (segments[1][0], 0.0)
    assert points[2] == pytest.approx((segments[1][0] + dco.EDGE, 0.7))


def test_deck_saves_and_writes_the_measured_phases():
    corner = SimpleNamespace(vdd=0.7, header="header.spice", netlist="cells.spice")
    text = dco.deck("table", dco.table_schedule(1.0), corner)
    saved = " ".join(f"v({name})" for name in dco.MEASURED)
    assert f"save {saved}\n" in text and f"wrdata {dco.WAVE} {saved}\n" in text


# failures

def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    with pytest.raises(ValueError, match="codes in no run"):
        run(tmp_path, names[:-1], monkeypatch, capsys)


def test_missing_run_folder_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    with pytest.raises(ValueError):
        run(tmp_path, names + ["run9"], monkeypatch, capsys)


def test_code_repeated_across_runs_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    runs = sweep()
    runs[2] = runs[2] + [runs[1][-1]]
    names = write_case(tmp_path, top, bottom, runs=runs)
    with pytest.raises(ValueError, match="again in"):
        run(tmp_path, names, monkeypatch, capsys)


def test_code_missing_across_runs_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    runs = sweep()
    runs[1] = runs[1][:-1]
    names = write_case(tmp_path, top, bottom, runs=runs)
    with pytest.raises(ValueError, match="codes in no run"):
        run(tmp_path, names, monkeypatch, capsys)


def test_code_repeated_in_a_run_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    runs = sweep()
    runs[3] = runs[3] + [runs[3][0]]
    names = write_case(tmp_path, top, bottom, runs=runs)
    with pytest.raises(ValueError, match="repeated code"):
        run(tmp_path, names, monkeypatch, capsys)


def test_swapped_fine_ends_fail(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom, swap_fine=True)
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


@pytest.mark.parametrize("name", [dco.WAVE, dco.SCHEDULE, dco.LOG])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    os.remove(tmp_path / names[1] / name)
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


def test_short_waveform_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    wave = tmp_path / names[2] / dco.WAVE
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    with open(tmp_path / names[0] / dco.WAVE, "a") as handle:
        handle.write("1e-6 x\n")
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


@pytest.mark.parametrize("line", ["1e-9 2e-9 1 x\n", "1e-9 2e-9 1\n", "3e-9 2e-9 1 0\n", "1e-9 2e-9 1.5 0\n"])
def test_garbled_schedule_fails(tmp_path, monkeypatch, capsys, line):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    with open(tmp_path / names[1] / dco.SCHEDULE, "a") as handle:
        handle.write(line)
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


def test_schedule_without_header_fails(tmp_path, monkeypatch, capsys):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    schedule = tmp_path / names[1] / dco.SCHEDULE
    schedule.write_text("\n".join(schedule.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                                  "Error: no such vector ph0\n", "run simulation(s) aborted\n"])
def test_aborted_run_fails(tmp_path, monkeypatch, capsys, text):
    top, bottom = bands()
    names = write_case(tmp_path, top, bottom)
    (tmp_path / names[3] / dco.LOG).write_text(text)
    with pytest.raises(ValueError):
        run(tmp_path, names, monkeypatch, capsys)


def test_no_runs_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        run(tmp_path, [], monkeypatch, capsys)


# the bench's runner, with a stand-in for ngspice

FAKE = """#!/bin/sh
case "$(cat fate 2>/dev/null)" in
  exit) echo "Error: stopped"; exit 1 ;;
  abort) echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"; echo "run simulation(s) aborted"; exit 0 ;;
  *) echo "No. of Data Rows : 1000"; exit 0 ;;
esac
"""


def fake_runs(tmp_path, monkeypatch, fates):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folders = []
    for k, fate in enumerate(fates):
        folder = tmp_path / f"run{k}"
        folder.mkdir()
        (folder / "run.sp").write_text("* stand-in\n")
        (folder / "fate").write_text(fate)
        folders.append(folder)
    return folders


def fake_runner(tmp_path):
    corner = SimpleNamespace(dir=tmp_path, init_dir=None)
    return snipe_bench.Runner(corner, pool=snipe_bench.Pool(tmp_path / "pool", slots=64))


def test_runner_gives_cpu_of_every_run(tmp_path, monkeypatch):
    cpu = dco.run_all(fake_runs(tmp_path, monkeypatch, ["ok"] * RUNS), fake_runner(tmp_path))
    assert len(cpu) == RUNS and all(seconds >= 0 for seconds in cpu)


@pytest.mark.parametrize("fate", ["exit", "abort"])
def test_runner_fails_on_a_failed_run(tmp_path, monkeypatch, fate):
    with pytest.raises(dco.BenchError, match="run2"):
        dco.run_all(fake_runs(tmp_path, monkeypatch, ["ok", "ok", fate, "ok"]), fake_runner(tmp_path))


def test_bench_outside_signoff_fails(monkeypatch):
    with pytest.raises(dco.BenchError, match="unset"):
        dco.Corner(environ={"SIGNOFF_HEADER": "header.spice"})
