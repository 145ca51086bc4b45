#!/usr/bin/env python3
"""SNIPE lock time on the behavioural loop: a cold start with both searches, then a reload."""

import argparse
import concurrent.futures
import contextlib
import math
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
# clk bridge 1 ps, d_cosim 10 ps, half of the 12 ps dac edge
OUT_DELAY = 17e-12
FIRST_EDGE = 0.8e-9
EDGE = 15e-12
# cycles after the start: each phase is watched to its limit plus the hold margin
STORE_CYCLE = int(math.ceil((LIMIT_SEARCH + HOLD_MARGIN) / T_REF))
RELOAD_CYCLE = STORE_CYCLE + 4
RELOAD_WATCH = int(math.ceil((LIMIT_RELOAD + HOLD_MARGIN) / T_REF)) + 2
TMAX = 2.5e-12
TABLE_BANDS = (0, 64, 127)
# the ratio at which the GAIN pair is designed
GAIN_RATIO = 10
STATE_TRACK = 5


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


def worst(per_n):
    """Largest value over N, with its N; every N must have a finite value."""
    if not per_n:
        raise LockError("no figures to pick from")
    for n, value in per_n.items():
        if value is None or not math.isfinite(value):
            raise LockError(f"N = {n} has no figure")
    n = max(per_n, key=lambda key: per_n[key])
    return n, per_n[n]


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


def lock_deck(corner, library, fit, model, n, tstop, label, offset=RACE_OFFSET):
    vdd = corner.vdd
    code = " ".join(f"band{i}" for i in range(7)) + " " + " ".join(f"fine{i}" for i in range(7))
    taps = " ".join(f"tdc{i}" for i in range(16))
    a, c = model["a"], model["c"]
    lines = [f"* SNIPE lock-time model, N = {n}, {corner.name}, race offset {offset * 1e12:.0f} ps",
             f".param vdd={vdd}",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0",
             pulse("ref", FIRST_EDGE, vdd),
             pulse("ref_race", FIRST_EDGE + race_delay(fit, n, offset), vdd),
             f"vrst rst_n 0 pwl(0 0 0.3n 0 {0.3e-9 + EDGE:.3e} {vdd})",
             ".model lockosc snipe_lock_osc",
             f"Nosc {code}",
             "+ hold n0 n1 n2 n3 restart ph0 fb_div fb fbphase fbperiod clk_sd vdd vss lockosc",
             "+ " + " ".join(f"a{k}={a[k]:.9e}" for k in range(4)),
             "+ " + " ".join(f"c{k}={c[k]:.9e}" for k in range(4)),
             f"+ tdiv={fit['t_div']:.6e} tretime={fit['t_retime']:.6e} skew={skew_of(fit):.6e}"
             f" park={1 - fit['start_share']:.4f}",
             ".model lockpfd snipe_lock_pfd_tdc",
             f"Npfd ref fbphase fbperiod enable {taps} sign in_window perr vdd vss lockpfd",
             f"+ tref={T_REF:.6e} tfirst={FIRST_EDGE:.6e} step={fit['t_tdc']:.6e}"
             f" window={WINDOW_W:.3e}"]
    lines += cosim.instance_lines(library, nodes={"clk": "ref"}, inputs=cosim.LOCK_INPUTS,
                                  outputs=cosim.LOCK_OUTPUTS).splitlines()
    lines += [f"Cw_{net} {net} vss 1f" for net in ("fb_div", "fb", "clk_sd", "ph0", "ref_race")]

    saves = ["v(perr)", "v(enable)", "v(locked)", "v(lol)", "v(cal_fail)", "v(mode)"]
    saves += [f"v(state{i})" for i in range(4)] + [f"v(band{i})" for i in range(7)]
    saves += [f"v(fine{i})" for i in range(7)]
    names = [save[2:-1] for save in saves]
    osdi = ROOT / "build" / "osdi"
    # A linearized grid on the reference's falling edges keeps the file small, and every value
    # read there is steady: the error is held and the logic's outputs changed 17 ps after a rise.
    lines += [".options method=trap abstol=1e-10", ".control", "set num_threads=1",
              "set numdgt=10", f"pre_osdi {osdi / 'lock_osc.osdi'}",
              f"pre_osdi {osdi / 'lock_pfd_tdc.osdi'}", f"save {' '.join(saves)}",
              f"tran {T_REF / 4:.6e} {tstop:.6e} 0 {TMAX:.3e} uic", "linearize",
              "set wr_singlescale", f"wrdata {label}.txt {' '.join(saves)}",
              "quit", ".endc", ".end"]
    return lines, names


