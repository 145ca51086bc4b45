#!/usr/bin/env python3
"""Detector bench: the race on transistors with the DCO 0.90 to 1.00% fast and slow of N = 8 and 15."""

import concurrent.futures
import os
import sys
import threading

import numpy as np

import snipe_bench
from snipe_bench import RIG_ERRORS, RIG_FIRST_EDGE, RIG_PERIOD, Corner, SimulationError, crossings
from snipe_bench import frequency, rig_deck, worst_ps

REFERENCE = 312.5e6
RATIOS = (8, 15)
SIGNS = (+1, -1)
# raced error, in magnitude on the asked side; less than 1% is the harder case
WINDOW_PCT = (0.90, 1.00)
FINE_MID = 64
CODES = 128
# a halving at least every fourth step closes 128 codes within 28 runs
SEARCH_RUNS = 28
# cases side by side; DETECTOR_JOBS lowers it on a shared machine
JOBS = int(os.environ.get("DETECTOR_JOBS", len(RATIOS) * len(SIGNS)))


def error_pct(period, ratio):
    """DCO frequency error against N times the reference, in percent."""
    if period <= 0:
        raise ValueError(f"period {period} is not positive")
    return (1.0 / (period * REFERENCE * ratio) - 1.0) * 100.0


def in_window(error, sign):
    return WINDOW_PCT[0] <= sign * error <= WINDOW_PCT[1]


def target_period(ratio, sign, shift=0.0):
    """Free-running period whose error plus shift is the window's outer edge."""
    if not 8 <= ratio <= 15 or sign not in SIGNS:
        raise ValueError(f"no case for N {ratio}, sign {sign}")
    return 1.0 / (REFERENCE * ratio * (1 + (sign * WINDOW_PCT[1] - shift) / 100))


def nearest(points, ratio, sign, shift=0.0):
    """Code of {code: period} inside the window nearest to the asked error, or None.

    shift is added to each free-running error: the raced DCO's error less the free run's.
    """
    raced = {code: error_pct(points[code], ratio) + shift for code in sorted(points)}
    inside = [code for code in raced if in_window(raced[code], sign)]
    if not inside:
        return None
    return max(inside, key=lambda code: sign * raced[code])


def bracket(value, low, high, target, points):
    """Adjacent codes in low..high whose values straddle target, by Illinois interpolation.

    value(code) gives the period; points collects every code run. Returns False when the
    target lies outside the values at low and high.
    """
    for code in (low, high):
        if code not in points:
            points[code] = value(code)
    a, b = low, high
    fa, fb = points[a] - target, points[b] - target
    if fa * fb > 0:
        return False
    kept, slow = 0, 0
    for _ in range(SEARCH_RUNS):
        if b - a <= 1 or 0 in (points[a] - target, points[b] - target):
            return True
        if slow >= 3:
            guess = (a + b) // 2
        else:
            guess = a + fa / (fa - fb) * (b - a)
            guess = min(max(int(round(guess)), a + 1), b - 1)
        if guess not in points:
            points[guess] = value(guess)
        fg, width = points[guess] - target, b - a
        if fg * (points[a] - target) <= 0:
            b, fb = guess, fg
            # an end kept twice counts half, so the bracket closes from both sides
            fa, kept = (fa / 2, -1) if kept == -1 else (fa, -1)
        else:
            a, fa = guess, fg
            fb, kept = (fb / 2, +1) if kept == +1 else (fb, +1)
        # halve after three steps that each kept more than half the bracket
        slow = slow + 1 if b - a > width / 2 else 0
    if b - a > 1 and 0 not in (points[a] - target, points[b] - target):
        raise SimulationError(f"codes {a} and {b} still apart after {SEARCH_RUNS} runs")
    return True


def search(period_of, ratio, sign, bands, shift=0.0):
    """Band and fine of the code nearest to the asked error inside the window.

    period_of(band, fine) gives the free-running DCO period; bands holds {band: period} at
    FINE_MID. The band nearest the target at FINE_MID is searched first, then its neighbours.
    """
    target = target_period(ratio, sign, shift)
    if not bracket(lambda band: period_of(band, FINE_MID), 0, CODES - 1, target, bands):
        raise SimulationError(f"N {ratio}: {target * 1e12:.2f} ps outside the bands at fine {FINE_MID}")
    first = min(bands, key=lambda band: (abs(bands[band] - target), band))
    tried = {}
    for band in (first, first + 1, first - 1):
        if not 0 <= band < CODES:
            continue
        points = tried[band] = {}
        if not bracket(lambda fine: period_of(band, fine), 0, CODES - 1, target, points):
            continue
        fine = nearest(points, ratio, sign, shift)
        if fine is not None:
            return band, fine, points[fine]
    near = sorted(((band, fine, error_pct(period, ratio) + shift) for band, points in tried.items()
                   for fine, period in points.items()), key=lambda code: abs(code[2] - sign * WINDOW_PCT[1]))
    shown = ", ".join(f"band {band} fine {fine} {error:+.3f}%" for band, fine, error in near[:3])
    raise SimulationError(f"N {ratio}: no code within {sign * WINDOW_PCT[0]:+.2f} to "
                          f"{sign * WINDOW_PCT[1]:+.2f}% (free run {shift:+.3f}% off the race); nearest {shown}")


