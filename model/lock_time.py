#!/usr/bin/env python3
"""SNIPE lock time on the behavioural loop: a cold start with both searches, then reloads of the
stored set into the DCO table as stored and moved."""

import argparse
import concurrent.futures
import contextlib
import math
import re
import sys

import numpy as np

import block_fits
import loop_model
import snipe_bench as measure
import snipe_cosim as cosim
from snipe_bench import ROOT, Corner, Runner, SimulationError, control_section

T_REF = block_fits.T_REF
NS = (8, 10, 15)
LOCK_WINDOW = 10e-12
HOLD_MARGIN = 300e-9
LIMIT_SEARCH = 2.0e-6
LIMIT_RELOAD = 1.0e-6
WINDOW_W = 40e-12
# fb side of the race late by this; the race balances at zero frequency error
RACE_OFFSET = 0.0
# the ratio whose band the model bench races on transistors
RACE_RATIO = 10
RACE_PROBES = measure.RACE_PROBES
# the moved reloads: every period of the table times 1 + TABLE_MOVE, then 1 - TABLE_MOVE
TABLE_MOVE = 0.003
# clk bridge 1 ps, d_cosim 10 ps, half of the 12 ps dac edge
OUT_DELAY = 17e-12
FIRST_EDGE = 0.8e-9
EDGE = 15e-12
# the logic's lock rule at reset (LOCKCFG): this many updates in a row with at most LOCK_TAPS taps
LOCK_COUNT = loop_model.LOCK_COUNT_RESET
LOCK_TAPS = loop_model.LOCK_TAPS
# the thermometer's tap that is high from LOCK_TAPS + 1 taps on
TAP_PIN = f"tdc{LOCK_TAPS}"
# Each phase ends this many cycles after `locked` rises (the hold margin and the lock count), or
# once watched to its limit plus the hold margin.
LOCK_HOLD = int(math.ceil(HOLD_MARGIN / T_REF)) + LOCK_COUNT
WATCH_SEARCH = int(math.ceil((LIMIT_SEARCH + HOLD_MARGIN) / T_REF))
WATCH_RELOAD = int(math.ceil((LIMIT_RELOAD + HOLD_MARGIN) / T_REF))
# the store and the reload after it
STORE_GAP = 4
PHASES = ("search", "reload", "reload_slow", "reload_fast", "search2")
SEARCHES = ("search", "search2")
TMAX = 2.5e-12
TABLE_BANDS = (0, 64, 127)
PHASE_DONE = 7
# the log line of the stop at the end of the sequence
STOPPED = re.compile(r"condition met: stop\s+when v\(done\)")
RTL = ROOT / "rtl" / "snipe_ctrl.sv"


class LockError(ValueError):
    pass


# lock measurement

def lock_time(times, errors, start, stop, window=LOCK_WINDOW, margin=HOLD_MARGIN):
    """Time from start until |error| stays within window up to stop.

    times: compared reference edges; errors: PFD error at each (NaN where the PFD was off).
    The last entry into the window counts, the error must stay inside to the last edge, and
    that edge must come at least margin after the entry and within one cycle of stop.
    """
    try:
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
        start, stop = float(start), float(stop)
    except (TypeError, ValueError) as error:
        raise LockError(f"garbled input: {error}") from None
    if times.ndim != 1 or errors.shape != times.shape or times.size == 0:
        raise LockError("times and errors must be equal, non-empty series")
    if not (np.all(np.isfinite(times)) and math.isfinite(start) and math.isfinite(stop)):
        raise LockError("times must be finite")
    if np.any(np.diff(times) <= 0) or stop < start:
        raise LockError("times must rise, and stop must not come before start")
    inside = (times >= start) & (times <= stop)
    times, errors = times[inside], errors[inside]
    if not times.size:
        raise LockError("no edge between start and stop")
    if times[-1] < stop - 1.5 * T_REF:
        raise LockError(f"edges end at {times[-1]:.4e} s, before {stop:.4e} s")
    good = np.isfinite(errors) & (np.abs(errors) <= window)
    if not good[-1]:
        raise LockError("error outside the window at the end")
    bad = np.nonzero(~good)[0]
    entry = times[bad[-1] + 1] if bad.size else times[0]
    if times[-1] - entry < margin:
        raise LockError(f"held {(times[-1] - entry) * 1e9:.0f} ns, less than"
                        f" {margin * 1e9:.0f} ns")
    return float(entry - start)


def worst(per_case):
    """Largest value over the cases, with its case; every case must have a finite value."""
    if not per_case:
        raise LockError("no figures to pick from")
    for case, value in per_case.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LockError(f"{case} has no figure")
    case = max(per_case, key=lambda key: per_case[key])
    return case, per_case[case]


