#!/usr/bin/env python3
"""SNIPE model bench: block fits on transistors at the corner, each made once, with the TDC sweep
that gives the TDC rows and the staircase; the noise budget's measurement; lock times on the
behavioural loop; the reference-cycle model of the loop in lock over N = 8..15 with the measured
noise, for bandwidth, peaking and the jitter estimate."""

import argparse
import concurrent.futures
import contextlib
import math
import multiprocessing
import os
import sys
import threading
import time

# one core a run: numpy's own threads would take more
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

import block_fits  # noqa: E402
import lock_model  # noqa: E402
import lock_time  # noqa: E402
import loop_model  # noqa: E402
import noise  # noqa: E402
import noise_budget  # noqa: E402
import snipe_bench as measure  # noqa: E402
from snipe_bench import Corner, SimulationError  # noqa: E402

F_REF = 312.5e6
T_REF = 1 / F_REF
RATIOS = list(range(8, 16))
GAIN_RATIO = 10

# DCO table: bands at both fine ends, then two codes either side of each target
COARSE_BANDS = [0, 42, 85, 127]
FINE_SPAN = 16
# in slow periods: the band switch's tail within 30 fs, three ph0 edges in a window at ss
DCO_SETTLE, DCO_WINDOW = 1.5, 3
# 6 ps moves the period by 0.2%
DCO_TMAX = 4e-12

# the noise budget's ratio, 4.6875 GHz
NOISE_RATIO = 15


# DCO

