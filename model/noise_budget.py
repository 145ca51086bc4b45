#!/usr/bin/env python3
"""SNIPE noise budget: DCO impulse sensitivity and device noise, TDC noise, random jitter estimate."""

import argparse
import math
import sys

import numpy as np

import block_fits
import loop_model
import noise
import snipe_bench
from noise_isf import (HOLD_FALL, BudgetError, check_linearity, check_symmetry, dco_deck, h_curve,
                       impulse_sensitivity, linearity, periodic_interp)
from noise_ring import BIAS_COUNTS, BIAS_POINTS, HARMONICS, bias_points, device_noise, run_text
from noise_tdc import TDC_STAGES, parse_tdc_noise, tdc_edge_deck, tdc_noise_deck
from snipe_bench import Corner, Runner, SimulationError

N_OUT = 15
F_TARGET = N_OUT * 312.5e6
NODES = 8

# code search: fine 0, 64 and 127 at three bands around a first guess
SEARCH_SPAN = 4
SEARCH_FINES = (0, 64, 127)
SEARCH_SETTLE = 1.0
SEARCH_WINDOW = 4
# first guess: period at fine 64 is about T64_BAND0 + T64_STEP * band at tt, times the corner's speed
T64_BAND0 = 94e-12
T64_STEP = 4.22e-12

# period at a given code: read from PERIOD_SETTLE periods after the release, over PERIOD_WINDOW
PERIOD_SETTLE = 4
PERIOD_WINDOW = 8

# reference: an input figure, not a measurement. The specification states no reference noise,
# so the budget's 100 fs over the integration band sets a floor, taken flat to half the
# reference rate; a wider floor that the PFD's sampling folds in is not counted.
REF_BAND_RMS = 100e-15
REF_FLOOR_DBC = noise.floor_dbc(REF_BAND_RMS)

# the ring's noise coefficient must move by less than this at twice the bias points
CONVERGE_LIMIT = 0.05

# the pair in lock, LOCKGAIN at reset, as the logic applies it at N = 15 (10/N in sixteenths)
LOCK = loop_model.LOCK_GAIN_RESET
KP = (LOCK["kp_m"], LOCK["kp_s"])
KI = (LOCK["ki_m"], LOCK["ki_s"])


def speed(corner):
    return snipe_bench.dco_speed(corner.cscale, corner.wscale)


def search_segments(guess, scale):
    segments, t = [], HOLD_FALL + 2 * T64_BAND0 * scale
    for band in (guess - SEARCH_SPAN, guess, guess + SEARCH_SPAN):
        for fine in SEARCH_FINES:
            period = (T64_BAND0 + T64_STEP * band) * scale
            segments.append((t, band, fine, t + SEARCH_SETTLE * period))
            t += (SEARCH_SETTLE + SEARCH_WINDOW) * period
    return segments, t