class Runner(snipe_bench.Runner):
    """Runs in their own folders under the corner's, each printing its CPU time."""

    def __init__(self, corner):
        super().__init__(corner)
        self.env = (corner.header, corner.netlist, corner.dir, corner.vdd)
        self.print_lock = threading.Lock()

    def run(self, label, text, probes):
        try:
            return self.run_folder(label, text, probes, RIG_ERRORS)
        finally:
            if label in self.cpu:
                with self.print_lock:
                    print(f"run {label}: {self.cpu[label]:.0f} s CPU", flush=True)

    def free_period(self, band, fine, label):
        """DCO period with hold low, from a short free-running transient."""
        header, netlist, _, vdd = self.env
        # the open bank plates settle over about ten periods from the initial state
        settle = 2.0e-9 if band <= 64 else 3.5e-9
        stop = settle + (2.0e-9 if band <= 64 else 3.0e-9)
        probes = ["v(ph0)"]
        text = rig_deck(band, fine, 8, stop, False, vdd, header, netlist, probes, freqdet=False)
        waves = self.run(label, text, probes)
        t, ph0 = waves["time"], waves["v(ph0)"]
        period = 1.0 / frequency(t, ph0, vdd / 2, t_start=settle)
        # settling left: last period of the measured span against its first
        edges = crossings(t, ph0, vdd / 2, "rise")
        steps = np.diff(edges[edges >= settle])
        drift = (steps[-1] / steps[0] - 1) * 100
        with self.print_lock:
            print(f"run {label}: period {period * 1e12:.3f} ps, last period {drift:+.3f}% from first", flush=True)
        return period


def race_offset(release_edge, compare_edge, race_ref, race_fb, period, ratio):
    """Feedback side less reference side, each less its ideal time after the release edge."""
    if period <= 0 or compare_edge <= release_edge:
        raise ValueError(f"period {period} or edges {release_edge}, {compare_edge} do not fit a race")
    return float((race_fb - release_edge - ratio * period) - (race_ref - compare_edge))