def dco_periods(runner, corner, label, segments, extra=()):
    """Mean ph0 period of each (band, fine) segment of one transient, and its waves."""
    lines, starts, tstop = block_fits.fit_deck(corner, segments, DCO_SETTLE, DCO_WINDOW)
    names = ["ph0", *extra]
    lines = measure.control_section(lines, corner, tstop, DCO_TMAX, [f"v({name})" for name in names],
                                    f"{label}.txt", klu=True)
    waves = runner.run(label, lines, names, f"{label}.txt")
    edges = measure.crossings(waves["time"], waves["ph0"], corner.vdd / 2, "rise")
    periods = []
    for (band, _), start, stop in zip(segments, starts, list(starts[1:]) + [tstop]):
        inside = edges[(edges > start + DCO_SETTLE * block_fits.slow_period(band)) & (edges < stop)]
        if inside.size < 3:
            raise SimulationError(f"{label}: ring not running at {start:.3e} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods), waves, edges, starts, tstop


def choose_band(table, target):
    """Band whose mid-scale period is nearest the target, and the fine code estimate there."""
    bands = np.array(sorted(table))
    low = np.array([table[b][0] for b in bands])
    high = np.array([table[b][1] for b in bands])
    mid = (low + high) / 2
    if np.any(np.diff(mid) <= 0):
        raise SimulationError("DCO periods do not rise with the band")
    if not low[0] <= target <= high[-1]:
        raise SimulationError(f"{1 / target / 1e9:.4f} GHz is outside the DCO's range")
    band = int(min(max(round(float(np.interp(target, mid, bands))), 0), 127))
    t0, t127 = np.interp(band, bands, low), np.interp(band, bands, high)
    return band, float(127 * (target - t0) / (t127 - t0))


def fit_bands(runner, corner):
    """Both fine ends at COARSE_BANDS: the DCO table of both models, and each ratio's band."""
    coarse, *_ = dco_periods(runner, corner, "dco_bands",
                             [(band, fine) for band in COARSE_BANDS for fine in (0, 127)])
    table = {band: (float(coarse[2 * i]), float(coarse[2 * i + 1]))
             for i, band in enumerate(COARSE_BANDS)}
    return {"bands": table, "plan": {n: choose_band(table, T_REF / n) for n in RATIOS}}


def fit_fine(runner, corner, bands, ratios, label, ends=False):
    """Fine step and code c0 near each ratio's target, from codes FINE_SPAN either side.

    With ends, the first run starts at the N = 10 band's fine 0, 64 and 127: the end-to-end step
    of the gain rule, the lock model's exact band, the first edge after the hold's release, and
    the divider and retime delays at that band.
    """
    plan = dict(bands["plan"])
    result, extra = {}, {}
    for attempt in range(3):
        todo = [n for n in ratios if n not in result]
        if not todo:
            break
        segments, spans = [], {}
        first = ends and attempt == 0
        if first:
            segments += [(plan[GAIN_RATIO][0], fine) for fine in (0, 64, 127)]
        for n in todo:
            band, code = plan[n]
            low = int(min(max(round(code) - FINE_SPAN, 0), 127 - 2 * FINE_SPAN))
            spans[n] = (band, low, low + 2 * FINE_SPAN)
            segments += [(band, low), (band, low + 2 * FINE_SPAN)]
        run = dco_periods(runner, corner, f"{label}{attempt}", segments,
                          ("ph5", "fb_div", "fb", "hold") if first else ())
        periods = run[0]
        if first:
            extra = gain_band_fit(corner, plan[GAIN_RATIO][0], segments, *run)
            periods = periods[3:]
        for index, n in enumerate(todo):
            band, low, high = spans[n]
            t_low, t_high = periods[2 * index], periods[2 * index + 1]
            slope = (t_high - t_low) / (high - low)
            if slope <= 0:
                raise SimulationError(f"N = {n}: fine step {slope:.3e} s is not positive")
            code = low + (T_REF / n - t_low) / slope
            if 0 <= code <= 127:
                result[n] = {"band": band, "code": float(code), "t_fine": float(slope)}
            else:
                # a code above 127 asks for a slower band, a higher band code
                plan[n] = (min(max(band + (1 if code > 127 else -1), 0), 127), 64.0)
    missing = [n for n in ratios if n not in result]
    if missing:
        raise SimulationError(f"no band reaches the target at N = {missing}")
    return {"dco": result, **extra}


def gain_band_fit(corner, band, segments, periods, waves, edges, starts, tstop):
    """From the N = 10 band's three segments at the start of a fine run: fine ends, first edge
    after the release, divider delay (fb_div after its ph0 edge) and retime delay (fb after ph5)."""
    level = corner.vdd / 2
    bounds = list(starts[1:]) + [tstop]
    windows = [(start, stop) for (b, _), start, stop in zip(segments, starts, bounds) if b == band]
    release = measure.crossings(waves["time"], waves["hold"], level, "fall")
    if release.size != 1:
        raise SimulationError("fine run: hold does not fall once")
    after = edges[edges > release[0]]
    if not after.size:
        raise SimulationError("fine run: no ph0 edge after the release")
    sampling = measure.crossings(waves["time"], waves["ph5"], level, "rise")

    def delays(wave, clock):
        out = []
        for edge in measure.crossings(waves["time"], waves[wave], level, "rise"):
            before = clock[clock < edge]
            if edge > 1e-9 and before.size and any(a <= before[-1] < b for a, b in windows):
                out.append(edge - before[-1])
        return out

    t_div, t_retime = delays("fb_div", edges), delays("fb", sampling)
    if len(t_div) < 2 or len(t_retime) < 1:
        raise SimulationError("fine run: divider or retime gave too few edges at the N = 10 band")
    return {"gain_band": band, "gain_t_fine": float((periods[2] - periods[0]) / 127),
            "t_fine0": float(periods[0]), "t_mid": float(periods[1]), "t_fine127": float(periods[2]),
            "start_share": float((after[0] - release[0]) / periods[0]),
            "t_div": float(np.median(t_div)), "t_retime": float(np.median(t_retime))}


def merge_dco(bands, *fines):
    """The DCO fits of the band run and the fine runs, one entry a ratio."""
    fit = {"bands": {int(b): [float(v) for v in bands["bands"][b]] for b in bands["bands"]}, "dco": {}}
    for fine in fines:
        fit["dco"] |= fine["dco"]
        fit |= {key: value for key, value in fine.items() if key != "dco"}
    fit["dco"] = {n: fit["dco"][n] for n in sorted(fit["dco"])}
    return fit


def noise_code(fit, n=NOISE_RATIO):
    """The noise budget's code for N * 312.5 MHz from this bench's fine fit at that ratio."""
    row = fit["dco"][n]
    fine = int(min(max(round(row["code"]), 0), 127))
    return {"band": int(row["band"]), "fine": fine, "fine_exact": float(row["code"]),
            "t_fine": float(row["t_fine"]), "period": float(T_REF / n + row["t_fine"] * (fine - row["code"]))}


def lock_fit(fit):
    """The lock-time runs' fit: fit_table's table from the band run, the N = 10 band's ends and
    delays from the fine run, the staircase's mean step and the release delay."""
    table = [[band, fine, period] for band, ends in sorted(fit["bands"].items())
             for fine, period in zip((0, 127), ends)]
    keys = ("t_fine0", "t_fine127", "t_tdc", "t_div", "t_retime", "start_share", "t_release")
    missing = [key for key in keys + ("gain_band",) if key not in fit]
    if missing:
        raise ValueError(f"fit: no {', '.join(missing)} for the lock-time runs")
    return {"table": table, "band": fit["gain_band"], "code": fit["dco"][GAIN_RATIO]["code"],
            **{key: fit[key] for key in keys}}


def fit_race(runner, corner, bands):
    """The race's start offset on transistors: one race of the detector bench's rig (dco with its
    loads, divider, retime and freqdet, released by freqdet's own hold) at the N = 10 band, at the
    fine code that the band run expects for the target."""
    band, code = bands["plan"][lock_time.RACE_RATIO]
    fine = int(min(max(round(code), 0), 127))
    stop = measure.RIG_FIRST_EDGE + 3 * measure.RIG_PERIOD + 0.6e-9
    text = measure.rig_deck(band, fine, lock_time.RACE_RATIO, stop, True, corner.vdd, corner.header,
                            corner.netlist, lock_time.RACE_PROBES)
    with runner.slot():
        waves = runner.run_folder("race_offset", text, lock_time.RACE_PROBES, measure.RIG_ERRORS)
    race = lock_time.race_start_offset(waves, lock_time.RACE_RATIO, corner.vdd)
    return {"race_offset": race["offset"], "race_band": band, "race_fine": fine,
            "race_error_pct": (T_REF / lock_time.RACE_RATIO / race["period"] - 1) * 100}


# TDC

def run_sweep(runner, corner):
    """The TDC sweep's runs side by side (block_fits, TDC sweep), each as run.sp in its own
    folder under the corner's and holding one of the runner's slots."""
    parts = block_fits.sweep_parts()
    for label in parts:
        (corner.dir / label / "tdc.txt").unlink(missing_ok=True)
    measure.run_deck_parts(block_fits.SWEEP_DECK, parts, corner, runner, slot=runner.slot)


def sweep_fit(sweep, zero):
    """The TDC rows from the 3 ps sweep; the staircase and its mean step from the 1 ps part and
    the 3 ps sweep beyond it."""
    offsets, taps, signs = block_fits.readings(block_fits.staircase_records(sweep, zero))
    return {"staircase": lock_model.Staircase.from_readings(offsets, taps, signs),
            "t_tdc": lock_model.mean_step(offsets, taps, signs),
            "tdc": block_fits.figures(sweep), "tdc_zero": zero_counts(zero),
            "tdc_records": sorted(sweep + zero, key=lambda record: record["offset"])}


def zero_counts(zero):
    """Bubbles, wrong signs and unsettled outputs in the 1 ps part, beside the rows' 3 ps sweep."""
    return {"cycles": len(zero),
            "bubbles": sum(not block_fits.thermometer(record["bits"])[1] for record in zero),
            "sign_errors": sum(record["sign"] != (record["offset"] > 0) for record in zero
                               if abs(record["offset"]) >= 0.5e-12),
            "settle_errors": sum(not record["settled"] for record in zero)}


def fit_sweep(runner, corner):
    """Taps and sign at each fb offset of the sweep, read at the falling ref edge as the logic
    reads them."""
    run_sweep(runner, corner)
    return sweep_fit(*block_fits.read_sweep(corner.dir, corner.vdd))


def print_sweep(fit, corner):
    """The TDC rows' figures, the 1 ps part's counts and the transfer plot."""
    for name, value in fit["tdc"].items():
        print(f"{'sweep_cycles' if name == 'cycles' else name} = {value:.4g}")
    zero = fit["tdc_zero"]
    print(f"TDC sweep near zero ({zero['cycles']} cycles, 1 ps apart, not in the rows):"
          f" {zero['bubbles']} bubbles, {zero['sign_errors']} wrong signs, {zero['settle_errors']}"
          f" outputs not settled")
    name = corner.name or "corner"
    block_fits.plot_sweep(fit["tdc_records"], corner.dir / f"tdc_transfer_{name}.png",
                          f"pfd_tdc transfer, {measure.run_name(name, 'schematic')}")
    sys.stdout.flush()


# gains and noise

def todays_gains():
    """The pair that the RTL runs from the closing restart until the first lock: GAIN at reset,
    which no bench writes."""
    return dict(loop_model.GAIN_RESET)


def lock_gains():
    """The pair that the RTL runs from the first lock until lol or a new start: LOCKGAIN at reset,
    which no bench writes."""
    return dict(loop_model.LOCK_GAIN_RESET)


def scaled(gains, n):
    """Kp and Ki as the RTL applies them at ratio n (10/N in sixteenths)."""
    return (loop_model.scaled_gain(gains["kp_m"], gains["kp_s"], n),
            loop_model.scaled_gain(gains["ki_m"], gains["ki_s"], n))


def model_sources(figures):
    """The noise budget's measured sources, as the model injects them.

    The DCO's white FM, the TDC's device noise and the reference's floor as a white draw a
    cycle. The DCO's flicker enters in the jitter's integration; the sigma-delta and the TDC's
    quantization are the model's own.
    """
    try:
        values = {key: figures[key] for key in ("dco_c_s", "tdc_rms_s", "ref_rms_s")}
    except (KeyError, TypeError) as error:
        raise ValueError(f"noise figures lack {error}") from None
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"noise source {key} must be a number of zero or more, got {value!r}")
    if not values["dco_c_s"] > 0:
        raise ValueError("the DCO's white FM is zero")
    return {key: float(value) for key, value in values.items()}