# false locks

def lock_entry(errors, window=LOCK_WINDOW):
    """Index of the edge from which the error stays within window to the last edge (the lock
    time's edge); the length of errors when the last edge is outside. NaN counts as outside."""
    errors = np.asarray(errors, dtype=float)
    bad = np.nonzero(~(np.isfinite(errors) & (np.abs(errors) <= window)))[0]
    return int(bad[-1] + 1) if bad.size else 0


def pre_lock(good, locked, entry, count=None):
    """`locked` rises before the lock time, and the longest run of good updates before it, in
    one phase.

    good: whether each edge's update read at most LOCK_TAPS taps (False where the PFD was off,
    which ends a run); locked: the flag read at each edge's fall; entry: index of the lock time's
    edge, or None for a phase with no lock time, where every edge counts.
    A lock count C sets `locked` at the edge after the C-th update of such a run, which comes
    before the lock time when a run that ends before the lock time's last edge outside the window
    reaches C: that count gives a false lock. A run that ends on that edge sets `locked` at the
    lock time, so only the runs before it count.
    With count, rise_gap is the edges from where the tap rule at that count, on this reading,
    sets the first rise to where the logic set it (0 where they agree, None where either has
    none): the model's tap pin is read at the fall, and an error on a tap's edge can read one
    side there and the other in the logic.
    """
    good = np.asarray(good)
    locked = np.asarray(locked)
    if good.ndim != 1 or locked.shape != good.shape or good.size == 0:
        raise LockError("good and locked must be equal, non-empty series")
    for name, series in (("good", good), ("locked", locked)):
        if series.dtype.kind not in "iub" or not np.all((series == 0) | (series == 1)):
            raise LockError(f"{name} must be logic levels 0 and 1")
    if entry is None:
        entry = good.size
    if isinstance(entry, bool) or not isinstance(entry, (int, np.integer)) \
            or not 0 <= entry <= good.size:
        raise LockError(f"lock edge {entry!r} is not an edge of the phase")
    # the request clears `locked` from the phase before within its first edges
    rises = np.nonzero((locked[1:] == 1) & (locked[:-1] == 0))[0] + 1
    run, longest, end = 0, 0, None
    for index in range(good.size if entry == good.size else max(int(entry) - 1, 0)):
        run = run + 1 if good[index] else 0
        if run > longest:
            longest, end = run, index
    if count is not None:
        run, expected = 0, None
        for index in range(good.size - 1):
            run = run + 1 if good[index] else 0
            if run >= count:
                expected = index + 1
                break
        first = int(rises[0]) if rises.size else None
        gap = (first - expected if first is not None and expected is not None
               else 0 if first == expected else None)
    return {"false_locks": int(np.sum(rises < entry)), "good_run": longest, "good_run_end": end,
            "rises": rises.tolist()} | ({"rise_gap": gap} if count is not None else {})


# race start offset

def race_start_offset(waves, ratio, vdd):
    """Start offset of one race of the detector's rig, fb side late positive, with the steady
    DCO period, the release edge and the two race flops' edges."""
    try:
        timing = measure.race_timing(waves, ratio, vdd)
    except SimulationError as error:
        raise LockError(str(error)) from None
    return {name: timing[name] for name in ("offset", "period", "release", "race_ref", "race_fb")}


def race_offsets(offset, n, measured=RACE_RATIO):
    """Start offsets that the searches at ratio n race with, from the offset measured at the band
    of ratio measured: that offset there, and both signs of its size at any other ratio, whose
    band is not raced."""
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise LockError(f"race offset {offset!r} is not a number")
    if n == measured:
        return (float(offset),)
    return (abs(float(offset)), -abs(float(offset)))


# register words

def reset_words(text=None):
    """The logic's reset GAIN and LOCKGAIN words, which must equal the loop model's pairs."""
    text = RTL.read_text() if text is None else text
    words = {}
    for name in ("GAIN_RESET", "LOCKGAIN_RESET"):
        found = re.search(rf"\b{name}\s*=\s*16'h([0-9a-fA-F_]+)\s*;", text)
        if not found:
            raise LockError(f"no {name} word in the logic")
        words[name] = int(found[1].replace("_", ""), 16)
    for name, pair in (("GAIN_RESET", loop_model.GAIN_RESET),
                       ("LOCKGAIN_RESET", loop_model.LOCK_GAIN_RESET)):
        if words[name] != loop_model.register_word(pair):
            raise LockError(f"{name} is 0x{words[name]:04X} in the logic and"
                            f" 0x{loop_model.register_word(pair):04X} in the loop model")
    return {"gain": words["GAIN_RESET"], "lock_gain": words["LOCKGAIN_RESET"]}