def window_periods(time, wave, level, segments, tstop):
    """Mean ph0 period in each segment's window, from its rising crossings."""
    edges = snipe_bench.crossings(time, wave, level, "rise")
    bounds = [segment[0] for segment in segments[1:]] + [tstop]
    periods = []
    for segment, stop in zip(segments, bounds):
        inside = edges[(edges > segment[3]) & (edges < stop)]
        if inside.size < 3:
            raise BudgetError(f"ring not running in the window from {segment[3]:.3e} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def pick_code(bands, periods, target):
    """Band and fine code for the target period from fine 0, 64 and 127 at each band.

    periods[i] holds the three periods of bands[i]. The band whose fine range holds the target
    nearest its middle wins; the code comes from a parabola through the three points.
    """
    best = None
    for band, (p0, p64, p127) in zip(bands, periods):
        if not p0 < p64 < p127:
            raise BudgetError(f"band {band}: periods do not rise with the fine code")
        if not p0 <= target <= p127:
            continue
        poly = np.polyfit(SEARCH_FINES, (p0, p64, p127), 2)
        roots = [r.real for r in np.roots(poly - np.array([0, 0, target]))
                 if abs(r.imag) < 1e-9 and -0.5 <= r.real <= 127.5]
        if not roots:
            continue
        code = min(roots, key=lambda r: abs(r - 63.5))
        slope = float(np.polyval(np.polyder(poly), code))
        if best is None or abs(code - 63.5) < abs(best["fine_exact"] - 63.5):
            best = {"band": int(band), "fine_exact": float(code), "fine": int(round(code)),
                    "t_fine": slope, "period": float(np.polyval(poly, round(code)))}
    return best


def find_code(runner, corner):
    """Band and fine code for 4.6875 GHz from one short transient, shifting the guess if needed."""
    scale = speed(corner)
    target = 1 / F_TARGET
    guess = int(round((target / scale - T64_BAND0) / T64_STEP))
    for attempt in range(3):
        guess = min(max(guess, SEARCH_SPAN), 127 - SEARCH_SPAN)
        segments, tstop = search_segments(guess, scale)
        label = f"search{attempt}"
        lines, saves = dco_deck(corner, "code search", f"{label}.txt", [s[:3] for s in segments], tstop)
        waves = runner.run(label, lines, saves, f"{label}.txt")
        periods = window_periods(waves["time"], waves["ph0"], corner.vdd / 2, segments, tstop)
        bands = [segments[3 * k][1] for k in range(3)]
        grouped = periods.reshape(3, 3)
        choice = pick_code(bands, grouped, target)
        if choice is not None:
            choice["search"] = {int(b): [float(p) for p in row] for b, row in zip(bands, grouped)}
            return choice
        # the slowest point is still too fast: more capacitance, a higher band
        guess += 2 * SEARCH_SPAN if grouped.max() < target else -2 * SEARCH_SPAN
    raise BudgetError(f"no band near {guess} reaches {F_TARGET / 1e9:.4f} GHz")


def check_code(code):
    """A code from another fit: every item present, the codes in range, the times positive."""
    try:
        band, fine = code["band"], code["fine"]
        values = [float(code[key]) for key in ("fine_exact", "t_fine", "period")]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"code for {F_TARGET / 1e9:.4f} GHz lacks an item or a number: {error}") from None
    if not (isinstance(band, int) and isinstance(fine, int) and 0 <= band <= 127 and 0 <= fine <= 127):
        raise ValueError(f"code band {band!r}, fine {fine!r} is not a pair of codes 0..127")
    if not (all(math.isfinite(v) for v in values) and values[1] > 0 and values[2] > 0
            and abs(values[0] - fine) <= 0.5):
        raise ValueError(f"code for {F_TARGET / 1e9:.4f} GHz is garbled: {code!r}")
    return dict(code)


def code_period(runner, corner, code):
    """ph0 period at the code on this deck, over the periods where the kick run starts."""
    estimate = code["period"]
    start = HOLD_FALL + PERIOD_SETTLE * estimate
    tstop = start + (PERIOD_WINDOW + 0.5) * estimate
    lines, saves = dco_deck(corner, "period at the code", "period.txt",
                            [(0.0, code["band"], code["fine"])], tstop)
    waves = runner.run("period", lines, saves, "period.txt")
    return float(window_periods(waves["time"], waves["ph0"], corner.vdd / 2,
                                [(0.0, code["band"], code["fine"], start)], tstop)[0])