# the model's own runs at the jitter's ratio: no probe, 8 lanes of their own noise
NOISE_LANES = 8
NOISE_CYCLES = 2 ** 16


def noise_runs(fit, gains, sources, n=NOISE_RATIO, lanes=NOISE_LANES, cycles=NOISE_CYCLES, seed=7):
    """The model in lock at ratio n without a probe, with every source and with none.

    Gives the TDC's residual series (readings over their gain, less the input), the output's
    timing at each fb edge, and the error's rms with no noise, the limit cycle.
    """
    dco, units = model_inputs(fit, gains)
    groups = [s0 for s0 in lock_model.phases(n) for _ in range(lanes)]
    plan = {"n": [n] * len(groups), "t_fine": [dco[n]["t_fine"]] * len(groups),
            "code0": [dco[n]["code0"]] * len(groups), "s0": groups,
            "kp": [units[n][0]] * len(groups), "ki": [units[n][1]] * len(groups),
            "amp": [0.0] * len(groups), "freq": [1e6] * len(groups)}
    record = {}
    errors, outputs, _ = lock_model.simulate(plan, fit["staircase"], sources,
                                             lock_model.WARMUP + cycles, seed, record)
    keep = slice(lock_model.WARMUP, None)
    step, _ = lock_model.quantization(record["input"][keep], record["reading"][keep])
    residual = record["reading"][keep] * step / 2 - record["input"][keep]
    quiet = {key: 0.0 for key in sources}
    single = {key: value[::lanes] for key, value in plan.items()}
    still, still_out, _ = lock_model.simulate(single, fit["staircase"], quiet,
                                              lock_model.WARMUP + cycles, seed)
    return {"residual": residual, "outputs": outputs[keep], "sigma": float(np.sqrt(np.mean(errors[keep] ** 2))),
            "step": step, "limit_sigma": float(np.sqrt(np.mean(still[keep] ** 2))),
            "limit_outputs": still_out[keep]}


