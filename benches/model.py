#!/usr/bin/env python3
"""SNIPE model bench: block fits on transistors at the corner, then the reference-cycle model of
the loop in lock over N = 8..15, with bandwidth and peaking from a sinusoidal reference modulation."""

import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import loop_model  # noqa: E402
import lock_model  # noqa: E402
import snipe_measure as measure  # noqa: E402

F_REF = 312.5e6
T_REF = 1 / F_REF
RATIOS = list(range(8, 16))
GAIN_RATIO = 10

# DCO table: bands at both fine ends, then two codes either side of each target
COARSE_BANDS = [0, 42, 85, 127]
FINE_SPAN = 16
DCO_SETTLE, DCO_WINDOW = 2, 3
DCO_TMAX = 4e-12

# TDC staircase: 1 ps near zero for the lock region, 4 ps out to the range
TDC_OFFSETS = np.concatenate([-np.arange(98, 13, -4), -np.arange(9.5, 0, -1),
                              np.arange(0.5, 10, 1), np.arange(14, 99, 4)]) * 1e-12
TDC_SAMPLE = 0.7e-9
# the tdc bench's solver settings, checked there against trap at 1 ps steps
TDC_TMAX = 20e-12
TDC_OPTIONS = ".options method=gear trtol=0.3 reltol=1e-4 abstol=1e-10 klu"

# architecture, Budgets: loop bandwidth and random jitter at 4.6875 GHz
BUDGET_BW = 10e6
BUDGET_DCO_RMS = 2e-12
BUDGET_TDC_RMS = 1e-12


class SimulationError(RuntimeError):
    pass


class Corner(loop.Corner):
    """The loop bench's corner set-up, with a run folder of this bench's own when standalone."""

    def _standalone(self, name):
        super()._standalone(name)
        own = ROOT / "build" / "work" / "model" / name
        own.mkdir(parents=True, exist_ok=True)
        for attribute, file in (("header", "header.spice"), ("netlist", "cells.spice")):
            path = own / file
            path.write_text(getattr(self, attribute).read_text())
            setattr(self, attribute, path)
        (own / ".spiceinit").write_text((self.dir / ".spiceinit").read_text())
        self.dir, self.init_dir = own, str(own)


# DCO