def word_text(word):
    return (f"0x{word:04X} (Kp {word >> 12}/2^{(word >> 8) & 15},"
            f" Ki {(word >> 4) & 15}/2^{word & 15})")


# DCO table

def table_segments():
    return [(band, fine) for band in TABLE_BANDS for fine in (0, 127)]


def fit_table(runner, corner):
    """Periods at TABLE_BANDS at both fine ends, from one transient of the transistor DCO."""
    settle, window = 2, 4
    segments = table_segments()
    lines, starts, tstop = block_fits.fit_deck(corner, segments, settle, window)
    lines = control_section(lines, corner, tstop, 4e-12, ["v(ph0)"], "fit_table.txt")
    waves = runner.run("fit_table", lines, ["ph0"], "fit_table.txt")
    edges = measure.crossings(waves["time"], waves["ph0"], corner.vdd / 2, "rise")
    periods = {}
    for (band, fine), begin, end in zip(segments, starts, list(starts[1:]) + [tstop]):
        inside = edges[(edges > begin + settle * block_fits.slow_period(band)) & (edges < end)]
        if inside.size < 4:
            raise SimulationError(f"fit_table: ring not running at band {band} fine {fine}")
        periods[(band, fine)] = float((inside[-1] - inside[0]) / (inside.size - 1))
    return {"table": [[band, fine, period] for (band, fine), period in periods.items()]}


def table_model(fit):
    """Cubic in band of the fine-0 period and of the fine span through the coarse table and
    the fine fit's band (least squares with more than four bands); fine is linear between its
    ends. The fit's own band is exact, so the N = 10 loop runs at the fitted period."""
    points = {(int(band), int(fine)): period for band, fine, period in fit["table"]}
    points[(fit["band"], 0)] = fit["t_fine0"]
    points[(fit["band"], 127)] = fit["t_fine127"]
    bands = sorted({band for band, _ in points})
    if any((band, fine) not in points for band in bands for fine in (0, 127)) or len(bands) < 3:
        raise ValueError("the DCO table needs both fine ends at three bands or more")
    low = np.array([points[(band, 0)] for band in bands])
    span = np.array([points[(band, 127)] for band in bands]) - low
    degree = min(3, len(bands) - 1)
    a = np.zeros(4)
    c = np.zeros(4)
    a[:degree + 1] = np.polyfit(bands, low, degree)[::-1]
    c[:degree + 1] = np.polyfit(bands, span, degree)[::-1]
    model = {"a": a.tolist(), "c": c.tolist()}
    grid = np.arange(128)
    if np.any(np.diff(period_of(model, grid, 0)) <= 0) or np.any(span_of(model, grid) <= 0):
        raise ValueError("the fitted DCO table is not monotonic in band and fine")
    model["residual_pct"] = float(max(
        np.max(np.abs(period_of(model, np.array(bands), 0) / low - 1)),
        np.max(np.abs(period_of(model, np.array(bands), 127) / (low + span) - 1))) * 100)
    return model


def cubic(coefficients, band):
    return sum(value * band ** power for power, value in enumerate(coefficients))


def span_of(model, band):
    return cubic(model["c"], band)


def period_of(model, band, fine):
    return cubic(model["a"], band) + span_of(model, band) * fine / 127


def band_for(model, period):
    """Band (with fraction) whose mid-scale period is the target, by bisection."""
    low, high = 0.0, 127.0
    if not period_of(model, low, 64) <= period <= period_of(model, high, 64):
        raise ValueError(f"{1 / period / 1e9:.4f} GHz is outside the DCO table at fine 64")
    for _ in range(60):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if period_of(model, mid, 64) < period else (low, mid)
    return 0.5 * (low + high)


# deck

def pulse(node, delay, vdd):
    return (f"v{node} {node} 0 pulse(0 {vdd} {delay - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e}"
            f" {T_REF / 2 - EDGE:.6e} {T_REF:.6e})")


def race_delay(fit, n, offset=RACE_OFFSET):
    """Replica delay of the race's reference side: release, first edge and divider delay,
    less the start offset (fb side late by offset)."""
    return (OUT_DELAY + skew_of(fit) + fit["start_share"] / (n * block_fits.F_REF) + fit["t_div"]
            - offset)


def skew_of(fit):
    return max(fit["t_release"] - OUT_DELAY, 0.0)


def sequence_cycles(second):
    """Reference cycles from the start request to the end of the longest sequence."""
    return WATCH_SEARCH + STORE_GAP + 3 * WATCH_RELOAD + (WATCH_SEARCH if second else 0) + 4


