import math
import re
import shutil
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

import lock_time

ROOT = Path(__file__).resolve().parents[1]

T = lock_time.T_REF


def edges(count):
    return 1e-9 + T * np.arange(count)


def test_last_entry_counts():
    times = edges(400)
    errors = np.full(400, 50e-12)
    errors[20:30] = 4e-12       # in band, then out once
    errors[30:33] = -12e-12
    errors[33:] = -3e-12
    lock = lock_time.lock_time(times, errors, times[0], times[-1])
    assert lock == pytest.approx(33 * T, abs=1e-15)


def test_start_is_the_reference():
    times = edges(400)
    errors = np.where(np.arange(400) < 50, 30e-12, 0.0)
    lock = lock_time.lock_time(times, errors, times[10], times[-1])
    assert lock == pytest.approx(40 * T, abs=1e-15)


def test_edge_of_band_and_nan():
    times = edges(300)
    errors = np.full(300, 10e-12)
    errors[:5] = np.nan         # PFD off
    errors[5] = 10.5e-12
    assert lock_time.lock_time(times, errors, times[0], times[-1]) == pytest.approx(6 * T)


def test_never_in_band_fails():
    times = edges(300)
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times, np.full(300, 11e-12), times[0], times[-1])


def test_leaves_band_at_end_fails():
    times = edges(300)
    errors = np.zeros(300)
    errors[-1] = -20e-12
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times, errors, times[0], times[-1])


def test_ends_within_hold_margin_fails():
    times = edges(300)
    errors = np.full(300, 40e-12)
    held = int(lock_time.HOLD_MARGIN / T) - 2
    errors[-held:] = 0.0
    with pytest.raises(lock_time.LockError, match="held"):
        lock_time.lock_time(times, errors, times[0], times[-1])
    errors[-held - 4:] = 0.0
    assert lock_time.lock_time(times, errors, times[0], times[-1]) > 0


def test_truncated_run_fails():
    times = edges(300)
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times[:200], np.zeros(200), times[0], times[-1])


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([1e-9, 2e-9], [0.0]),
    ([2e-9, 1e-9], [0.0, 0.0]),
    ([1e-9, math.inf], [0.0, 0.0]),
    (["a", "b"], [0.0, 0.0]),
    ([1e-9, 2e-9], ["x", 0.0]),
])
def test_garbled_input_fails(times, errors):
    with pytest.raises(lock_time.LockError):
        lock_time.lock_time(times, errors, 0.0, 2e-9)


def test_worst_both_orders():
    assert lock_time.worst({8: 0.61, 10: 0.55, 15: 0.93}) == (15, 0.93)
    assert lock_time.worst({15: 0.52, 10: 0.55, 8: 0.91}) == (8, 0.91)


def test_worst_with_failed_run_fails():
    with pytest.raises(lock_time.LockError):
        lock_time.worst({8: 0.5, 10: math.nan, 15: 0.7})
    with pytest.raises(lock_time.LockError):
        lock_time.worst({})


def table_fit():
    """Made-up table: fine-0 period 200 ps + 2.5 ps a band, fine span 6% of it."""
    table = []
    for band in lock_time.TABLE_BANDS:
        low = 200e-12 + 2.5e-12 * band
        table += [[band, 0, low], [band, 127, low * 1.06]]
    low = 200e-12 + 2.5e-12 * 48
    return {"table": table, "band": 48, "t_fine0": low, "t_fine127": low * 1.06}


def test_table_model_known_answer():
    model = lock_time.table_model(table_fit())
    assert model["residual_pct"] < 1e-6
    assert lock_time.period_of(model, 100, 0) == pytest.approx(450e-12, rel=1e-9)
    assert lock_time.period_of(model, 100, 127) == pytest.approx(477e-12, rel=1e-9)
    band = lock_time.band_for(model, 320e-12)
    assert lock_time.period_of(model, band, 64) == pytest.approx(320e-12, rel=1e-9)


def test_table_not_monotonic_fails():
    fit = table_fit()
    fit["table"][2][2] = 600e-12    # band 64 at fine 0 slower than band 127
    with pytest.raises(ValueError):
        lock_time.table_model(fit)


def test_table_missing_end_fails():
    fit = table_fit()
    del fit["table"][1]
    with pytest.raises(ValueError):
        lock_time.table_model(fit)