def measure(corner_name="tt", runner=None, log=print, code=None, fit_step=True):
    """Noise figures of the DCO, the TDC and the reference at the corner.

    code: band, fine, fine_exact, t_fine and period for 4.6875 GHz, fitted elsewhere at the
    corner, in place of the search. fit_step False leaves out the TDC fit (tdc_step_s None)
    for a bench that measures the TDC's staircase itself.
    """
    corner = Corner(corner_name, "noise") if runner is None else runner.corner
    runner = runner or Runner(corner)
    runner.warnings = {}

    # the kicks are placed by the period read at the code on this deck, not by a fit's estimate
    code = find_code(runner, corner) if code is None else check_code(code)
    code["period"] = code_period(runner, corner, code)
    log(f"code for {F_TARGET / 1e9:.4f} GHz: band {code['band']}, fine {code['fine']}"
        f" ({code['fine_exact']:.2f}), fine step {code['t_fine'] * 1e15:.1f} fs, period"
        f" {code['period'] * 1e12:.3f} ps")
    text = run_text(runner, "tdc_noise", tdc_noise_deck(corner))
    text += run_text(runner, "tdc_edge", tdc_edge_deck(corner))
    sigma_v, rate = parse_tdc_noise(text)
    tdc_rms = math.sqrt(TDC_STAGES) * sigma_v / rate

    isf = impulse_sensitivity(runner, corner, code)
    f0 = 1 / isf["period"]
    phase, h = h_curve(isf)
    complement = [(float(p), float(v)) for p, v, n in zip(isf["phases"], isf["h"], isf["nodes"])
                  if n == "ph4"]
    pairs = linearity(isf)
    check_linearity(pairs)
    symmetry = check_symmetry(complement, phase, h)

    points = bias_points(isf["waves"], corner.vdd / 2, isf["first_kick"], isf["period"], BIAS_POINTS)
    white, flicker, bank, capacitance = device_noise(runner, corner, code, points, f0)
    h_bias = periodic_interp([p["phase"] for p in points], phase, h)
    estimates = ring_estimates(h_bias, white, flicker, bank)
    count, changes = noise.converged({n: {"c": e["c"], "b": e["b"]} for n, e in estimates.items()},
                                     CONVERGE_LIMIT)
    chosen = estimates[count]
    c, b = chosen["c"], chosen["b"]
    q_max = float(np.mean(capacitance)) * corner.vdd
    gamma = noise.gamma(h, f0, q_max)
    gamma_rms, gamma_dc = noise.cycle_stats(phase, gamma)

    step = block_fits.fit_tdc(runner, corner)["t_tdc"] if fit_step else None

    corner_hz = noise.flicker_corner(c, b)
    l_1mhz = float(10 * np.log10(noise.phase_noise(1e6, f0, c, corner_hz)))
    power = isf["ring_power_w"]
    return {"f0_hz": f0, "band": code["band"], "fine": code["fine"], "t_fine_s": code["t_fine"],
            "period_s": code["period"],
            "dco_c_s": c, "dco_flicker_b": b, "dco_flicker_corner_hz": corner_hz,
            "dco_bank_c_s": chosen["bank"], "bias_points": count, "bias_estimates": estimates,
            "bias_changes": changes,
            "dco_l_1mhz_dbc": l_1mhz, "ring_power_w": power,
            "ring_fom_dbc": figure_of_merit(l_1mhz, f0, power),
            "ring_fom_white_dbc": figure_of_merit(
                float(10 * np.log10(noise.phase_noise(1e6, f0, c, 0.0))), f0, power),
            "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
            "q_max_c": q_max, "node_c_f": float(np.mean(capacitance)),
            "isf_phase": phase.tolist(), "isf_gamma": gamma.tolist(),
            "isf_residual_s": isf["residual"], "linearity": pairs, "complement": complement,
            "symmetry": symmetry,
            "isf_h": h.tolist(),
            "tdc_rms_s": tdc_rms, "tdc_tap_sigma_v": sigma_v, "tdc_slope_v_per_s": rate,
            "tdc_step_s": step, "ref_floor_dbc": REF_FLOOR_DBC,
            "ref_rms_s": noise.floor_cycle_rms(REF_FLOOR_DBC),
            "cpu_s": dict(runner.cpu), "singular_steps": dict(runner.warnings)}