def model_lines(fit, model, tables, tfirst, osc_extra="", pfd_extra=""):
    """lock_osc with its table and delays, and lock_pfd_tdc with its reference grid from tfirst.

    tables: the oscillator's table_slow and table_fast nodes.
    """
    code = " ".join(f"band{i}" for i in range(7)) + " " + " ".join(f"fine{i}" for i in range(7))
    taps = " ".join(f"tdc{i}" for i in range(16))
    a, c = model["a"], model["c"]
    return [".model lockosc snipe_lock_osc",
            f"Nosc {code}",
            f"+ hold n0 n1 n2 n3 restart {tables} ph0 fb_div fb fbphase fbperiod clk_sd"
            " vdd vss lockosc",
            "+ " + " ".join(f"a{k}={a[k]:.9e}" for k in range(4)),
            "+ " + " ".join(f"c{k}={c[k]:.9e}" for k in range(4)),
            f"+ tdiv={fit['t_div']:.6e} tretime={fit['t_retime']:.6e} skew={skew_of(fit):.6e}"
            f" park={1 - fit['start_share']:.4f}{osc_extra}",
            ".model lockpfd snipe_lock_pfd_tdc",
            f"Npfd ref fbphase fbperiod enable {taps} sign in_window perr vdd vss lockpfd",
            f"+ tref={T_REF:.6e} tfirst={tfirst:.6e} step={fit['t_tdc']:.6e}"
            f" window={WINDOW_W:.3e}{pfd_extra}"]


def lock_deck(corner, library, fit, model, n, tstop, label, offsets):
    """offsets: the start offset of the first search's race and of the second's (fb late)."""
    vdd = corner.vdd
    race = ", ".join(f"{offset * 1e12:+.2f}" for offset in offsets)
    lines = [f"* SNIPE lock-time model, N = {n}, {corner.name}, race offsets {race} ps",
             f".param vdd={vdd}",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0",
             pulse("ref", FIRST_EDGE, vdd),
             pulse("ref_race", FIRST_EDGE + race_delay(fit, n, offsets[0]), vdd),
             pulse("ref_race2", FIRST_EDGE + race_delay(fit, n, offsets[-1]), vdd),
             f"vrst rst_n 0 pwl(0 0 0.3n 0 {0.3e-9 + EDGE:.3e} {vdd})"]
    lines += model_lines(fit, model, "table_slow table_fast", FIRST_EDGE,
                         osc_extra=f" move={TABLE_MOVE:g}")
    lines += cosim.instance_lines(library, nodes={"clk": "ref"}, inputs=cosim.LOCK_INPUTS,
                                  outputs=cosim.LOCK_OUTPUTS).splitlines()
    lines += [f"Cw_{net} {net} vss 1f"
              for net in ("fb_div", "fb", "clk_sd", "ph0", "ref_race", "ref_race2")]

    saves = ["v(perr)", "v(enable)", "v(locked)", "v(lol)", "v(cal_fail)", "v(mode)",
             f"v({TAP_PIN})"]
    saves += [f"v(band{i})" for i in range(7)]
    saves += [f"v(fine{i})" for i in range(7)] + [f"v(phase{i})" for i in range(3)]
    saves += ["v(table_slow)", "v(table_fast)"]
    names = [save[2:-1] for save in saves]
    osdi = ROOT / "build" / "osdi"
    # Output on the reference's quarter-period grid keeps the file small, and every value read
    # there is steady: the error is held and the logic's outputs changed 17 ps after a rise. The
    # run stops once the harness has ended its sequence.
    lines += [".options method=trap abstol=1e-10 interp", ".control", "set num_threads=1",
              "set numdgt=10", f"pre_osdi {osdi / 'lock_osc.osdi'}",
              f"pre_osdi {osdi / 'lock_pfd_tdc.osdi'}", f"save {' '.join(saves)} v(done)",
              f"stop when v(done) > {vdd / 2:g}",
              f"tran {T_REF / 4:.6e} {tstop:.6e} 0 {TMAX:.3e} uic",
              "set wr_singlescale", f"wrdata {label}.txt {' '.join(saves)}",
              "quit", ".endc", ".end"]
    return lines, names



# step deck: the loop bench's 40 ps step on the lock-time models

def step_table(fit):
    """A DCO table exact at the fit band: the fine-0 period and the fine step there, the same
    at every band, for a run that stays in that band."""
    return {"a": [fit["t_fine0"], 0.0, 0.0, 0.0], "c": [127 * fit["t_fine"], 0.0, 0.0, 0.0]}