def race_figures(waves, ratio, vdd, label):
    """fast, valid, start offset, steady DCO period, and feedback less reference edge at the flop."""
    t = waves["time"]
    race_edge = RIG_FIRST_EDGE + 3 * RIG_PERIOD
    ref = crossings(t, waves["v(ref)"], vdd / 2, "rise")
    if ref.size == 0:
        raise SimulationError(f"{label}: no reference edge")
    release_edge = ref[np.argmin(abs(ref - (RIG_FIRST_EDGE + 2 * RIG_PERIOD)))]
    compare_edge = ref[np.argmin(abs(ref - race_edge))]
    if abs(compare_edge - race_edge) > 0.2e-9 or abs(release_edge - compare_edge + RIG_PERIOD) > 0.2e-9:
        raise SimulationError(f"{label}: reference edges k+2 and k+3 not found")

    ph0 = crossings(t, waves["v(ph0)"], vdd / 2, "rise")
    ph0 = ph0[ph0 > release_edge]
    if ph0.size < ratio + 1:
        raise SimulationError(f"{label}: {ph0.size} ph0 edges after release, need {ratio + 1}")
    period = float(np.mean(np.diff(ph0[-(ratio // 2):])))

    race_ref = crossings(t, waves["v(xfd.race_ref)"], vdd / 2, "rise")
    race_fb = crossings(t, waves["v(xfd.race_fb)"], vdd / 2, "rise")
    race_ref = race_ref[race_ref > release_edge + 0.5 * RIG_PERIOD]
    race_fb = race_fb[race_fb > release_edge + 0.5 * RIG_PERIOD]
    if race_ref.size != 1 or race_fb.size != 1:
        raise SimulationError(f"{label}: {race_ref.size} reference and {race_fb.size} feedback race edges")

    # each side less its ideal time: one reference period, and N DCO periods, after edge k+2
    offset = race_offset(release_edge, compare_edge, race_ref[0], race_fb[0], period, ratio)

    end = t[-1]
    fast = float(np.interp(end, t, waves["v(fast)"])) > vdd / 2
    valid = float(np.interp(end, t, waves["v(valid)"])) > vdd / 2
    return fast, valid, offset, period, float(race_fb[0] - race_ref[0])


def race(runner, band, fine, ratio, label):
    """One restart and race at these codes."""
    header, netlist, _, vdd = runner.env
    probes = [f"v({p})" for p in ("ph0", "hold", "ref", "fast", "valid", "xfd.race_ref", "xfd.race_fb")]
    stop = RIG_FIRST_EDGE + 3 * RIG_PERIOD + 0.6e-9
    waves = runner.run(label, rig_deck(band, fine, ratio, stop, True, vdd, header, netlist, probes), probes)
    return race_figures(waves, ratio, vdd, label)


def judge(ratio, sign, fast, valid, steady_pct):
    """Right sign, or a failure when the raced DCO left the window."""
    if not in_window(steady_pct, sign):
        raise SimulationError(f"N {ratio}: the raced DCO ran at {steady_pct:+.3f}%, outside "
                              f"{sign * WINDOW_PCT[0]:+.2f} to {sign * WINDOW_PCT[1]:+.2f}%")
    return valid and fast == (sign > 0)


def case(period_of, race_at, ratio, sign, bands, races):
    """Code search and races of one case, at most two, each added to races.

    race_at(band, fine, attempt) gives fast, valid, start offset, the raced DCO period and the
    feedback edge less the reference edge at the sign flop.
    The first race is at the code nearest by the free runs. The raced DCO runs slower or
    faster than its free run, so when it left the window the search is redone with that
    shift and the new code raced; the last race must lie in the window.
    """
    shift = 0.0
    for attempt in (1, 2):
        band, fine, period = search(period_of, ratio, sign, bands, shift)
        fast, valid, offset, steady, gap = race_at(band, fine, attempt)
        free, raced = error_pct(period, ratio), error_pct(steady, ratio)
        races.append({"band": band, "fine": fine, "free": free, "raced": raced, "fast": fast,
                      "valid": valid, "offset": offset, "gap": gap, "right": valid and fast == (sign > 0)})
        if in_window(raced, sign):
            break
        shift = raced - free
    judge(ratio, sign, races[-1]["fast"], races[-1]["valid"], races[-1]["raced"])


def run_case(runner, ratio, sign, start):
    """One case on transistors; its runs form one chain."""
    name = f"n{ratio}_{'fast' if sign > 0 else 'slow'}"
    labels, cache = [], {}

    def period_of(band, fine):
        if (band, fine) not in cache:
            label = f"{name}_b{band}_f{fine}"
            labels.append(label)
            cache[(band, fine)] = runner.free_period(band, fine, label)
        return cache[(band, fine)]

    def race_at(band, fine, attempt):
        label = f"race_{name}" + ("" if attempt == 1 else f"_{attempt}")
        labels.append(label)
        return race(runner, band, fine, ratio, label)

    result = {"ratio": ratio, "sign": sign, "labels": labels, "races": []}
    try:
        case(period_of, race_at, ratio, sign, dict(start), result["races"])
    except (SimulationError, ValueError) as failure:
        result["failure"] = str(failure)
    return result


def main():
    runner = Runner(Corner())
    if JOBS < 1:
        raise ValueError(f"DETECTOR_JOBS {JOBS} is not a count of runs")
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        ends = {band: pool.submit(runner.free_period, band, FINE_MID, f"start_b{band}_f{FINE_MID}")
                for band in (0, CODES - 1)}
        start = {band: future.result() for band, future in ends.items()}
        cases = [pool.submit(run_case, runner, ratio, sign, start) for ratio in RATIOS for sign in SIGNS]
        results = [future.result() for future in cases]

    failures, wrong, offsets = [], 0, []
    for result in results:
        head = f"N {result['ratio']}, DCO {'fast' if result['sign'] > 0 else 'slow'}"
        for one in result["races"]:
            print(f"{head}: band {one['band']}, fine {one['fine']}, free run {one['free']:+.3f}%, "
                  f"raced at {one['raced']:+.3f}%: fast {int(one['fast'])}, valid {int(one['valid'])}, "
                  f"{'right' if one['right'] else 'WRONG'}, start offset {one['offset'] * 1e12:+.2f} ps, "
                  f"fb after ref at the sign flop {one['gap'] * 1e12:+.2f} ps")
            offsets.append(one["offset"])
        # a case with any wrong race is a wrong case
        wrong += 0 if all(one["right"] for one in result["races"]) else 1
        if "failure" in result:
            print(f"{head}: FAILED, {result['failure']}")
            failures.append(result["failure"])
        print(f"{head}: {len(result['labels'])} runs, "
              f"{sum(runner.cpu.get(label, 0) for label in result['labels']):.0f} s CPU")

    # both end bands, then the longest case
    chain = max(runner.cpu[f"start_b{band}_f{FINE_MID}"] for band in start) + max(
        sum(runner.cpu.get(label, 0) for label in result["labels"]) for result in results)
    print(f"cpu_total_s = {sum(runner.cpu.values()):.0f}")
    print(f"cpu_chain_s = {chain:.0f}")
    if failures:
        raise SimulationError("; ".join(failures))
    print(f"wrong_signs = {wrong}")
    print(f"start_offset_ps = {worst_ps(offsets):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