def jitter(noise_figures, fit, gains, row, n=NOISE_RATIO, runs=None):
    """Jitter at N * 312.5 MHz through the model's transfer, every source with its shape; and the
    linear budget's figure for comparison.

    The quantization is the staircase's residual: with the model's own runs, its spectrum from
    them (the limit cycle's tones inside it), else white at the row's rms. Outside the measured
    points the transfer is the linear z-domain loop with the step that the model's readings give
    (see noise.measured_transfer). With runs, the model's own output in the band is given beside,
    with the DCO's flicker, which the model leaves out, added through 1 - H.
    """
    kp, ki = scaled(gains, n)
    t_fine = fit["dco"][n]["t_fine"]

    def outside(f):
        return loop_model.closed_loop(f, t_fine, row["step"], n, kp, ki)

    grid = lock_model.coherent(lock_model.FREQUENCIES, lock_model.WINDOW)
    transfer = noise.measured_transfer(grid, row["h"], outside)
    # in lock the ring runs at N f_ref, at the fine step of this bench's fit
    figures = dict(noise_figures, t_fine_s=t_fine, f0_hz=n / T_REF)
    quantization = row["quantization"] if runs is None else noise.residual_spectrum(runs["residual"])
    sources = noise.budget_sources(figures, quantization=quantization)
    total, shares = noise.jitter_rms_s(sources, transfer)
    linear_total, linear_shares = noise.jitter_rms_s(
        noise.budget_sources(dict(figures, tdc_step_s=fit["t_tdc"])),
        lambda f: loop_model.closed_loop(f, t_fine, fit["t_tdc"], n, kp, ki))
    result = {"jitter": total, "shares": shares, "linear": linear_total,
              "linear_shares": linear_shares, "transfer": transfer, "sources": sources}
    if runs is not None:
        f = np.logspace(math.log10(noise.BAND[0]), math.log10(noise.BAND[1]), 4000)
        c, corner_hz = figures["dco_c_s"], figures["dco_flicker_corner_hz"]
        flicker = (noise.ring_timing_psd(f, c, corner_hz) - noise.ring_timing_psd(f, c, 0.0)) * np.abs(
            1 - transfer(f)) ** 2
        own = noise.band_rms(runs["outputs"])
        # the model samples the sigma-delta once a reference cycle, which folds its spectrum
        rms, _ = noise.sigma_delta_source(t_fine, n / T_REF)
        folded = dict(sources, **{"sigma-delta": ("sd", (rms, noise.T_REF))})
        result |= {"own": math.sqrt(own ** 2 + noise.integrate(f, flicker)),
                   "own_white": own, "folded": noise.jitter_rms_s(folded, transfer)[0],
                   "limit_output": noise.band_rms(runs["limit_outputs"])}
    return result


# each run of the bench: the CPU labels it holds, how they add, and the runs it waits for.
# A name ending in * holds every label that starts with it: retries one after another (sum),
# runs side by side (max).
RUN_CHAIN = {
    "dco_bands": (sum, ()),
    "dco_n15_*": (sum, ("dco_bands",)),
    "dco_fine*": (sum, ("dco_bands",)),
    "sweep*": (max, ()),
    "fit_release": (sum, ()),
    "race_offset": (sum, ("dco_bands",)),
    "period": (sum, ("dco_n15_*",)),
    "tdc_noise": (sum, ("period",)),
    "tdc_edge": (sum, ("tdc_noise",)),
    "isf": (sum, ("tdc_edge",)),
    "noise*": (max, ("isf",)),
    "lock_n*": (max, ("dco_n15_*", "dco_fine*", "sweep*", "fit_release", "race_offset")),
    "model_*": (max, ("dco_n15_*", "dco_fine*", "sweep*", "fit_release", "noise*")),
    "jitter": (sum, ("model_*",)),
}
# runs that a bench option leaves out: none today
OPTIONAL_RUNS = frozenset()


def chain_cpu(cpu, chain=RUN_CHAIN, optional=OPTIONAL_RUNS):
    """CPU of the longest chain of runs that wait for each other; a run of the chain that has
    no CPU figure fails, and so does a CPU figure that no run of the chain holds."""
    def labels(name):
        if name.endswith("*"):
            return [label for label in cpu if label.startswith(name[:-1])]
        return [name] if name in cpu else []

    held = {label for name in chain for label in labels(name)}
    stray = sorted(set(cpu) - held)
    if stray:
        raise ValueError(f"cpu: {', '.join(stray)} in no run of the chain")
    done = {}

    def finish(name):
        if name not in done:
            combine, waits = chain[name]
            values = [cpu[label] for label in labels(name)]
            if not values and name not in optional:
                raise ValueError(f"cpu: no run {name}")
            own = combine(values) if values else 0.0
            done[name] = own + max((finish(before) for before in waits), default=0.0)
        return done[name]

    return max(finish(name) for name in chain)


# fit checks

def check_fit(fit):
    """Every item the model needs, finite and of the right sign; a missing or garbled one fails."""
    def positive(value, label):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"fit: {label} must be a positive number, got {value!r}")

    for key in ("dco", "staircase", "t_tdc", "gain_t_fine"):
        if key not in fit:
            raise ValueError(f"fit: no {key}")
    positive(fit["t_tdc"], "t_tdc")
    positive(fit["gain_t_fine"], "gain_t_fine")
    for n in RATIOS:
        if n not in fit["dco"]:
            raise ValueError(f"fit: no DCO figures at N = {n}")
        positive(fit["dco"][n].get("t_fine"), f"t_fine at N = {n}")
        code = fit["dco"][n].get("code")
        if not (isinstance(code, (int, float)) and 0 <= code <= 127):
            raise ValueError(f"fit: fine code at N = {n} is {code!r}")
    if not isinstance(fit["staircase"], lock_model.Staircase):
        raise ValueError("fit: the staircase is not a measured staircase")
    return fit


# the model in lock

# DCO white FM power against the measured one, for the bandwidth's dependence on sigma
DCO_FACTORS = (0.5, 2.0)
SENSITIVITY_SEEDS = 4
# the smaller probe, at N = 10, and the agreement its bandwidth must keep with the first
SMALL_SHARE = 1 / 8
SMALL_SEEDS = 16
AGREEMENT = 0.10


def model_inputs(fit, gains):
    """DCO figures and the pair in integrator units at each ratio, scaled as the RTL scales it."""
    dco = {n: {"t_fine": fit["dco"][n]["t_fine"], "code0": fit["dco"][n]["code"]} for n in RATIOS}
    units = {n: (lock_model.gain_units(gains["kp_m"], gains["kp_s"], loop_model.SCALE[n]),
                 lock_model.gain_units(gains["ki_m"], gains["ki_s"], loop_model.SCALE[n]))
             for n in RATIOS}
    return dco, units