def step_deck(corner, library, fit, ref_points, tfirst, tstop, rstep, tstep, label, tmax=TMAX):
    """lock_osc and lock_pfd_tdc with the loop bench's harness (snipe_cosim) and freqdet's
    release as an event model, as in the lock harness: restart at the edge that sees arm, hold
    at the next, both fall at the one after.

    ref_points: the ref pin's PWL points (it clocks the logic and times the PFD's samples);
    tfirst: a compared reference edge, from which the PFD's reference phase runs at T_REF;
    rstep, tstep: the reference phase step (edges rstep earlier from tstep on).
    """
    vdd = corner.vdd
    lines = [f"* SNIPE loop step on the lock-time model, N = {block_fits.N}, {corner.name}",
             f".param vdd={vdd}",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0"]
    lines += measure.pwl_lines("vref", "ref", ref_points)
    lines += [f"vrst rst_n 0 pwl(0 0 0.3n 0 {0.3e-9 + EDGE:.3e} {vdd})"]
    lines += model_lines(fit, step_table(fit), "vss vss", tfirst,
                         pfd_extra=f" rstep={rstep:.6e} tstep={tstep:.6e}")
    # no race in a manual start: fast low, valid with the window mode
    lines += cosim.instance_lines(library, nodes={"clk": "ref", "fast": "vss",
                                                  "valid": "mode"}).splitlines()
    # freqdet's release on the harness's own digital clk and arm, out 17 ps after the edge
    lines += ["afd_q1 ctrl_q_arm ctrl_d_clk null null fd_q1 null fd_flop",
              "afd_q2 fd_q1 ctrl_d_clk null null fd_q2 null fd_flop",
              "afd_or [fd_q1 fd_q2] fd_restart fd_or",
              "afd_out [fd_restart fd_q2] [restart hold] fd_dac",
              ".model fd_flop d_dff(clk_delay=9p set_delay=9p reset_delay=9p rise_delay=1p fall_delay=1p)",
              ".model fd_or d_or(rise_delay=1p fall_delay=1p)",
              ".model fd_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=12p"
              " t_fall=12p"]
    lines += [f"Cw_{net} {net} vss 1f" for net in ("fb_div", "fb", "clk_sd", "ph0")]

    saves = ["v(ref)", "v(perr)", "v(enable)", "v(sign)", "v(hold)"]
    saves += [f"v(tdc{i})" for i in range(16)]
    names = [save[2:-1] for save in saves]
    osdi = ROOT / "build" / "osdi"
    lines += [".options method=trap abstol=1e-10", ".control", "set num_threads=1",
              "set numdgt=10", f"pre_osdi {osdi / 'lock_osc.osdi'}",
              f"pre_osdi {osdi / 'lock_pfd_tdc.osdi'}", f"save {' '.join(saves)}",
              f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e} uic",
              "set wr_singlescale", f"wrdata {label}.txt {' '.join(saves)}",
              "quit", ".endc", ".end"]
    return lines, names


def step_errors(waves, compared, vdd):
    """The model PFD's error held at each compared reference edge, read before the next fall
    (fb late positive), with its TDC reading; a cycle with the PFD off fails."""
    time = waves["time"]
    compared = np.asarray(compared, dtype=float)
    if time[-1] < compared[-1] + T_REF / 4:
        raise SimulationError(f"step run stopped at {time[-1]:.4e} s, before its last compared"
                              " edge")
    when = compared + T_REF / 4
    enabled = np.interp(when, time, waves["enable"]) > vdd / 2
    if not np.all(enabled):
        raise SimulationError(f"step run: PFD off at compared cycles"
                              f" {(np.nonzero(~enabled)[0] + 1).tolist()}")
    errors = np.interp(when, time, waves["perr"]) * 1e-9
    taps = sum((np.interp(when, time, waves[f"tdc{i}"]) > vdd / 2).astype(int) for i in range(16))
    sign = (np.interp(when, time, waves["sign"]) > vdd / 2).astype(int)
    return {"errors": errors, "readings": list(zip(taps.tolist(), sign.tolist()))}


# runs

def table_band(model, n):
    """The band of the table whose mid-scale period is the target of ratio n."""
    return band_for(model, 1 / (n * block_fits.F_REF))


def run_label(n):
    return f"lock_n{n}"


def lock_run(runner, corner, fit, model, n, offsets, words):
    label = run_label(n)
    second = len(offsets) > 1
    # the harness build takes a core too, where the runner shares its cores
    with getattr(runner, "slot", contextlib.nullcontext)():
        library = cosim.build_lock_cosim(corner.dir / f"cosim_{label}", n, LOCK_HOLD,
                                         WATCH_SEARCH, WATCH_RELOAD, second)
    # start at about r5 after reset; the run stops at the end of the sequence
    tstop = FIRST_EDGE + (8 + sequence_cycles(second)) * T_REF
    lines, names = lock_deck(corner, library, fit, model, n, tstop, label, offsets)
    waves = run_deck(runner, corner, label, lines, names)
    result = analyse(waves, corner.vdd, PHASES if second else PHASES[:-1])
    result |= {"n": n, "table_band": table_band(model, n), "offsets": offsets, "words": words,
               "cpu_s": runner.cpu[label]}
    return result