# runs

def gains_for(fit, model, n):
    """The run's band, and the GAIN pair that the loop bench writes: its linear design at
    N = 10, written as it is at every N, since snipe_ctrl scales it by 10/N. LOCKGAIN is left
    at its reset value."""
    band = band_for(model, 1 / (n * block_fits.F_REF))
    design = band_for(model, 1 / (GAIN_RATIO * block_fits.F_REF))
    gains = loop_model.design_gains(float(span_of(model, design) / 127), fit["t_tdc"], GAIN_RATIO)
    return band, gains


def run_label(n, offset):
    return f"lock_n{n}" + (f"_offset{offset * 1e12:+.0f}ps" if offset else "")


def lock_run(runner, corner, fit, model, n, offset=RACE_OFFSET):
    band, gains = gains_for(fit, model, n)
    label = run_label(n, offset)
    # the harness build takes a core too, where the runner shares its cores
    with getattr(runner, "slot", contextlib.nullcontext)():
        library = cosim.build_lock_cosim(corner.dir / f"cosim_{label}", n, gains["kp_m"],
                                         gains["kp_s"], gains["ki_m"], gains["ki_s"],
                                         STORE_CYCLE, RELOAD_CYCLE)
    # start at about r6 after reset, then both phases
    tstop = FIRST_EDGE + (8 + RELOAD_CYCLE + RELOAD_WATCH) * T_REF
    lines, names = lock_deck(corner, library, fit, model, n, tstop, label, offset)
    waves = runner.run(label, lines, names, f"{label}.txt")
    result = analyse(waves, corner.vdd, tstop)
    result |= {"n": n, "table_band": band, "gains": gains, "cpu_s": runner.cpu[label]}
    return result


def word(levels, prefix, width):
    return sum(levels[f"{prefix}{i}"] << i for i in range(width))


def analyse(waves, vdd, tstop):
    """Per reference edge: PFD error, enable and the logic's outputs, read on the falling edge."""
    time = waves["time"]
    count = int((tstop - FIRST_EDGE - T_REF / 2) / T_REF)
    rises = FIRST_EDGE + T_REF * np.arange(count)
    falls = rises + T_REF / 2
    if time[-1] < falls[-1] - 1e-12:
        raise SimulationError(f"lock run stopped at {time[-1]:.4e} s")

    def at(name):
        return np.interp(falls, time, waves[name])

    bits = {name: (at(name) > vdd / 2).astype(int)
            for name in waves if name not in ("time", "perr")}
    state = sum(bits[f"state{i}"] << i for i in range(4))
    band = sum(bits[f"band{i}"] << i for i in range(7))
    fine = sum(bits[f"fine{i}"] << i for i in range(7))
    error = at("perr") * 1e-9
    # an edge is compared when the PFD was enabled before it and still is at its fall
    enabled = bits["enable"].astype(bool)
    compared = np.zeros_like(enabled)
    compared[1:] = enabled[1:] & enabled[:-1]
    error = np.where(compared, error, np.nan)
    started = np.nonzero(state != 0)[0]
    if not started.size:
        raise SimulationError("the logic never left IDLE")
    start = int(started[0])
    reload = start + RELOAD_CYCLE
    if reload + RELOAD_WATCH > count:
        raise SimulationError("lock run too short for the reload")
    phases = {"search": (start, reload - 1), "reload": (reload, count - 1)}
    result = {"rises": rises, "error": error, "start_edge": start, "reload_edge": reload}
    for phase, (first, last) in phases.items():
        entry = {"start_us": rises[first] * 1e6,
                 "locked": int(bits["locked"][last]), "cal_fail": int(bits["cal_fail"][last]),
                 "lol": int(bits["lol"][last]), "band": int(band[last]),
                 "fine_mean": float(np.mean(fine[last - 63:last + 1])),
                 "end_errors_ps": np.round(error[last - 7:last + 1] * 1e12, 2).tolist()}
        try:
            entry["lock_us"] = lock_time(rises, error, rises[first], rises[last]) * 1e6
        except LockError as problem:
            entry["lock_us"] = math.nan
            entry["problem"] = str(problem)
        result[phase] = entry
    return result