def locked(fit, gains, sources, ratios=RATIOS, share=lock_model.PROBE_SHARE,
           seeds=lock_model.SEEDS, dco_factor=1.0):
    """Bandwidth, peaking and sigma at each ratio (worst over the clk_sd phases), with a fixed
    probe of share times the unprobed sigma; the DCO's white FM power times dco_factor."""
    dco, units = model_inputs(fit, gains)
    noise_sources = dict(sources, dco_c_s=sources["dco_c_s"] * dco_factor)
    result = lock_model.locked_figures(ratios, dco, units, fit["staircase"], noise_sources,
                                       share=share, seeds=seeds)
    return lock_model.by_ratio(result)


# the model's runs in lock, each in a process of its own: the unprobed noise runs at N = 15
# for the jitter, and the probed runs at every N, with the DCO's noise halved and doubled, and
# at N = 10 with the smaller probe
MODEL_PARTS = ("model_lock", "model_halved", "model_doubled", "model_probe8", "model_noise")


def model_part(label, fit, gains, sources):
    """One of MODEL_PARTS, with the CPU of its process, which runs this part alone."""
    if label == "model_lock":
        result = locked(fit, gains, sources)
    elif label in ("model_halved", "model_doubled"):
        factor = DCO_FACTORS[label == "model_doubled"]
        result = locked(fit, gains, sources, seeds=SENSITIVITY_SEEDS, dco_factor=factor)
    elif label == "model_probe8":
        result = locked(fit, gains, sources, ratios=[GAIN_RATIO], share=SMALL_SHARE, seeds=SMALL_SEEDS)
    elif label == "model_noise":
        result = noise_runs(fit, gains, sources)
    else:
        raise ValueError(f"no model run {label!r}")
    return result, time.process_time()


def model_parts(runner, fit, gains, sources, labels=MODEL_PARTS):
    """The model's runs side by side, each in a fresh process that holds one of the runner's
    slots; each one's CPU goes into runner.cpu under its label."""
    context = multiprocessing.get_context("spawn")
    with (concurrent.futures.ProcessPoolExecutor(len(labels), mp_context=context,
                                                 max_tasks_per_child=1) as processes,
          concurrent.futures.ThreadPoolExecutor(len(labels)) as threads):
        def one(label):
            with runner.slot():
                result, cpu = processes.submit(model_part, label, fit, gains, sources).result()
            runner.cpu[label] = cpu
            return result

        jobs = {label: threads.submit(one, label) for label in labels}
        return {label: job.result() for label, job in jobs.items()}


def agreement(first, second):
    """Relative gap of two bandwidths, against the smaller; a missing one does not agree."""
    for value in (first, second):
        if value is None or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"agreement: bandwidth {value!r} is not a positive number")
    return abs(first - second) / min(first, second)


def linear(fit, gains, n, step=None):
    """Linear z-domain bandwidth and peaking, with the mean TDC step or an equivalent one."""
    kp, ki = scaled(gains, n)
    return lock_model.describing_bandwidth(fit["dco"][n]["t_fine"], step or fit["t_tdc"], n, kp, ki)


def detector_step(fit, sources, sigma):
    """Equivalent step of the staircase at the detector's input: locked error and TDC noise."""
    return lock_model.equivalent_step(fit["staircase"], math.hypot(sigma, sources["tdc_rms_s"]))


def summary(per_n):
    """bw at N = 10, and the worst bandwidth and peaking over the ratios."""
    bw_max, n_bw = lock_model.worst({n: row["bw"] for n, row in per_n.items()})
    peak, n_peak = lock_model.worst({n: row["peaking_db"] for n, row in per_n.items()})
    return {"bw": per_n[GAIN_RATIO]["bw"], "bw_max": bw_max, "n_bw": n_bw,
            "peaking_db": peak, "n_peak": n_peak}


def meets(figures):
    return (figures["bw"] is not None and figures["bw_max"] is not None
            and 8e6 <= figures["bw"] <= 12e6 and figures["bw_max"] <= 31e6
            and figures["peaking_db"] <= 2.0)


# output

def latencies(n):
    values = sorted({round(lock_model.mean_latency(n, s0) * 1e9, 2) for s0 in lock_model.phases(n)})
    return " to ".join(f"{value:.2f}" for value in (values[0], values[-1])[:len(values)]) + " ns"


def gain_text(gains):
    return f"Kp {gains['kp_m']}/2^{gains['kp_s']}, Ki {gains['ki_m']}/2^{gains['ki_s']}"


def word_text(name, gains):
    return f"{name} 0x{loop_model.register_word(gains):04X} ({gain_text(gains)})"


def mhz(value):
    return "above 60 MHz" if value is None else f"{value / 1e6:.2f} MHz"


def spread_text(row):
    """The seeds' spread of a bandwidth (leave-one-out), when every seed's crossing was found."""
    return "" if row["bw_error"] is None else f" +- {row['bw_error'] / 1e6:.2f}"


def print_ratios(fit, gains, sources, per_n, halved, doubled, title):
    print(title)
    for n in RATIOS:
        row = per_n[n]
        bw_lin, peak_lin = linear(fit, gains, n)
        step = detector_step(fit, sources, row["sigma"])
        bw_eq, peak_eq = linear(fit, gains, n, step)
        print(f"  N {n:2d}: bw {mhz(row['bw'])}{spread_text(row)}, peaking {row['peaking_db']:.2f} dB,"
              f" sigma_ps {row['sigma'] * 1e12:.3f} without the probe ({row['sigma_probe'] * 1e12:.3f}"
              f" with it, probe {row['amp'] * 1e12:.3f} ps); DCO noise halved {mhz(halved[n]['bw'])},"
              f" doubled {mhz(doubled[n]['bw'])}; linear {mhz(bw_lin)}, {peak_lin:.2f} dB;"
              f" staircase gain at sigma (step {step * 1e12:.2f} ps) {mhz(bw_eq)}, {peak_eq:.2f} dB")