def run_deck(runner, corner, label, lines, names):
    """One lock deck, which must end on the harness's stop and nothing else."""
    folder = corner.dir
    deck, log, data = folder / f"{label}.sp", folder / f"{label}.log", folder / f"{label}.txt"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    with getattr(runner, "slot", contextlib.nullcontext)():
        code = runner.launch(label, deck, log)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(measure.LOG_ERRORS, line, re.I)
           and "no error" not in line.lower() and "simulation interrupted" not in line]
    if code != 0 or bad or not STOPPED.search(text) or not data.is_file():
        raise SimulationError(f"{label}: ngspice failed or did not stop at the end of the sequence"
                              f" (exit {code}); see {log}: {bad[:3]}")
    measure.drop_repeated_times(data)
    return measure.read_wrdata(data, names)


def analyse(waves, vdd, phases=PHASES[:-1]):
    """Per reference edge: PFD error, enable and the logic's outputs, read on the falling edge;
    each phase of the sequence from its request to the next, as the harness numbers them. With
    the TDC's tap LOCK_TAPS in the waves, each phase's false locks and longest run of good
    updates before its lock time (pre_lock)."""
    time = waves["time"]
    count = int((time[-1] - FIRST_EDGE - T_REF / 2) / T_REF) + 1
    if count < 2:
        raise SimulationError(f"lock run stopped at {time[-1]:.4e} s")
    rises = FIRST_EDGE + T_REF * np.arange(count)
    falls = rises + T_REF / 2

    def at(name):
        return np.interp(falls, time, waves[name])

    bits = {name: (at(name) > vdd / 2).astype(int)
            for name in waves if name not in ("time", "perr")}
    band = sum(bits[f"band{i}"] << i for i in range(7))
    fine = sum(bits[f"fine{i}"] << i for i in range(7))
    phase = sum(bits[f"phase{i}"] << i for i in range(3))
    error = at("perr") * 1e-9
    # an edge is compared when the PFD was enabled before it and still is at its fall
    enabled = bits["enable"].astype(bool)
    compared = np.zeros_like(enabled)
    compared[1:] = enabled[1:] & enabled[:-1]
    error = np.where(compared, error, np.nan)
    # the logic takes no update at the first compared edge after a restart (SNIPE design
    # review, DR36)
    updated = np.zeros_like(compared)
    updated[1:] = compared[1:] & compared[:-1]

    # the harness numbers its phases from 1
    starts = []
    for number, name in enumerate(phases, 1):
        found = np.nonzero(phase == number)[0]
        if not found.size:
            raise SimulationError(f"lock run: the harness never reached its {name} (stopped at"
                                  f" {time[-1]:.4e} s)")
        starts.append(int(found[0]))
    done = np.nonzero(phase == PHASE_DONE)[0]
    if not done.size or np.any(np.diff(starts) <= 0) or done[0] <= starts[-1]:
        raise SimulationError(f"lock run stopped at {time[-1]:.4e} s, before its sequence ended")
    if bits["mode"][starts[0]] or bits["enable"][starts[0]]:
        raise SimulationError("the logic was not searching at the search request")
    ends = [start - 1 for start in starts[1:]] + [int(done[0]) - 1]
    result = {"rises": rises, "error": error, "edges": dict(zip(phases, starts))}
    for name, first, last in zip(phases, starts, ends):
        entry = {"start_us": rises[first] * 1e6, "cycles": last - first + 1,
                 "locked": int(bits["locked"][last]), "cal_fail": int(bits["cal_fail"][last]),
                 "lol": int(bits["lol"][last]), "band": int(band[last]),
                 "fine_mean": float(np.mean(fine[max(last - 63, first):last + 1])),
                 "table": (int(bits["table_slow"][last]), int(bits["table_fast"][last])),
                 "end_errors_ps": np.round(error[last - 7:last + 1] * 1e12, 2).tolist()}
        try:
            entry["lock_us"] = lock_time(rises, error, rises[first], rises[last]) * 1e6
        except LockError as problem:
            entry["lock_us"] = math.nan
            entry["problem"] = str(problem)
        if TAP_PIN in bits:
            # the logic reads each edge's taps at its fall, as here
            good = updated[first:last + 1] & (bits[TAP_PIN][first:last + 1] == 0)
            lock_edge = (lock_entry(error[first:last + 1]) if math.isfinite(entry["lock_us"])
                         else None)
            entry |= pre_lock(good, bits["locked"][first:last + 1], lock_edge, LOCK_COUNT)
        result[name] = entry
    return result