def lock_times(runner, corner, fit, ns=NS, pool=None, offset=RACE_OFFSET):
    """Lock figures over the ratios: worst of each phase, and each run's own figures.

    fit: block_fits.fit_dco, fit_tdc and fit_release results with this module's fit_table, or the
    model bench's fits in the same form (its lock_fit).
    offset: the race's start offset, fb side late by this.
    """
    model = table_model(fit)
    own = pool is None
    pool = pool or concurrent.futures.ThreadPoolExecutor(max_workers=2)
    try:
        jobs = {n: pool.submit(lock_run, runner, corner, fit, model, n, offset) for n in ns}
        runs = {n: job.result() for n, job in jobs.items()}
    finally:
        if own:
            pool.shutdown(cancel_futures=True)
    figures = {"table": model, "runs": runs}
    for phase, key in (("search", "lock_search_us"), ("reload", "lock_reload_us")):
        per_n = {n: run[phase]["lock_us"] for n, run in runs.items()}
        # a search that failed calibration has no lock time
        for n, run in runs.items():
            if run["search"]["cal_fail"]:
                per_n[n] = math.nan
        try:
            figures[f"{key}_n"], figures[key] = worst(per_n)
        except LockError:
            figures[f"{key}_n"], figures[key] = None, math.nan
    return figures


def report(figures, runner):
    model = figures["table"]
    for key, label in (("a", "fine-0 period"), ("c", "fine span")):
        terms = " + ".join(f"{value:.4e}·b^{power}" for power, value in enumerate(model[key]))
        print(f"dco table, {label} (s): {terms}")
    print(f"dco table residual at its points: {model['residual_pct']:.4f}%")
    for n, run in sorted(figures["runs"].items()):
        gains = run["gains"]
        print(f"N = {n}: table band {run['table_band']:.2f}, Kp {gains['kp_m']}/2^{gains['kp_s']},"
              f" Ki {gains['ki_m']}/2^{gains['ki_s']}, cpu {run['cpu_s']:.0f} s")
        for phase in ("search", "reload"):
            entry = run[phase]
            print(f"  {phase}: lock {entry['lock_us']:.3f} us, locked {entry['locked']},"
                  f" cal_fail {entry['cal_fail']}, lol {entry['lol']}, band {entry['band']},"
                  f" fine mean {entry['fine_mean']:.2f}, last errors {entry['end_errors_ps']} ps"
                  + (f" ({entry['problem']})" if "problem" in entry else ""))
    for label in sorted(runner.cpu):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    cpu = runner.cpu
    fits = max(cpu.get("fit_bands", 0) + sum(v for k, v in cpu.items() if k.startswith("fit_fine")),
               cpu.get("fit_tdc", 0), cpu.get("fit_release", 0), cpu.get("fit_table", 0))
    runs = [cpu[label] for label in cpu if label.startswith("lock_n")]
    print(f"cpu_chain_s = {fits + max(runs, default=0):.0f}")
    print(f"lock_search_us = {figures['lock_search_us']:.3f}")
    print(f"lock_reload_us = {figures['lock_reload_us']:.3f}")


def plot(path, figures, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for n, run in sorted(figures["runs"].items()):
        rises, error = run["rises"], run["error"] * 1e12
        for axis, phase, first, last in ((axes[0], "search", run["start_edge"], run["reload_edge"]),
                                         (axes[1], "reload", run["reload_edge"], rises.size)):
            since = (rises[first:last] - rises[first]) * 1e6
            axis.plot(since, error[first:last], lw=0.8,
                      label=f"N = {n}, lock {run[phase]['lock_us']:.3f} us")
    for axis, title in zip(axes, ("cold start, band and fine search", "reload of the stored set")):
        axis.axhspan(-10, 10, color="0.9")
        axis.set_title(f"{title}, {corner_name} (model)", fontsize=9)
        axis.set_xlabel("time from the start request (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("PFD error fb - ref (ps)")
    figure.tight_layout()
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
    parser.add_argument("--plot")
    args = parser.parse_args()

    corner = Corner(args.corner, "model_lock")
    runner = Runner(corner)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    try:
        fit = corner_fits(runner, corner, pool)
        print(f"fit: band {fit['band']}, fine {fit['code']:.2f}, TDC step"
              f" {fit['t_tdc'] * 1e12:.2f} ps, divider {fit['t_div'] * 1e12:.1f} ps, retime"
              f" {fit['t_retime'] * 1e12:.1f} ps, release {fit['t_release'] * 1e12:.1f} ps,"
              f" first edge {fit['start_share']:.3f} T")
        sys.stdout.flush()
        figures = lock_times(runner, corner, fit, tuple(args.n), pool,
                             args.race_offset_ps * 1e-12)
        report(figures, runner)
        if args.plot:
            plot(args.plot, figures, corner.name)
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