def test_table_band_follows_the_ratio():
    model = lock_time.table_model(table_fit())
    band8, band15 = lock_time.table_band(model, 8), lock_time.table_band(model, 15)
    assert band8 > band15
    assert lock_time.period_of(model, band8, 64) == pytest.approx(400e-12, rel=1e-9)


# race start offset

RACE_N = 10
RIG_T = lock_time.measure.RIG_PERIOD
RIG_FIRST = lock_time.measure.RIG_FIRST_EDGE
VDD = 0.7


def square(t, rises, width):
    """0 to VDD pulses of this width, with 10 ps ramps centred on each rise and fall."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / 10e-12 + 0.5, 0, 1)
                       * np.clip((rise + width - t) / 10e-12 + 0.5, 0, 1))
    return v * VDD


def race_waves(fb_late, ref_late, period=320e-12):
    """A made-up race: ph0 from the release edge k + 2 on, the fb side N periods plus fb_late
    after it, the reference side ref_late after edge k + 3."""
    t = np.arange(0, RIG_FIRST + 3 * RIG_T + 0.6e-9, 1e-12)
    release, compare = RIG_FIRST + 2 * RIG_T, RIG_FIRST + 3 * RIG_T
    ph0 = release + 21e-12 + period * np.arange(40)
    return {"time": t, "v(ref)": square(t, RIG_FIRST + RIG_T * np.arange(4), RIG_T / 2),
            "v(ph0)": square(t, ph0[ph0 < t[-1] - period], period / 2),
            "v(xfd.race_ref)": square(t, [compare + ref_late], 1e-9),
            "v(xfd.race_fb)": square(t, [release + RACE_N * period + fb_late], 1e-9)}


def test_race_offset_known_answer():
    late = lock_time.race_start_offset(race_waves(81e-12, 74e-12), RACE_N, VDD)
    assert late["offset"] == pytest.approx(7e-12, abs=0.05e-12)
    early = lock_time.race_start_offset(race_waves(74e-12, 81e-12), RACE_N, VDD)
    assert early["offset"] == pytest.approx(-7e-12, abs=0.05e-12)


def test_race_offset_swapped_edges_flip_the_sign():
    waves = race_waves(81e-12, 74e-12)
    waves["v(xfd.race_ref)"], waves["v(xfd.race_fb)"] = waves["v(xfd.race_fb)"], waves["v(xfd.race_ref)"]
    assert lock_time.race_start_offset(waves, RACE_N, VDD)["offset"] == pytest.approx(-7e-12, abs=0.05e-12)


def test_race_offset_counts_the_raced_period():
    # a DCO 0.6% slow: its N periods are the fb side's ideal time, not one reference period
    race = lock_time.race_start_offset(race_waves(90e-12, 74e-12, period=322e-12), RACE_N, VDD)
    assert race["offset"] == pytest.approx(16e-12, abs=0.05e-12)
    assert race["period"] == pytest.approx(322e-12, abs=0.01e-12)


@pytest.mark.parametrize("spoil", ["missing", "garbled", "two_fb", "no_ring", "short"])
def test_race_offset_bad_input_fails(spoil):
    waves = race_waves(81e-12, 74e-12)
    if spoil == "missing":
        del waves["v(xfd.race_fb)"]
    elif spoil == "garbled":
        waves["v(ref)"] = ["x"] * waves["time"].size
    elif spoil == "two_fb":
        t = waves["time"]
        waves["v(xfd.race_fb)"] = square(t, [9.0e-9, 10.3e-9], 0.2e-9)
    elif spoil == "no_ring":
        waves["v(ph0)"] = np.zeros_like(waves["time"])
    else:
        waves = {name: values[:5000] for name, values in waves.items()}
    with pytest.raises(lock_time.LockError):
        lock_time.race_start_offset(waves, RACE_N, VDD)


def test_race_offsets_rule():
    assert lock_time.race_offsets(-6.3e-12, 10) == (-6.3e-12,)
    assert lock_time.race_offsets(-6.3e-12, 8) == (6.3e-12, -6.3e-12)
    assert lock_time.race_offsets(4.0e-12, 15) == (4.0e-12, -4.0e-12)
    for bad in (math.nan, None, "5"):
        with pytest.raises(lock_time.LockError):
            lock_time.race_offsets(bad, 8)


# worst over cases

def fake_run(n, offsets, values):
    run = {"n": n, "offsets": offsets}
    for phase, value in zip(lock_time.PHASES, values):
        run[phase] = {"lock_us": value, "cal_fail": 0}
    return run


def test_pick_names_the_worst_case_both_orders():
    runs = {8: fake_run(8, (5e-12, -5e-12), [0.61, 0.40, 0.52, 0.45, 0.93]),
            15: fake_run(15, (5e-12, -5e-12), [0.70, 0.38, 0.41, 0.66, 0.55])}
    figures = lock_time.pick(runs)
    assert figures["lock_search_us"] == 0.93
    assert figures["lock_search_us_case"] == "N = 8, search, race offset -5.00 ps"
    assert figures["lock_reload_us"] == 0.66
    assert figures["lock_reload_us_case"] == "N = 15, reload, table x0.997"
    runs = {8: fake_run(8, (5e-12, -5e-12), [0.93, 0.66, 0.41, 0.38, 0.61]),
            15: fake_run(15, (5e-12, -5e-12), [0.55, 0.40, 0.70, 0.45, 0.52])}
    figures = lock_time.pick(runs)
    assert figures["lock_search_us_case"] == "N = 8, search, race offset +5.00 ps"
    assert figures["lock_reload_us"] == 0.70
    assert figures["lock_reload_us_case"] == "N = 15, reload, table x1.003"


def test_pick_failed_case_has_no_figure():
    runs = {10: fake_run(10, (-2e-12,), [0.5, 0.4, math.nan, 0.4])}
    figures = lock_time.pick(runs)
    assert figures["lock_search_us"] == 0.5
    assert math.isnan(figures["lock_reload_us"])
    assert "table x1.003" in figures["lock_reload_us_case"]
    runs[10]["search"]["cal_fail"] = 1
    assert math.isnan(lock_time.pick(runs)["lock_search_us"])


def test_worst_of_named_cases_both_orders():
    assert lock_time.worst({"a": 0.2, "b": 0.7, "c": 0.5}) == ("b", 0.7)
    assert lock_time.worst({"a": 0.7, "b": 0.2, "c": 0.5}) == ("a", 0.7)
    with pytest.raises(lock_time.LockError):
        lock_time.worst({"a": 0.2, "b": "0.9"})


# register words

def test_reset_words_are_the_loop_models():
    words = lock_time.reset_words()
    assert words["gain"] == lock_time.loop_model.register_word(lock_time.loop_model.GAIN_RESET)
    assert words["lock_gain"] == lock_time.loop_model.register_word(
        lock_time.loop_model.LOCK_GAIN_RESET)
    assert lock_time.word_text(0xB719) == "0xB719 (Kp 11/2^7, Ki 1/2^9)"


def test_reset_words_mismatch_or_missing_fails():
    text = lock_time.RTL.read_text()
    gain = lock_time.loop_model.register_word(lock_time.loop_model.GAIN_RESET)
    other = re.sub(r"(\bGAIN_RESET\s*=\s*16')h[0-9a-fA-F_]+", rf"\1h{gain ^ 1:04x}", text, count=1)
    assert other != text
    with pytest.raises(lock_time.LockError):
        lock_time.reset_words(other)
    with pytest.raises(lock_time.LockError):
        lock_time.reset_words(text.replace("LOCKGAIN_RESET", "LOCKGAIN_START"))


def test_lock_hold_follows_the_lock_count():
    assert lock_time.LOCK_COUNT == lock_time.loop_model.LOCK_COUNT_RESET
    assert lock_time.LOCK_HOLD == math.ceil(lock_time.HOLD_MARGIN / T) + lock_time.LOCK_COUNT
    text = (ROOT / "rtl" / "cosim" / "snipe_lock_cosim.sv").read_text()
    assert re.search(rf"parameter int HOLD\s*=\s*{lock_time.LOCK_HOLD},", text)


def test_harness_writes_no_gain():
    text = (ROOT / "rtl" / "cosim" / "snipe_lock_cosim.sv").read_text()
    writes = re.findall(r"reg_addr\s*=\s*4'd(\d+)", text)
    assert writes and set(writes) <= {"0", "1"}


# deck and moved table

def deck_fit():
    fit = table_fit() | {"t_tdc": 5.56e-12, "t_div": 78e-12, "t_retime": 74e-12,
                         "start_share": 0.024, "t_release": 61e-12}
    return fit, lock_time.table_model(fit)


def test_deck_races_each_search_at_its_offset():
    fit, model = deck_fit()
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    lines, _ = lock_time.lock_deck(corner, "x.so", fit, model, 8, 5e-6, "lock_n8", (5e-12, -5e-12))
    delays = {line.split()[0]: float(line.split("pulse(")[1].split()[2])
              for line in lines if line.startswith("vref")}
    assert delays["vref_race2"] - delays["vref_race"] == pytest.approx(10e-12, abs=1e-15)
    base = lock_time.FIRST_EDGE + lock_time.race_delay(fit, 8, 0.0) - lock_time.EDGE / 2
    assert delays["vref_race"] == pytest.approx(base - 5e-12, abs=1e-15)
    assert any(f"move={lock_time.TABLE_MOVE:g}" in line for line in lines)
    assert lock_time.TABLE_MOVE == 0.003


def run_case(tmp_path, model, case, tran, names):
    """One deck of tests/cases/lock on one compiled model, its named nodes read back."""
    osdi = ROOT / "build" / "osdi" / f"{model}.osdi"
    if not osdi.is_file() or shutil.which("ngspice") is None:
        pytest.fail(f"build/osdi/{model}.osdi or ngspice missing (make osdi)")
    deck = (ROOT / "tests" / "cases" / "lock" / f"{case}.sp").read_text().replace(".end\n", "")
    out = tmp_path / f"{case}.txt"
    deck += "\n".join([".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
                       tran, f"wrdata {out} " + " ".join(f"v({name})" for name in names),
                       ".endc", ".end", ""])
    (tmp_path / f"{case}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{case}.sp"], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    return lock_time.measure.read_wrdata(out, names)


def test_moved_table_moves_by_the_stated_factor(tmp_path):
    names = ["ph0_stored", "ph0_slow", "ph0_fast"]
    waves = run_case(tmp_path, "lock_osc", "osc_move", "tran 1p 12n 0 1p", names)
    periods = {}
    for name in names:
        rises = lock_time.measure.crossings(waves["time"], waves[name], 0.35, "rise")
        rises = rises[rises > 2e-9]
        assert rises.size > 20
        periods[name] = (rises[-1] - rises[0]) / (rises.size - 1)
    assert periods["ph0_stored"] == pytest.approx(300e-12, rel=1e-4)
    assert periods["ph0_slow"] / periods["ph0_stored"] == pytest.approx(1.003, abs=2e-5)
    assert periods["ph0_fast"] / periods["ph0_stored"] == pytest.approx(0.997, abs=2e-5)


# phases of a lock run

def lock_waves(starts, entries, count, done=True):
    """Made-up lock-deck waves on the quarter-period grid: phase k + 1 from edge starts[k], the
    PFD on from two edges after each request, its error 50 ps until edge entries[k], then 1 ps."""
    time = lock_time.FIRST_EDGE + lock_time.T_REF / 4 * np.arange(4 * count)
    edge = ((time - lock_time.FIRST_EDGE) // lock_time.T_REF).astype(int)
    phase = np.zeros(edge.size, dtype=int)
    enable = np.zeros(edge.size, dtype=int)
    error = np.zeros(edge.size)
    for number, (start, entry) in enumerate(zip(starts, entries), 1):
        inside = edge >= start
        phase[inside] = number
        enable[inside] = edge[inside] >= start + 2
        error[inside] = np.where(edge[inside] < entry, 50e-12, 1e-12)
    if done:
        phase[edge >= count - 5] = lock_time.PHASE_DONE
    waves = {"time": time, "perr": error * 1e9}

    def high(flags):
        return np.where(np.broadcast_to(flags, edge.shape), VDD, 0.0)

    waves |= {f"phase{i}": high((phase >> i) & 1) for i in range(3)}
    waves |= {"enable": high(enable), "locked": high(enable), "lol": high(False),
              "cal_fail": high(False), "mode": high(False), "table_slow": high(phase == 3),
              "table_fast": high(phase == 4)}
    waves |= {f"band{i}": high((49 >> i) & 1) for i in range(7)}
    waves |= {f"fine{i}": high((67 >> i) & 1) for i in range(7)}
    return waves


def test_analyse_splits_the_phases_known_answer():
    starts, entries = [5, 300, 600, 900], [120, 360, 700, 950]
    result = lock_time.analyse(lock_waves(starts, entries, 1200), VDD)
    assert result["edges"] == dict(zip(lock_time.PHASES[:4], starts))
    for phase, start, entry in zip(lock_time.PHASES, starts, entries):
        assert result[phase]["lock_us"] == pytest.approx((entry - start) * T * 1e6, abs=1e-9)
    assert result["reload_slow"]["table"] == (1, 0)
    assert result["reload_fast"]["table"] == (0, 1)
    assert result["reload"]["cycles"] == 300


def test_analyse_second_search():
    starts, entries = [5, 300, 600, 900, 1200], [120, 360, 700, 950, 1330]
    result = lock_time.analyse(lock_waves(starts, entries, 1600), VDD, lock_time.PHASES)
    assert result["search2"]["lock_us"] == pytest.approx(130 * T * 1e6, abs=1e-9)


def test_analyse_run_that_stopped_early_fails():
    with pytest.raises(lock_time.SimulationError):
        lock_time.analyse(lock_waves([5, 300, 600], [120, 360, 700], 900, done=False), VDD)
    with pytest.raises(lock_time.SimulationError):
        lock_time.analyse(lock_waves([5, 300, 600, 900], [120, 360, 700, 950], 1200, done=False),
                          VDD)


def test_analyse_phase_that_never_locks_has_no_figure():
    result = lock_time.analyse(lock_waves([5, 300, 600, 900], [120, 2000, 700, 950], 1200), VDD)
    assert math.isnan(result["reload"]["lock_us"])
    assert result["reload_slow"]["lock_us"] == pytest.approx(100 * T * 1e6, abs=1e-9)


# false locks

STEP = 5.8e-12


def staircase_good(errors):
    """Updates of at most two taps on a 5.8 ps staircase, none where the PFD was off."""
    errors = np.asarray(errors, dtype=float)
    with np.errstate(invalid="ignore"):
        return np.isfinite(errors) & (np.floor(np.abs(errors) / STEP) <= 2)


def pre_lock_case():
    """Pull-in at a 5.8 ps step: out, 7 updates at 0 taps, 3 at 4 taps (25 ps), 12 at 2 taps
    (15 ps, outside the 10 ps window), one at 3 taps, then 1 ps from edge 33 on; `locked` rises
    at edges 5 and 63."""
    errors = np.concatenate([np.full(10, 50e-12), np.full(7, 5e-12), np.full(3, 25e-12),
                             np.full(12, 15e-12), [20e-12], np.full(40, 1e-12)])
    locked = np.zeros(errors.size, dtype=int)
    locked[5:8] = 1
    locked[63:] = 1
    return errors, staircase_good(errors), locked


def test_lock_entry_known_answer():
    errors, _, _ = pre_lock_case()
    assert lock_time.lock_entry(errors) == 33
    assert lock_time.lock_entry(np.full(5, 1e-12)) == 0
    assert lock_time.lock_entry([1e-12, 20e-12]) == 2
    assert lock_time.lock_entry([1e-12, math.nan, 1e-12]) == 2


def test_pre_lock_known_answer():
    errors, good, locked = pre_lock_case()
    found = lock_time.pre_lock(good, locked, lock_time.lock_entry(errors))
    assert found["false_locks"] == 1
    assert found["good_run"] == 12 and found["good_run_end"] == 31
    assert found["rises"] == [5, 63]
    # the 25 ps updates read as good join the runs either side
    good[17:20] = True
    assert lock_time.pre_lock(good, locked, 33)["good_run"] == 22


def test_pre_lock_run_on_the_last_edge_outside_sets_locked_at_the_lock_time():
    # 6 good updates on edges 5 to 10, the last at 12 ps: a count of 6 sets `locked` at edge 11,
    # the lock time's, and a count of 5 at edge 10, before it
    errors = np.concatenate([np.full(5, 50e-12), np.full(6, 12e-12), np.full(20, 1e-12)])
    locked = np.zeros(errors.size, dtype=int)
    assert lock_time.lock_entry(errors) == 11
    found = lock_time.pre_lock(staircase_good(errors), locked, 11)
    assert found["good_run"] == 5 and found["good_run_end"] == 9


def test_pre_lock_checks_the_first_rise_against_the_tap_rule():
    _, good, locked = pre_lock_case()
    # a count of 3 is first reached on edge 12, so the tap rule sets the first rise at 13
    first = lock_time.pre_lock(good, locked, 33, count=3)
    assert first["rise_gap"] == first["rises"][0] - 13 != 0
    locked = np.zeros_like(locked)
    locked[13:] = 1
    found = lock_time.pre_lock(good, locked, 33, count=3)
    assert found["false_locks"] == 1 and found["rise_gap"] == 0
    locked[13] = 0
    assert lock_time.pre_lock(good, locked, 33, count=3)["rise_gap"] == 1
    # a count never reached, and no rise
    never = lock_time.pre_lock(good, np.zeros_like(locked), 33, count=50)
    assert never["rises"] == [] and never["rise_gap"] == 0
    risen = np.zeros_like(locked)
    risen[20:] = 1
    assert lock_time.pre_lock(good, risen, 33, count=50)["rise_gap"] is None
    assert "rise_gap" not in lock_time.pre_lock(good, locked, 33)


def test_pre_lock_rise_at_the_lock_edge_is_no_false_lock():
    _, good, locked = pre_lock_case()
    locked = np.zeros_like(locked)
    locked[33:] = 1
    assert lock_time.pre_lock(good, locked, 33)["false_locks"] == 0
    locked[32:] = 1
    assert lock_time.pre_lock(good, locked, 33)["false_locks"] == 1


def test_pre_lock_pfd_off_ends_a_run_and_no_lock_counts_all():
    errors, _, locked = pre_lock_case()
    errors[25] = math.nan
    good = staircase_good(errors)
    assert lock_time.pre_lock(good, locked, 33)["good_run"] == 7
    found = lock_time.pre_lock(good, locked, None)
    assert found["false_locks"] == 2 and found["good_run"] == 40


@pytest.mark.parametrize("good, locked, entry", [
    ([1, 1], [0, 1, 1], 0),
    ([], [], 0),
    ([1, 1], [0, 2], 0),
    ([1, 2], [0, 1], 0),
    ([1, 1], [0.0, 0.5], 0),
    ([0.5, 1], [0, 1], 0),
    (["a", "b"], [0, 1], 0),
    ([1, 1], [0, 1], 3),
    ([1, 1], [0, 1], -1),
    ([1, 1], [0, 1], 1.0),
])
def test_pre_lock_garbled_input_fails(good, locked, entry):
    with pytest.raises(lock_time.LockError):
        lock_time.pre_lock(good, locked, entry)


def test_pick_counts_false_locks_and_the_longest_run_both_orders():
    for order in ((4, 30), (30, 4)):
        runs = {n: fake_run(n, (5e-12, -5e-12), [0.5, 0.4, 0.4, 0.4, 0.5]) for n in (8, 15)}
        for run, longest in zip(runs.values(), order):
            for phase in lock_time.PHASES:
                run[phase] |= {"good_run": 2, "false_locks": 0}
            run["reload_slow"] |= {"good_run": longest, "false_locks": 1 if longest == 30 else 0}
        figures = lock_time.pick(runs)
        assert figures["false_locks"] == 1 and figures["false_lock_phases"] == 10
        assert figures["pre_lock_run"] == 30
        n = 8 if order[0] == 30 else 15
        assert figures["pre_lock_run_case"] == f"N = {n}, reload, table x1.003"
        lines = lock_time.figure_lines(figures, 64)
        assert "false_locks = 1 " in lines[2] and "pre_lock_run = 30 " in lines[3]
        assert "64 is 34 above it, 2.13 times it" in lines[3]


def test_pick_without_runs_of_updates_prints_no_false_locks():
    runs = {10: fake_run(10, (-2e-12,), [0.5, 0.4, 0.4, 0.4])}
    figures = lock_time.pick(runs)
    assert "false_locks" not in figures and len(lock_time.figure_lines(figures)) == 2


def test_analyse_counts_false_locks_from_the_tap_pin():
    count = lock_time.LOCK_COUNT
    starts, entries = [5, 300, 600, 900], [120, 500, 700, 950]
    waves = lock_waves(starts, entries, 1200)
    time = waves["time"]
    edge = ((time - lock_time.FIRST_EDGE) // lock_time.T_REF).astype(int)
    # in the reload 12 ps (2 taps) for count + 10 edges before its lock, of which the last,
    # outside the window, does not count: `locked` rises 10 edges before the lock, elsewhere
    # count edges after it, as the tap rule sets it
    waves["perr"] = np.where((edge >= 490 - count) & (edge < 500), 12e-3, waves["perr"])
    lock_at = np.zeros(edge.size, dtype=bool)
    for start, entry, stop in zip(starts, entries, starts[1:] + [1200]):
        rise = 490 if start == 300 else entry + count
        lock_at |= (edge >= rise) & (edge < stop)
    waves["locked"] = np.where(lock_at, VDD, 0.0)
    assert "good_run" not in lock_time.analyse(waves, VDD)["reload"]
    # the thermometer's third tap, high from 3 taps (17.4 ps) on
    waves[lock_time.TAP_PIN] = np.where(np.abs(waves["perr"]) > 3 * STEP * 1e9, VDD, 0.0)
    result = lock_time.analyse(waves, VDD)
    assert [result[phase]["false_locks"] for phase in lock_time.PHASES[:4]] == [0, 1, 0, 0]
    assert [result[phase]["good_run"] for phase in lock_time.PHASES[:4]] == [0, count + 9, 0, 0]
    # the pin, not the error, sets the reading: one tap high in the reload's run splits it
    split = waves[lock_time.TAP_PIN].copy()
    split[edge == 490 - count + 4] = VDD
    assert lock_time.analyse(waves | {lock_time.TAP_PIN: split}, VDD)["reload"]["rise_gap"] != 0
    assert [result[phase]["rise_gap"] for phase in lock_time.PHASES[:4]] == [0, 0, 0, 0]
    # `locked` a cycle before the tap rule: the gap counts edges, with its sign
    waves["locked"] = np.where(lock_at | (edge == 489), VDD, 0.0)
    assert lock_time.analyse(waves, VDD)["reload"]["rise_gap"] == -1
    waves["locked"] = np.where(lock_at & (edge != 490), VDD, 0.0)
    assert lock_time.analyse(waves, VDD)["reload"]["rise_gap"] == 1


def test_analyse_does_not_count_the_first_compared_edge_after_a_restart():
    count = lock_time.LOCK_COUNT
    starts, entries = [5, 300, 600, 900], [120, 300, 700, 950]
    waves = lock_waves(starts, entries, 1200)
    edge = ((waves["time"] - lock_time.FIRST_EDGE) // lock_time.T_REF).astype(int)
    # the reload reads 1 ps from its first compared edge, 303, whose update the logic holds, so
    # its rule counts from 304
    lock_at = np.zeros(edge.size, dtype=bool)
    for start, entry, stop in zip(starts, entries, starts[1:] + [1200]):
        lock_at |= (edge >= (304 if start == 300 else entry) + count) & (edge < stop)
    waves["locked"] = np.where(lock_at, VDD, 0.0)
    waves[lock_time.TAP_PIN] = np.where(np.abs(waves["perr"]) > 3 * STEP * 1e9, VDD, 0.0)
    result = lock_time.analyse(waves, VDD)
    assert [result[phase]["rise_gap"] for phase in lock_time.PHASES[:4]] == [0, 0, 0, 0]
    # a rise count edges after the first compared edge is one edge early
    waves["locked"] = np.where(lock_at | (edge == 303 + count), VDD, 0.0)
    assert lock_time.analyse(waves, VDD)["reload"]["rise_gap"] == -1


# reference phase step of the loop bench's behavioural run

def run_pfd_step(tmp_path):
    waves = run_case(tmp_path, "lock_pfd_tdc", "pfd_step", "tran 5p 20n 0 5p",
                     ["perr_plain", "perr_step"])
    # held errors a quarter period after each rise, cycles 1 to 5 (rises 1 to 13.8 ns)
    when = 1e-9 + T * np.arange(1, 5) + T / 4
    return {name: np.interp(when, waves["time"], waves[name]) * 1e-9
            for name in ("perr_plain", "perr_step")}


def test_pfd_reference_step_known_answer(tmp_path):
    errors = run_pfd_step(tmp_path)
    # as deployed: fb 0.1 cycle late at every edge
    assert errors["perr_plain"] == pytest.approx([320e-12] * 4, abs=0.05e-12)
    # stepped at 9 ns: the edges at 4.2 and 7.4 ns as before, from 10.6 ns on 40 ps more late
    assert errors["perr_step"] == pytest.approx([320e-12, 320e-12, 360e-12, 360e-12],
                                                abs=0.05e-12)


def test_lock_deck_leaves_the_reference_step_at_its_default():
    fit, model = deck_fit()
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    lines, _ = lock_time.lock_deck(corner, "x.so", fit, model, 10, 5e-6, "lock_n10", (0.0,))
    text = "\n".join(lines)
    assert "rstep" not in text and "tstep" not in text
    source = (ROOT / "model" / "lock_pfd_tdc.va").read_text()
    assert re.search(r"parameter real rstep = 0;", source)


def step_fit():
    return {"band": 49, "t_fine0": 305.18e-12, "t_fine": 238.3e-15, "t_div": 77.8e-12,
            "t_retime": 69.0e-12, "t_release": 61.0e-12, "start_share": 0.0244,
            "t_tdc": 5.69e-12}


def test_step_table_is_exact_at_the_fit_band():
    fit = step_fit()
    model = lock_time.step_table(fit)
    for band in (0, fit["band"], 127):
        assert lock_time.period_of(model, band, 0) == pytest.approx(fit["t_fine0"], rel=1e-12)
        assert lock_time.period_of(model, band, 62.19) == pytest.approx(
            fit["t_fine0"] + 62.19 * fit["t_fine"], rel=1e-12)


def test_step_deck_takes_the_fit_and_the_step():
    fit = step_fit()
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    lines, names = lock_time.step_deck(corner, "x.so", fit, [(0, 0), (1e-9, 0.7)], 10.3e-9,
                                       80e-9, 40e-12, 42e-9, "behavioural_step")
    text = "\n".join(lines)
    assert "rstep=4.000000e-11 tstep=4.200000e-08" in text
    assert "tfirst=1.030000e-08" in text
    assert f"skew={fit['t_release'] - lock_time.OUT_DELAY:.6e}" in text
    assert "a0=3.051800000e-10 a1=0.000000000e+00" in text
    assert f"c0={127 * fit['t_fine']:.9e}" in text
    # the release from the harness's arm: restart on the edge that sees it, hold on the next
    assert "afd_out [fd_restart fd_q2] [restart hold] fd_dac" in text
    assert "perr" in names and "enable" in names


def step_waves(errors, compared, off=None, stop=None):
    time = np.arange(0, compared[-1] + T, 10e-12)
    perr = np.zeros_like(time)
    for edge, error in zip(compared, errors):
        perr[time >= edge] = error * 1e9
    enable = np.where(time > compared[0] - T / 2, 0.7, 0.0)
    if off is not None:
        enable[(time > compared[off] - T / 2) & (time < compared[off] + T / 2)] = 0.0
    waves = {"time": time, "perr": perr, "enable": enable, "sign": np.where(perr > 0, 0.7, 0.0)}
    waves |= {f"tdc{i}": np.where(np.abs(perr) * 1e-9 >= (i + 1) * 5e-12, 0.7, 0.0)
              for i in range(16)}
    if stop is not None:
        waves = {name: wave[time < stop] for name, wave in waves.items()}
    return waves


def test_step_errors_known_answer():
    compared = 10e-9 + T * np.arange(4)
    errors = np.array([-1.5e-12, 0.5e-12, 41e-12, -12e-12])
    result = lock_time.step_errors(step_waves(errors, compared), compared, 0.7)
    assert result["errors"] == pytest.approx(errors, abs=1e-16)
    assert result["readings"] == [(0, 0), (0, 1), (8, 1), (2, 0)]


def test_step_errors_pfd_off_or_short_run_fails():
    compared = 10e-9 + T * np.arange(4)
    errors = np.array([-1.5e-12, 0.5e-12, 41e-12, -12e-12])
    with pytest.raises(lock_time.SimulationError):
        lock_time.step_errors(step_waves(errors, compared, off=2), compared, 0.7)
    with pytest.raises(lock_time.SimulationError):
        lock_time.step_errors(step_waves(errors, compared, stop=compared[-1]), compared, 0.7)