def case_name(run, phase):
    """The case of one phase of a run, as the printed lines name it."""
    if phase in SEARCHES:
        offset = run["offsets"][SEARCHES.index(phase)]
        return f"N = {run['n']}, search, race offset {offset * 1e12:+.2f} ps"
    table = {"reload": "table as stored", "reload_slow": f"table x{1 + TABLE_MOVE:g}",
             "reload_fast": f"table x{1 - TABLE_MOVE:g}"}[phase]
    return f"N = {run['n']}, reload, {table}"


def pick(runs):
    """Worst search and worst reload over every run and case, each with its case's name."""
    figures = {}
    for kind, key in (("search", "lock_search_us"), ("reload", "lock_reload_us")):
        per_case = {}
        for run in runs.values():
            for phase in PHASES:
                if phase in run and phase.startswith(kind):
                    # a search that failed calibration has no lock time
                    failed = phase in SEARCHES and run[phase]["cal_fail"]
                    per_case[case_name(run, phase)] = math.nan if failed else run[phase]["lock_us"]
        figures[f"{key}_cases"] = per_case
        try:
            figures[f"{key}_case"], figures[key] = worst(per_case)
        except LockError as problem:
            figures[f"{key}_case"], figures[key] = str(problem), math.nan
    # false locks over every phase, and the longest good run before a lock time
    phases = {case_name(run, phase): run[phase] for run in runs.values() for phase in PHASES
              if phase in run and "good_run" in run[phase]}
    if phases:
        figures["false_locks"] = sum(entry["false_locks"] for entry in phases.values())
        figures["false_lock_phases"] = len(phases)
        figures["pre_lock_run_case"], figures["pre_lock_run"] = worst(
            {case: entry["good_run"] for case, entry in phases.items()})
        # phases whose reading puts the first rise elsewhere than the logic did
        figures["rise_off"] = sorted(case for case, entry in phases.items()
                                     if entry.get("rise_gap", 0) != 0)
    return figures


def lock_times(runner, corner, fit, offset, ns=NS, pool=None, measured=RACE_RATIO):
    """Lock figures over the ratios and cases: worst of searches and of reloads, and each run's.

    fit: block_fits.fit_dco, fit_tdc and fit_release results with this module's fit_table, or the
    model bench's fits in the same form (its lock_fit).
    offset: the race's start offset measured at the band of ratio measured, fb side late by it.
    """
    model = table_model(fit)
    words = reset_words()
    own = pool is None
    pool = pool or concurrent.futures.ThreadPoolExecutor(max_workers=2)
    try:
        jobs = {n: pool.submit(lock_run, runner, corner, fit, model, n,
                               race_offsets(offset, n, measured), words) for n in ns}
        runs = {n: job.result() for n, job in jobs.items()}
    finally:
        if own:
            pool.shutdown(cancel_futures=True)
    return {"table": model, "runs": runs, "offset": offset, "measured": measured,
            "words": words} | pick(runs)


def run_lines(figures):
    """One line a run with its register words, and one a phase."""
    words = figures["words"]
    lines = []
    for n, run in sorted(figures["runs"].items()):
        lines.append(f"lock N = {n}: table band {run['table_band']:.2f}; RATIO {n}, GAIN"
                     f" {word_text(words['gain'])} and LOCKGAIN {word_text(words['lock_gain'])},"
                     f" reset words, x {loop_model.SCALE[n]}/16 in the logic; race offsets"
                     f" {', '.join(f'{o * 1e12:+.2f}' for o in run['offsets'])} ps;"
                     f" cpu {run['cpu_s']:.0f} s")
        for phase in PHASES:
            if phase not in run:
                continue
            entry = run[phase]
            lines.append(f"  {case_name(run, phase)}: lock {entry['lock_us']:.3f} us (model),"
                         f" locked {entry['locked']}, cal_fail {entry['cal_fail']}, lol"
                         f" {entry['lol']}, band {entry['band']}, fine mean"
                         f" {entry['fine_mean']:.2f}, {entry['cycles']} cycles, last errors"
                         f" {entry['end_errors_ps']} ps"
                         + (f", longest good run before the lock time {entry['good_run']},"
                            f" false locks {entry['false_locks']}" if "good_run" in entry else "")
                         + (f" ({entry['problem']})" if "problem" in entry else ""))
    return lines