def plot(path, corner_name, gains, per_n, run):
    """|H| at every N; run names the run in a footer line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = lock_model.coherent(lock_model.FREQUENCIES, lock_model.WINDOW) / 1e6
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    for n in RATIOS:
        axis.semilogx(grid, 20 * np.log10(per_n[n]["gain"]), ".-", label=f"N = {n}")
    axis.axhline(-3, color="0.6", lw=0.8)
    axis.axhline(2, color="0.6", lw=0.8, ls="--")
    axis.set_title(f"{word_text('LOCKGAIN', gains)} x 10/N, probe sigma/4, {corner_name} (model)",
                   fontsize=8)
    axis.set_xlabel("reference modulation (MHz)")
    axis.set_ylabel("output / reference phase (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, f"run: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)


class Runner(measure.Runner):
    """The loop bench's runner with a fixed number of slots: each ngspice run, harness build and
    model run holds one, so the bench never takes more cores than it is given."""

    def __init__(self, corner, jobs):
        super().__init__(corner, measure.PRIORITY_AHEAD)
        self.slots = threading.BoundedSemaphore(max(jobs, 1))
        self.stopped = False

    @contextlib.contextmanager
    def slot(self):
        with self.slots:
            if self.stopped:
                raise SimulationError("the bench has stopped")
            yield

    def run(self, *args, **kwargs):
        with self.slot():
            return super().run(*args, **kwargs)

    def stop(self):
        self.stopped = True
        super().stop()


def default_jobs(environ=os.environ):
    """Runs side by side: 4, or SNIPE_MODEL_JOBS for a bench run by the sign-off on a shared
    machine."""
    text = environ.get("SNIPE_MODEL_JOBS", "4")
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"SNIPE_MODEL_JOBS {text!r} is not a count of runs")
    return int(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=default_jobs(), help="ngspice runs side by side")
    parser.add_argument("--niceness", type=int, default=10,
                        help="priority of the bench and its runs, as nice takes it")
    parser.add_argument("--plot", help="PNG of the closed-loop transfer at every N")
    parser.add_argument("--tdc-only", action="store_true",
                        help="the TDC sweep alone: its staircase, the TDC rows and its CPU")
    args = parser.parse_args()

    # the bench and its runs at a lowered priority
    os.setpriority(os.PRIO_PROCESS, 0, args.niceness)
    corner = Corner(args.corner, "model")
    runner = Runner(corner, args.jobs)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=8)
    lock_pool = concurrent.futures.ThreadPoolExecutor(max_workers=len(lock_time.NS))
    try:
        if args.tdc_only:
            return sweep_only(corner, runner)
        return bench(args, corner, runner, pool, lock_pool)
    finally:
        runner.stop()
        lock_pool.shutdown(cancel_futures=True)
        pool.shutdown(cancel_futures=True)


def sweep_only(corner, runner):
    """The TDC sweep alone, with its CPU: every part, and as the chain the longest part."""
    fit = fit_sweep(runner, corner)
    stair = fit["staircase"]
    print(f"fit TDC: mean step {fit['t_tdc'] * 1e12:.3f} ps, sign threshold"
          f" {stair.threshold * 1e12:+.2f} ps ({stair.measured['wrong_signs']} wrong signs)")
    print("fit TDC late edges (ps): " + " ".join(f"{x * 1e12:.1f}" for x in stair.late))
    print("fit TDC early edges (ps): " + " ".join(f"{x * 1e12:.1f}" for x in stair.early))
    print_sweep(fit, corner)
    for label in sorted(runner.cpu):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    measure.print_cpu(sum(runner.cpu.values()), max(runner.cpu.values()))
    return 0


def fits_and_runs(corner, runner, pool, lock_pool):
    """Every transistor run, each fit made once and passed to the parts that use it."""
    bands = pool.submit(fit_bands, runner, corner)
    stair = pool.submit(fit_sweep, runner, corner)
    release = pool.submit(block_fits.fit_release, runner, corner)
    top = pool.submit(lambda: fit_fine(runner, corner, bands.result(), [NOISE_RATIO], "dco_n15_"))
    rest = pool.submit(lambda: fit_fine(runner, corner, bands.result(),
                                        [n for n in RATIOS if n != NOISE_RATIO], "dco_fine", ends=True))
    budget = pool.submit(lambda: noise_budget.measure(
        corner.name, runner, log=lambda text: None,
        code=noise_code(merge_dco(bands.result(), top.result())), fit_step=False))

    def whole_fit():
        fit = merge_dco(bands.result(), top.result(), rest.result()) | stair.result()
        fit |= release.result()
        return check_fit(fit)

    fit = pool.submit(whole_fit)
    race = pool.submit(lambda: fit_race(runner, corner, bands.result()))
    lock = pool.submit(lambda: lock_time.lock_times(runner, corner, lock_fit(fit.result()),
                                                     race.result()["race_offset"], lock_time.NS,
                                                     lock_pool) | race.result())
    return fit, budget, lock


def bench(args, corner, runner, pool, lock_pool):
    fit, budget, lock = fits_and_runs(corner, runner, pool, lock_pool)
    done, _ = concurrent.futures.wait([fit, budget], return_when=concurrent.futures.FIRST_EXCEPTION)
    for job in done:
        job.result()
    fit, figures = fit.result(), budget.result()

    for n in RATIOS:
        row = fit["dco"][n]
        print(f"fit N {n:2d}: band {row['band']}, fine {row['code']:.2f}, fine step"
              f" {row['t_fine'] * 1e15:.1f} fs, fine LSB a reference cycle {n * row['t_fine'] * 1e15:.0f} fs,"
              f" latency {latencies(n)} (linear model {loop_model.latency(n) * 1e9:.2f} ns)")
    stair = fit["staircase"]
    print(f"fit TDC: mean step {fit['t_tdc'] * 1e12:.3f} ps, sign threshold"
          f" {stair.threshold * 1e12:+.2f} ps ({stair.measured['wrong_signs']} wrong signs),"
          f" edges measured {stair.measured['late']} late and {stair.measured['early']} early")
    print("fit TDC late edges (ps): " + " ".join(f"{x * 1e12:.1f}" for x in stair.late))
    print("fit TDC early edges (ps): " + " ".join(f"{x * 1e12:.1f}" for x in stair.early))
    print_sweep(fit, corner)
    print(f"fit N = 10 band {fit['gain_band']}: fine ends {fit['t_fine0'] * 1e12:.2f} and"
          f" {fit['t_fine127'] * 1e12:.2f} ps, first edge {fit['start_share']:.3f} T, divider"
          f" {fit['t_div'] * 1e12:.1f} ps, retime {fit['t_retime'] * 1e12:.1f} ps,"
          f" release {fit['t_release'] * 1e12:.1f} ps")
    print(f"noise budget at band {figures['band']}, fine {figures['fine']} (this bench's N = 15 fit):"
          f" kick deck period {figures['period_s'] * 1e12:.3f} ps, f0 {figures['f0_hz'] / 1e9:.4f} GHz, gamma_rms {figures['gamma_rms']:.4f},"
          f" linearity {max(figures['linearity'], key=lambda pair: abs(pair[3]))[2]:.3f} for 2 at phase"
          f" {max(figures['linearity'], key=lambda pair: abs(pair[3]))[0]:.3f}, ph4 {figures['symmetry'] * 100:.1f}%"
          f" of the peak h (estimate)")
    noise_budget.print_ring(figures)
    noise_budget.print_reference(figures)
    print(f"noise sources (estimate, noise budget): DCO c {figures['dco_c_s']:.3e} s (bank switches"
          f" {figures['dco_bank_c_s']:.3e} s), flicker corner {figures['dco_flicker_corner_hz'] / 1e6:.2f} MHz,"
          f" L(1 MHz) {figures['dco_l_1mhz_dbc']:.1f} dBc/Hz, TDC device {figures['tdc_rms_s'] * 1e15:.0f} fs"
          f" rms, reference {figures['ref_floor_dbc']:.1f} dBc/Hz (input figure)")
    sources = model_sources(figures)
    acquisition = todays_gains()
    gains = lock_gains()
    print(f"register words run, at reset and the same at every corner: {word_text('GAIN', acquisition)}"
          f" until the first lock, {word_text('LOCKGAIN', gains)} from it; both x s(N)/16, at N = 8 ... 15:"
          f" {', '.join(f'{loop_model.SCALE[n]}/16' for n in RATIOS)}")
    sys.stdout.flush()

    parts = model_parts(runner, fit, gains, sources)
    per_n, halved, doubled = parts["model_lock"], parts["model_halved"], parts["model_doubled"]
    small = parts["model_probe8"][GAIN_RATIO]
    figures_l = summary(per_n)
    print_ratios(fit, gains, sources, per_n, halved, doubled,
                 f"model in lock, {word_text('LOCKGAIN', gains)} x s(N)/16, probe"
                 f" {lock_model.PROBE_SHARE:.3f} of the unprobed sigma, {lock_model.SEEDS} seeds from 1 of"
                 f" {lock_model.WINDOW} cycles after {lock_model.WARMUP} (DCO noise halved and doubled:"
                 f" {SENSITIVITY_SEEDS} seeds):")
    linears = {n: linear(fit, gains, n) for n in RATIOS}
    for path in [corner.dir / f"model_transfer_{corner.name}.png"] + ([args.plot] if args.plot else []):
        plot(path, corner.name, gains, per_n, measure.run_name(corner.name, "model on transistor fits"))
    if figures_l["bw"] is None or figures_l["bw_max"] is None:
        raise ValueError("the closed-loop transfer stays above -3 dB up to 60 MHz")
    gap = agreement(per_n[GAIN_RATIO]["bw"], small["bw"])
    print(f"probe check at N = 10: bw {mhz(per_n[GAIN_RATIO]['bw'])} with the probe at sigma/4"
          f" ({per_n[GAIN_RATIO]['amp'] * 1e12:.3f} ps), {mhz(small['bw'])}{spread_text(small)}"
          f" at sigma/8 ({small['amp'] * 1e12:.3f} ps, {SMALL_SEEDS} seeds), agreement {gap * 100:.1f}%"
          f" ({'within' if gap <= AGREEMENT else 'outside'} {AGREEMENT * 100:.0f}%)")
    top = per_n[NOISE_RATIO]
    runs = parts["model_noise"]
    with runner.slot():
        start = time.thread_time()
        noise_result = jitter(figures, fit, gains, top, runs=runs)
        runner.cpu["jitter"] = time.thread_time() - start
    print(f"TDC at N = {NOISE_RATIO} in the model: equivalent step {top['step'] * 1e12:.2f} ps,"
          f" residual {top['quantization'] * 1e12:.3f} ps rms (linear budget"
          f" {noise.quantization_rms(fit['t_tdc']) * 1e12:.3f} ps); without the probe"
          f" ({NOISE_LANES} lanes of {NOISE_CYCLES} cycles) step {runs['step'] * 1e12:.2f} ps, residual"
          f" {np.sqrt(np.mean(runs['residual'] ** 2)) * 1e12:.3f} ps rms, sigma {runs['sigma'] * 1e12:.2f} ps")
    print(f"limit cycle at N = {NOISE_RATIO}, the model with no noise: error {runs['limit_sigma'] * 1e12:.3f} ps"
          f" rms, output {noise_result['limit_output'] * 1e12:.3f} ps rms from 10 kHz to 100 MHz (model);"
          f" in the budget it is inside the TDC residual's spectrum")
    rms, clock = noise.sigma_delta_source(fit["dco"][NOISE_RATIO]["t_fine"], NOISE_RATIO / T_REF)
    print(f"sigma-delta at N = {NOISE_RATIO}: {rms * 1e12:.3f} ps rms open loop, white at"
          f" {1 / clock / 1e9:.3f} GHz, through 1 - H")
    for name, share in noise_result["shares"].items():
        print(f"jitter share {name}: {share * 100:.1f}% ({noise_result['jitter'] * math.sqrt(share) * 1e12:.3f} ps,"
              f" estimate)")
    print(f"jitter check, the model's own run with every source (flicker added through 1 - H):"
          f" {noise_result['own'] * 1e12:.3f} ps ({noise_result['own_white'] * 1e12:.3f} ps without the"
          f" flicker); the budget with the sigma-delta folded at the reference rate as the model"
          f" samples it {noise_result['folded'] * 1e12:.3f} ps, as taken {noise_result['jitter'] * 1e12:.3f} ps")
    noise_budget.plot(corner.dir / f"phase_noise_{corner.name}.png",
                      dict(figures, t_fine_s=fit["dco"][NOISE_RATIO]["t_fine"], f0_hz=NOISE_RATIO / T_REF),
                      noise_result["transfer"], corner.name,
                      measure.run_name(corner.name, "noise sources from transistors, model transfer"),
                      sources=noise_result["sources"],
                      loop=f"the model's transfer at N = {NOISE_RATIO}, TDC residual from its runs")
    sys.stdout.flush()

    done, _ = concurrent.futures.wait([lock], return_when=concurrent.futures.FIRST_EXCEPTION)
    lock_figures = lock.result()
    lock_time.plot(corner.dir / f"lock_time_{corner.name}.png", lock_figures, corner.name,
                   measure.run_name(corner.name, "model, race offset from transistors"))
    print(f"race start offset {lock_figures['race_offset'] * 1e12:+.2f} ps, fb side late (transistors,"
          f" one race at band {lock_figures['race_band']} fine {lock_figures['race_fine']}, N ="
          f" {lock_time.RACE_RATIO}, raced DCO {lock_figures['race_error_pct']:+.3f}%); the searches"
          f" at N = {lock_time.RACE_RATIO} race with it, those at other N with both signs of its size")
    for line in lock_time.run_lines(lock_figures):
        print(line)
    print(f"lock table residual at its bands {lock_figures['table']['residual_pct']:.4f}%")

    for label in sorted(runner.cpu):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    measure.print_cpu(sum(runner.cpu.values()), chain_cpu(runner.cpu))
    for line in lock_time.figure_lines(lock_figures):
        print(line)
    print(f"bw_mhz = {figures_l['bw'] / 1e6:.2f} (model, probe sigma/4)")
    print(f"bw_max_mhz = {figures_l['bw_max'] / 1e6:.2f} (model, N = {figures_l['n_bw']})")
    print(f"peaking_db = {figures_l['peaking_db']:.2f} (model, N = {figures_l['n_peak']})")
    print(f"jitter_rms_ps = {noise_result['jitter'] * 1e12:.3f} (estimate, 10 kHz to 100 MHz at"
          f" 4.6875 GHz, model transfer at N = {NOISE_RATIO}; row 5 ps"
          f" {'met' if noise_result['jitter'] <= 5e-12 else 'missed'}, stretch 4 ps"
          f" {'met' if noise_result['jitter'] <= 4e-12 else 'missed'})")
    for label, rows in (("halved", halved), ("doubled", doubled)):
        print(f"bw_dco_{label}_mhz = {mhz(rows[GAIN_RATIO]['bw']).removesuffix(' MHz')}"
              f" (model, N = 10, DCO white FM power {label})")
    print(f"bw_probe8_mhz = {small['bw'] / 1e6:.2f} (model, N = 10, probe sigma/8)")
    print(f"probe_agreement_pct = {gap * 100:.1f} (model, N = 10, sigma/4 against sigma/8)")
    print(f"bw_linear_mhz = {linears[GAIN_RATIO][0] / 1e6:.2f} (linear model)")
    print(f"peaking_linear_db = {max(value[1] for value in linears.values()):.2f} (linear model)")
    margin, n_margin = loop_model.gain_phase_margin({n: fit["dco"][n]["t_fine"] for n in RATIOS},
                                                    fit["t_tdc"], acquisition)
    print(f"gain_phase_margin_deg = {margin:.1f} (linear model, {word_text('GAIN', acquisition)},"
          f" worst at N = {n_margin})")
    print(f"gain_phase_margin_floor_deg = {loop_model.GAIN_MARGIN_FLOOR:.0f}")
    print(f"jitter_linear_ps = {noise_result['linear'] * 1e12:.3f} (estimate, linear loop and t_tdc/sqrt(12))")
    print(f"sigma_ps = {per_n[GAIN_RATIO]['sigma'] * 1e12:.3f} (model, N = 10, without the probe)")
    if gap > AGREEMENT:
        raise ValueError(f"the bandwidths at probes of sigma/4 and sigma/8 differ by {gap * 100:.1f}%")
    if not all(math.isfinite(lock_figures[key]) for key in ("lock_search_us", "lock_reload_us")):
        raise ValueError("a lock-time run has no lock time")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, noise_budget.BudgetError, ValueError,
            RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