def ring_estimates(h_bias, white, flicker, bank, counts=BIAS_COUNTS):
    """c (ring devices and bank switches) and B from every count of bias points.

    The points are even over the cycle, so the run at the most points holds each smaller count
    as every second or fourth point.
    """
    points = len(h_bias)
    out = {}
    for count in counts:
        if points % count:
            raise ValueError(f"{count} bias points are not a subset of {points}")
        pick = slice(None, None, points // count)
        h = np.asarray(h_bias)[pick]
        ring = noise.white_fm(h, {d: w[pick] for d, w in white.items()}, NODES)
        shaped = noise.shaped_fm(h, {d: np.mean(s[pick], axis=0) for d, s in bank.items()}, NODES)
        out[count] = {"c": ring + shaped, "ring": ring, "bank": shaped,
                      "b": noise.flicker_fm(h, {d: k[pick] for d, k in flicker.items()}, NODES)}
    return out


def figure_of_merit(l_dbc, f0, power, offset=1e6):
    """Oscillator figure of merit (dBc/Hz) from L at the offset, f0 and the power."""
    if not (math.isfinite(l_dbc) and power > 0 and f0 > 0):
        raise ValueError("figure of merit needs a finite L and a positive f0 and power")
    return l_dbc - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


def loop_gains(kp=KP, ki=KI, n=N_OUT):
    return loop_model.scaled_gain(*kp, n), loop_model.scaled_gain(*ki, n)


def loop_transfer(figures, kp=KP, ki=KI, n=N_OUT):
    kp_value, ki_value = loop_gains(kp, ki, n)
    return lambda f: loop_model.closed_loop(f, figures["t_fine_s"], figures["tdc_step_s"], n,
                                            kp_value, ki_value)


def print_ring(figures):
    """Convergence against the bias points, the bank switches' part and the figure of merit."""
    estimates, changes = figures["bias_estimates"], figures["bias_changes"]
    for count in sorted(estimates):
        row = estimates[count]
        change = f", change to {2 * count}: {changes[count] * 100:.2f}%" if count in changes else ""
        print(f"bias points {count}: c {row['c']:.4e} s (ring cells {row['ring']:.4e}, bank"
              f" switches {row['bank']:.4e}), B {row['b']:.4e}, flicker corner"
              f" {noise.flicker_corner(row['c'], row['b']) / 1e6:.3f} MHz{change}")
    print(f"bias points taken: {figures['bias_points']} (fewest within"
          f" {CONVERGE_LIMIT * 100:.0f}% of twice as many; bank switches at {HARMONICS} harmonics)")
    print(f"ring power {figures['ring_power_w'] * 1e3:.3f} mW; figure of merit"
          f" {figures['ring_fom_dbc']:.1f} dBc/Hz from L(1 MHz), {figures['ring_fom_white_dbc']:.1f}"
          f" dBc/Hz from its white part")


def print_reference(figures):
    print(f"reference: floor {figures['ref_floor_dbc']:.1f} dBc/Hz at 312.5 MHz"
          f" ({REF_BAND_RMS * 1e15:.0f} fs rms from 10 kHz to 100 MHz, input figure), drawn"
          f" {figures['ref_rms_s'] * 1e15:.1f} fs rms a cycle in the model")


def plot(path, figures, transfer, corner_name, run, sources=None, loop="linear loop"):
    """L(f) of each source through the transfer, the total and the free-running DCO; sources
    default to the linear budget's; run names the run in a footer line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(4, 8, 400)
    f0 = figures["f0_hz"]
    scale = (2 * np.pi * f0) ** 2 / 2
    figure, axis = plt.subplots(figsize=(6, 3.8))
    free = noise.phase_noise(f, f0, figures["dco_c_s"], figures["dco_flicker_corner_hz"])
    axis.semilogx(f, 10 * np.log10(free), "k:", label="DCO free-running")
    total = np.zeros_like(f)
    sources = noise.budget_sources(figures) if sources is None else sources
    for name, psd in noise.output_psd(f, sources, transfer).items():
        total += psd
        axis.semilogx(f, 10 * np.log10(psd * scale), label=name)
    axis.semilogx(f, 10 * np.log10(total * scale), "k", lw=1.5, label="total")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel(f"L(f) at {f0 / 1e9:.4f} GHz (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {f0 / 1e9:.4f} GHz, {corner_name}, estimate from transistor"
                   f" sensitivities\nand device noise, {loop}", fontsize=7)
    axis.set_ylim(-180, -50)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.text(0.01, 0.01, f"run: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot")
    args = parser.parse_args()
    corner = Corner(args.corner, "noise")
    runner = Runner(corner)
    try:
        figures = measure(args.corner, runner)
    finally:
        runner.stop()

    print(f"f0 = {figures['f0_hz'] / 1e9:.4f} GHz (band {figures['band']}, fine {figures['fine']})")
    print(f"node capacitance {figures['node_c_f'] * 1e15:.1f} fF, q_max {figures['q_max_c'] * 1e15:.2f} fC,"
          f" kick fit residual {figures['isf_residual_s'] * 1e15:.2f} fs")
    for share, ratio, measured, _ in figures["linearity"]:
        print(f"linearity at phase {share:.3f}: shift ratio {measured:.3f} for charge ratio {ratio:g}")
    for share, h in figures["complement"]:
        own = periodic_interp(share + 0.5, np.array(figures["isf_phase"]), np.array(figures["isf_h"]))
        print(f"ph4 kick at phase {share:.3f}: h {h * 1e-3:.4f} ps/fC, ph0 at +0.5 cycle {own * 1e-3:.4f} ps/fC")
    print(f"ph4 against ph0: {figures['symmetry'] * 100:.1f}% of the peak h")
    print_ring(figures)
    print(f"gamma_rms = {figures['gamma_rms']:.4f}")
    print(f"gamma_dc = {figures['gamma_dc']:.4f}")
    print(f"dco_c_s = {figures['dco_c_s']:.4e}")
    print(f"dco_flicker_corner_hz = {figures['dco_flicker_corner_hz']:.4e}")
    print(f"dco_l_1mhz_dbc = {figures['dco_l_1mhz_dbc']:.2f}")
    print(f"dco_period_jitter_fs = {noise.period_jitter(figures['dco_c_s'], 1 / figures['f0_hz']) * 1e15:.2f}")
    print(f"tdc_rms_s = {figures['tdc_rms_s']:.4e} (tap {figures['tdc_tap_sigma_v'] * 1e3:.3f} mV,"
          f" {figures['tdc_slope_v_per_s'] * 1e-12:.4f} V/ps, {TDC_STAGES} stages)")
    print(f"tdc_step_s = {figures['tdc_step_s']:.4e}")
    print_reference(figures)
    rms, clock = noise.sigma_delta_source(figures["t_fine_s"], figures["f0_hz"])
    print(f"sigma-delta: {rms * 1e12:.3f} ps rms open loop, white at {1 / clock / 1e9:.3f} GHz"
          f" (4 t_fine / sqrt(12), first order)")

    transfer = loop_transfer(figures)
    print(f"transfer: linear z-domain closed loop of the reference-cycle model at N = {N_OUT},"
          f" LOCKGAIN at reset, Kp {KP[0]}/2^{KP[1]}, Ki {KI[0]}/2^{KI[1]}, x {loop_model.SCALE[N_OUT]}/16,"
          f" with the TDC's mean step")
    bw, peak = loop_model.bandwidth(figures["t_fine_s"], figures["tdc_step_s"], N_OUT, *loop_gains())
    if bw is None:
        raise BudgetError("the loop is unstable with these gains")
    print(f"loop bandwidth {bw / 1e6:.2f} MHz, peaking {peak:.2f} dB (model)")
    jitter, shares = noise.jitter_rms_s(noise.budget_sources(figures), transfer)
    for name, share in shares.items():
        print(f"share {name} = {share * 100:.1f} % ({jitter * math.sqrt(share) * 1e12:.3f} ps)")
    print(f"jitter_rms_ps = {jitter * 1e12:.3f} (estimate, 10 kHz to 100 MHz, linear loop;"
          f" row 5 ps, stretch 4 ps)")
    for label, count in figures["singular_steps"].items():
        print(f"{label}: {count} singular-matrix warnings inside gmin stepping, every analysis completed")
    for label, seconds in figures["cpu_s"].items():
        print(f"cpu {label} = {seconds:.0f} s")
    print(f"cpu_total_s = {sum(figures['cpu_s'].values()):.0f}")
    if args.plot:
        plot(args.plot, figures, transfer, corner.name,
             snipe_bench.run_name(corner.name, "noise sources from transistors, linear loop"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)