def figure_lines(figures, count=LOCK_COUNT):
    lines = [f"lock_search_us = {figures['lock_search_us']:.3f} (model, worst: "
             f"{figures['lock_search_us_case']})",
             f"lock_reload_us = {figures['lock_reload_us']:.3f} (model, worst: "
             f"{figures['lock_reload_us_case']})"]
    if "false_locks" in figures:
        longest = figures["pre_lock_run"]
        margin = f", {count / longest:.2f} times it" if longest else ""
        lines += [f"false_locks = {figures['false_locks']} (model, `locked` rises before the lock"
                  f" time in {figures['false_lock_phases']} phases of the lock runs, lock count"
                  f" {count} at reset)",
                  f"pre_lock_run = {longest} (model, longest run of updates with taps <="
                  f" {LOCK_TAPS} before a lock time, worst: {figures['pre_lock_run_case']}; a lock"
                  f" count above it gives no false lock, the reset count {count} is"
                  f" {count - longest} above it{margin})",
                  f"pre_lock_reading_off = {len(figures['rise_off'])} (model, phases whose tap"
                  f" reading sets the first rise at another edge than the logic"
                  f"{': ' + ', '.join(figures['rise_off']) if figures['rise_off'] else ''})"]
    return lines


def report(figures, runner):
    model = figures["table"]
    for key, label in (("a", "fine-0 period"), ("c", "fine span")):
        terms = " + ".join(f"{value:.4e}·b^{power}" for power, value in enumerate(model[key]))
        print(f"dco table, {label} (s): {terms}")
    print(f"dco table residual at its points: {model['residual_pct']:.4f}%")
    print(f"race start offset {figures['offset'] * 1e12:+.2f} ps (fb side late), given for the"
          f" band of N = {figures['measured']}")
    for line in run_lines(figures):
        print(line)
    for label in sorted(runner.cpu):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    cpu = runner.cpu
    fits = max(cpu.get("fit_bands", 0) + sum(v for k, v in cpu.items() if k.startswith("fit_fine")),
               cpu.get("fit_tdc", 0), cpu.get("fit_release", 0), cpu.get("fit_table", 0))
    runs = [cpu[label] for label in cpu if label.startswith("lock_n")]
    print(f"cpu_chain_s = {fits + max(runs, default=0):.0f}")
    for line in figure_lines(figures):
        print(line)


def plot(path, figures, corner_name, run):
    """Error from each request, searches left and reloads right; run names the run in a footer."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for deck in (figures["runs"][n] for n in sorted(figures["runs"])):
        rises, error, edges = deck["rises"], deck["error"] * 1e12, deck["edges"]
        phases = [phase for phase in PHASES if phase in edges]
        bounds = [edges[phase] for phase in phases[1:]] + [rises.size]
        for phase, last in zip(phases, bounds):
            first = edges[phase]
            axis = axes[0] if phase in SEARCHES else axes[1]
            since = (rises[first:last] - rises[first]) * 1e6
            axis.plot(since, error[first:last], lw=0.8,
                      label=f"{case_name(deck, phase)}, {deck[phase]['lock_us']:.3f} us")
    for axis, title in zip(axes, ("cold start, band and fine search", "reloads of the stored set")):
        axis.axhspan(-10, 10, color="0.9")
        axis.set_title(f"{title}, {corner_name} (model)", fontsize=9)
        axis.set_xlabel("time from the request (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=5)
    axes[0].set_ylabel("PFD error fb - ref (ps)")
    figure.text(0.01, 0.01, f"run: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)


def corner_fits(runner, corner, pool):
    jobs = [pool.submit(job, runner, corner)
            for job in (block_fits.fit_dco, fit_table, block_fits.fit_tdc, block_fits.fit_release)]
    fit = {}
    for job in jobs:
        fit |= job.result()
    return fit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, nargs="+", default=list(NS))
    parser.add_argument("--race-offset-ps", type=float, default=RACE_OFFSET * 1e12,
                        help="start offset of the race, fb side late by this")
    parser.add_argument("--race-ratio", type=int, default=RACE_RATIO,
                        help="the ratio at whose band the offset was measured")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--plot")
    args = parser.parse_args()

    corner = Corner(args.corner, "model_lock")
    runner = Runner(corner)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(args.jobs, 1))
    try:
        fit = corner_fits(runner, corner, pool)
        print(f"fit: band {fit['band']}, fine {fit['code']:.2f}, TDC step"
              f" {fit['t_tdc'] * 1e12:.2f} ps, divider {fit['t_div'] * 1e12:.1f} ps, retime"
              f" {fit['t_retime'] * 1e12:.1f} ps, release {fit['t_release'] * 1e12:.1f} ps,"
              f" first edge {fit['start_share']:.3f} T")
        sys.stdout.flush()
        figures = lock_times(runner, corner, fit, args.race_offset_ps * 1e-12, tuple(args.n), pool,
                             args.race_ratio)
        report(figures, runner)
        if args.plot:
            plot(args.plot, figures, corner.name, measure.run_name(
                corner.name, f"model, race offset {args.race_offset_ps:+.2f} ps (input)"))
    finally:
        runner.stop()
        pool.shutdown(cancel_futures=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"model lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