def dco_periods(runner, corner, label, segments):
    """Mean ph0 period of each (band, fine) segment of one transient."""
    lines, starts, tstop = loop.fit_deck(corner, segments, DCO_SETTLE, DCO_WINDOW)
    lines = loop.control_section(lines, corner, tstop, DCO_TMAX, ["v(ph0)"], f"{label}.txt")
    waves = runner.run(label, lines, ["ph0"], f"{label}.txt")
    edges = measure.crossings(waves["time"], waves["ph0"], corner.vdd / 2, "rise")
    periods = []
    for (band, _), start, stop in zip(segments, starts, list(starts[1:]) + [tstop]):
        inside = edges[(edges > start + DCO_SETTLE * loop.slow_period(band)) & (edges < stop)]
        if inside.size < 3:
            raise SimulationError(f"{label}: ring not running at {start:.3e} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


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


def fit_dco(runner, corner):
    """Band, fine code and fine step near each ratio's target, and the end-to-end step at N = 10."""
    coarse = dco_periods(runner, corner, "dco_bands",
                         [(band, fine) for band in COARSE_BANDS for fine in (0, 127)])
    table = {band: (coarse[2 * i], coarse[2 * i + 1]) for i, band in enumerate(COARSE_BANDS)}
    plan = {n: choose_band(table, T_REF / n) for n in RATIOS}
    result = {}
    for attempt in range(3):
        todo = [n for n in RATIOS if n not in result]
        if not todo:
            break
        segments, spans = [], {}
        for n in todo:
            band, code = plan[n]
            low = int(min(max(round(code) - FINE_SPAN, 0), 127 - 2 * FINE_SPAN))
            spans[n] = (band, low, low + 2 * FINE_SPAN)
            segments += [(band, low), (band, low + 2 * FINE_SPAN)]
        ends = attempt == 0
        if ends:
            segments += [(plan[GAIN_RATIO][0], 0), (plan[GAIN_RATIO][0], 127)]
        periods = dco_periods(runner, corner, f"dco_fine{attempt}", segments)
        if ends:
            result["gain_t_fine"] = float((periods[-1] - periods[-2]) / 127)
            result["gain_band"] = plan[GAIN_RATIO][0]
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
    missing = [n for n in RATIOS if n not in result]
    if missing:
        raise SimulationError(f"no band reaches the target at N = {missing}")
    return {"dco": {n: result[n] for n in RATIOS}, "gain_t_fine": result["gain_t_fine"],
            "gain_band": result["gain_band"],
            "bands": {int(b): [float(v) for v in table[b]] for b in table}}


# TDC

def staircase_deck(corner, offsets):
    """The loop bench's pfd_tdc deck, one fb offset a cycle, on the tdc bench's solver settings."""
    lines, rises, tstop = loop.tdc_deck(corner, offsets)
    saves = ["v(ref)"] + [f"v(tdc{i})" for i in range(16)] + ["v(sign)"]
    lines = loop.control_section(lines, corner, tstop, TDC_TMAX, saves, "tdc_staircase.txt")
    options = [i for i, line in enumerate(lines) if line.startswith(".options")]
    if len(options) != 1:
        raise SimulationError("staircase deck: no single .options line to set")
    lines[options[0]] = TDC_OPTIONS
    return lines, rises, tstop


def fit_staircase(runner, corner):
    """Taps and sign at each fb offset, both signs, read as the logic reads them."""
    lines, rises, tstop = staircase_deck(corner, TDC_OFFSETS)
    names = ["ref"] + [f"tdc{i}" for i in range(16)] + ["sign"]
    waves = runner.run("tdc_staircase", lines, names, "tdc_staircase.txt")
    if waves["time"][-1] < tstop * 0.999:
        raise SimulationError("tdc_staircase: the transient stopped early")
    half = corner.vdd / 2
    taps, signs = [], []
    for rise in rises[:-1]:
        when = rise + TDC_SAMPLE
        taps.append(sum(int(np.interp(when, waves["time"], waves[f"tdc{i}"]) > half)
                        for i in range(16)))
        signs.append(int(np.interp(when, waves["time"], waves["sign"]) > half))
    stair = lock_model.Staircase.from_readings(TDC_OFFSETS, taps, signs)
    return {"staircase": stair, "t_tdc": lock_model.mean_step(TDC_OFFSETS, taps, signs),
            "tdc_taps": taps, "tdc_signs": signs}


# gains and noise

def todays_gains(fit):
    """The loop bench's choice: the linear model at N = 10 with the end-to-end fine step.

    The RTL applies the gain register as written at every ratio; it has no 10/N scaling.
    """
    gains = loop_model.design_gains(fit["gain_t_fine"], fit["t_tdc"], GAIN_RATIO)
    return {key: gains[key] for key in ("kp_m", "kp_s", "ki_m", "ki_s")}


def budget_sources():
    """Noise sources from the architecture's budget allocations, until the noise budget is built.

    DCO: 2 ps integrated behind a first-order 10 MHz loop, sigma^2 = c / (4 pi f_bw).
    TDC: 1 ps integrated through the loop's noise bandwidth, sigma^2 = s^2 pi f_bw / f_ref.
    Reference: no allocation of its own, so none.
    """
    return {"dco_c_s": 4 * math.pi * BUDGET_BW * BUDGET_DCO_RMS ** 2,
            "tdc_rms_s": BUDGET_TDC_RMS * math.sqrt(F_REF / (math.pi * BUDGET_BW)),
            "ref_rms_s": 0.0}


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

def model_inputs(fit, gains):
    dco = {n: {"t_fine": fit["dco"][n]["t_fine"], "code0": fit["dco"][n]["code"]} for n in RATIOS}
    units = (lock_model.gain_units(gains["kp_m"], gains["kp_s"]),
             lock_model.gain_units(gains["ki_m"], gains["ki_s"]))
    return dco, {n: units for n in RATIOS}


def locked(fit, gains, sources):
    """Bandwidth, peaking and sigma at each ratio (worst over the clk_sd phases), and the runs."""
    dco, units = model_inputs(fit, gains)
    result, runs = lock_model.locked_figures(RATIOS, dco, units, fit["staircase"], sources)
    return lock_model.by_ratio(result), runs


def linear(fit, gains, n, step=None):
    """Linear z-domain bandwidth and peaking, with the mean TDC step or an equivalent one."""
    kp = loop_model.gain(gains["kp_m"], gains["kp_s"])
    ki = loop_model.gain(gains["ki_m"], gains["ki_s"])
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


def propose(fit, sources, sigma, tries=3):
    """A gain pair for the loop in lock: the linear design at N = 10 with the staircase's equivalent
    step at the locked sigma, checked in the model over every ratio, re-aimed on the bandwidth."""
    target, tried = 10e6, []
    for _ in range(tries):
        step = detector_step(fit, sources, sigma)
        design = loop_model.design_gains(fit["dco"][GAIN_RATIO]["t_fine"], step, GAIN_RATIO,
                                         target=target)
        gains = {key: design[key] for key in ("kp_m", "kp_s", "ki_m", "ki_s")}
        per_n, _ = locked(fit, gains, sources)
        figures = summary(per_n)
        tried.append((gains, per_n, figures))
        if meets(figures) and abs(figures["bw"] / 10e6 - 1) < 0.1:
            break
        sigma = per_n[GAIN_RATIO]["sigma"]
        if figures["bw"]:
            target *= 10e6 / figures["bw"]
    passing = [entry for entry in tried if meets(entry[2])]
    return min(passing or tried, key=lambda entry: abs((entry[2]["bw"] or 1e9) / 10e6 - 1))


# output

def latencies(n):
    values = sorted({round(lock_model.mean_latency(n, s0) * 1e9, 2) for s0 in lock_model.phases(n)})
    return " to ".join(f"{value:.2f}" for value in (values[0], values[-1])[:len(values)]) + " ns"


def gain_text(gains):
    return f"Kp {gains['kp_m']}/2^{gains['kp_s']}, Ki {gains['ki_m']}/2^{gains['ki_s']}"


def mhz(value):
    return "above 60 MHz" if value is None else f"{value / 1e6:.2f} MHz"


def print_ratios(fit, gains, sources, per_n, title):
    print(title)
    for n in RATIOS:
        row = per_n[n]
        bw_lin, peak_lin = linear(fit, gains, n)
        step = detector_step(fit, sources, row["sigma"])
        bw_eq, peak_eq = linear(fit, gains, n, step)
        print(f"  N {n:2d}: bw {mhz(row['bw'])}, peaking {row['peaking_db']:.2f} dB,"
              f" sigma_ps {row['sigma'] * 1e12:.2f}; linear {mhz(bw_lin)}, {peak_lin:.2f} dB;"
              f" staircase gain at sigma (step {step * 1e12:.2f} ps) {mhz(bw_eq)}, {peak_eq:.2f} dB")


def plot(path, corner_name, gains, per_n, proposal):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = lock_model.coherent(lock_model.FREQUENCIES, lock_model.WINDOW) / 1e6
    sets = [(gains, per_n, "today's gains")] + ([(*proposal, "proposed")] if proposal else [])
    figure, axes = plt.subplots(1, len(sets), figsize=(4.5 * len(sets), 3.4), sharey=True,
                                squeeze=False)
    for axis, (pair, rows, title) in zip(axes[0], sets):
        for n in RATIOS:
            axis.semilogx(grid, 20 * np.log10(rows[n]["gain"]), ".-", label=f"N = {n}")
        axis.axhline(-3, color="0.6", lw=0.8)
        axis.axhline(2, color="0.6", lw=0.8, ls="--")
        axis.set_title(f"{title}, {gain_text(pair)}, {corner_name} (model)", fontsize=8)
        axis.set_xlabel("reference modulation (MHz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("output / reference phase (dB)")
    axes[0][-1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--no-proposal", action="store_true")
    parser.add_argument("--plot", help="PNG of the closed-loop transfer at every N")
    args = parser.parse_args()

    # the model's runs are not on the sign-off's longest chain
    loop.LOOP_PRIORITY = 0
    corner = Corner(args.corner)
    runner = loop.Runner(corner)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(args.jobs, 1))
    try:
        return bench(args, corner, runner, pool)
    finally:
        runner.stop()
        pool.shutdown(cancel_futures=True)


def bench(args, corner, runner, pool):
    jobs = [pool.submit(fit_dco, runner, corner), pool.submit(fit_staircase, runner, corner)]
    fit = {}
    for job in jobs:
        fit |= job.result()
    check_fit(fit)
    for label in sorted(runner.cpu):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    dco_chain = sum(cpu for label, cpu in runner.cpu.items() if label.startswith("dco"))
    print(f"cpu_chain_s = {max(dco_chain, runner.cpu['tdc_staircase']):.0f}")

    for n in RATIOS:
        row = fit["dco"][n]
        print(f"fit N {n:2d}: band {row['band']}, fine {row['code']:.2f}, fine step"
              f" {row['t_fine'] * 1e15:.1f} fs, fine LSB a reference cycle {n * row['t_fine'] * 1e15:.0f} fs,"
              f" latency {latencies(n)} (linear model {loop_model.latency(n) * 1e9:.2f} ns)")
    stair = fit["staircase"]
    print(f"fit TDC: mean step {fit['t_tdc'] * 1e12:.2f} ps, sign threshold"
          f" {stair.threshold * 1e12:+.2f} ps ({stair.measured['wrong_signs']} wrong signs),"
          f" edges measured {stair.measured['late']} late and {stair.measured['early']} early")
    print("fit TDC late edges (ps): " + " ".join(f"{x * 1e12:.1f}" for x in stair.late))
    print("fit TDC early edges (ps): " + " ".join(f"{x * 1e12:.1f}" for x in stair.early))

    gains = todays_gains(fit)
    sources = budget_sources()
    print(f"gains: {gain_text(gains)} at every N (the loop bench's choice at N = 10,"
          f" fine step {fit['gain_t_fine'] * 1e15:.1f} fs at band {fit['gain_band']})")
    print(f"note: noise from the architecture's budget allocations, not a noise budget run:"
          f" DCO c {sources['dco_c_s']:.3e} s, TDC {sources['tdc_rms_s'] * 1e12:.2f} ps rms,"
          f" reference {sources['ref_rms_s'] * 1e12:.2f} ps rms")
    sys.stdout.flush()

    start = time.process_time()
    per_n, runs = locked(fit, gains, sources)
    figures = summary(per_n)
    print_ratios(fit, gains, sources, per_n, f"model in lock, today's gains ({runs} runs to settle sigma):")
    print(f"cpu model = {time.process_time() - start:.0f} s")
    linears = {n: linear(fit, gains, n) for n in RATIOS}
    if figures["bw"] is None or figures["bw_max"] is None:
        raise ValueError("the closed-loop transfer stays above -3 dB up to 60 MHz")
    print(f"bw_mhz = {figures['bw'] / 1e6:.2f}")
    print(f"bw_max_mhz = {figures['bw_max'] / 1e6:.2f}")
    print(f"peaking_db = {figures['peaking_db']:.2f}")
    print(f"bw_linear_mhz = {linears[GAIN_RATIO][0] / 1e6:.2f}")
    print(f"peaking_linear_db = {max(value[1] for value in linears.values()):.2f}")
    print(f"sigma_ps = {per_n[GAIN_RATIO]['sigma'] * 1e12:.2f}")
    print(f"worst: bandwidth at N = {figures['n_bw']}, peaking at N = {figures['n_peak']}")
    sys.stdout.flush()
    proposal = None

    if not args.no_proposal:
        start = time.process_time()
        gains_p, per_p, figures_p = propose(fit, sources, per_n[GAIN_RATIO]["sigma"])
        print_ratios(fit, gains_p, sources, per_p, f"proposed gains after lock, {gain_text(gains_p)}:")
        print(f"proposal: {gain_text(gains_p)}, bw {mhz(figures_p['bw'])} at N = 10, worst"
              f" {mhz(figures_p['bw_max'])} at N = {figures_p['n_bw']}, peaking"
              f" {figures_p['peaking_db']:.2f} dB at N = {figures_p['n_peak']}"
              f" ({'meets' if meets(figures_p) else 'misses'} the rows at this corner, model)")
        print(f"cpu proposal = {time.process_time() - start:.0f} s")
        proposal = (gains_p, per_p)
    if args.plot:
        plot(args.plot, corner.name, gains, per_n, proposal)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, loop.SimulationError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
