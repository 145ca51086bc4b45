#!/usr/bin/env python3
"""Detector bench: the race on transistors with the DCO 0.90 to 1.00% fast and slow of N = 8 and 15,
or of the ratios given by --ratios, and the release checks over every race and the end bands."""

import argparse
import concurrent.futures
import os
import sys
import threading

import numpy as np

import snipe_bench
from snipe_bench import (PHASES, RELEASE_PROBES, RIG_ERRORS, RIG_FIRST_EDGE, RIG_PERIOD, RIG_START_BANDS,
                         RIG_START_PERIODS, Corner, SimulationError, crossings, expected_band, expected_ratio,
                         race_timing, release_check, release_line, release_window, rig_deck, worst_ps)

REFERENCE = 312.5e6
SIGNS = (+1, -1)
# raced error, in magnitude on the asked side; less than 1% is the harder case
WINDOW_PCT = (0.90, 1.00)
# where no code of the bands searched lies in that window, its inner edge moves in to the outer
# edge less the fine step at the target, by at most this
WIDEST_PCT = 0.50
# a search that knows the raced DCO's shift from its free run keeps this inside both edges, as
# the shift repeats to 0.001 to 0.009% from code to code (detector bench at ss, every N)
MARGIN_PCT = 0.01
FINE_MID = 64
CODES = 128
# a halving at least every fourth step closes 128 codes within 28 runs
SEARCH_RUNS = 28
# releases at fine 64 at the end bands (band, N), beside the rounds from the second on
END_RELEASES = ((0, 15), (127, 8))
# their runs last N + 3.5 periods after edge k+2 at this share over the start table scaled by the
# nearest band run (band 0 runs 9.5% slower than that at ff, band 127 within 1%), and are read up
# to N + 3.5 of their own
END_BOUND = {0: 1.2, 127: 1.1}


def ratios_of(text):
    """Divide ratios of --ratios, such as "8,15": distinct integers from 8 to 15."""
    words = [word.strip() for word in text.split(",")]
    try:
        ratios = tuple(int(word) for word in words)
    except ValueError:
        raise ValueError(f"ratios {text!r} are not a list such as 8,15") from None
    if not ratios or any(not 8 <= ratio <= 15 for ratio in ratios) or len(set(ratios)) < len(ratios):
        raise ValueError(f"ratios {text!r}: distinct ratios from 8 to 15")
    return ratios


def jobs_of(environ, ratios):
    """Runs asked for at once: the most a round holds (two codes for each case) and the end
    releases, or DETECTOR_JOBS."""
    text = environ.get("DETECTOR_JOBS", str(2 * len(ratios) * len(SIGNS) + len(END_RELEASES)))
    try:
        jobs = int(text)
    except ValueError:
        jobs = 0
    if jobs < 1:
        raise ValueError(f"DETECTOR_JOBS {text!r} is not a count of runs")
    return jobs

# period step of one fine code near fine 64 (detector bench at tt, 085d7fd)
FINE_STEP = 0.24e-12
# free run: the open bank plates settle from the initial state, then the period is measured over
# three periods at N = 8; the same at every band, as bands 64 and 65 run at nearly one period
FREE_SETTLE = 2.0e-9
FREE_SPAN = 1.2e-9
# every rig deck on KLU: the time points and iterations of Sparse 1.3, less CPU
KLU = True


def error_pct(period, ratio):
    """DCO frequency error against N times the reference, in percent."""
    if period <= 0:
        raise ValueError(f"period {period} is not positive")
    return (1.0 / (period * REFERENCE * ratio) - 1.0) * 100.0


def in_window(error, sign, inner=WINDOW_PCT[0], outer=WINDOW_PCT[1]):
    return inner <= sign * error <= outer


def target_period(ratio, sign, shift=0.0, margin=0.0):
    """Free-running period whose error plus shift is the window's outer edge less margin."""
    if not 8 <= ratio <= 15 or sign not in SIGNS:
        raise ValueError(f"no case for N {ratio}, sign {sign}")
    return 1.0 / (REFERENCE * ratio * (1 + (sign * (WINDOW_PCT[1] - margin) - shift) / 100))


def nearest(points, ratio, sign, shift=0.0, inner=WINDOW_PCT[0], outer=WINDOW_PCT[1]):
    """Code of {code: period} inside inner to outer nearest to the asked error, or None.

    shift is added to each free-running error: the raced DCO's error less the free run's.
    """
    raced = {code: error_pct(points[code], ratio) + shift for code in sorted(points)}
    inside = [code for code in raced if in_window(raced[code], sign, inner, outer)]
    if not inside:
        return None
    return max(inside, key=lambda code: sign * raced[code])


def target_step(points, ratio, target):
    """Error step in percent between the adjacent codes of {code: period} on either side of
    target, 0 for a code at target, or None when no such pair was run."""
    below = [code for code in points if points[code] <= target]
    above = [code for code in points if points[code] >= target]
    if not below or not above or min(above) - max(below) > 1:
        return None
    return abs(error_pct(points[max(below)], ratio) - error_pct(points[min(above)], ratio))


def rising(points, what):
    """Refuse a line of codes whose periods do not rise with the code."""
    codes = sorted(points)
    for a, b in zip(codes, codes[1:]):
        if points[b] <= points[a]:
            raise SimulationError(f"{what}: period at code {b} ({points[b] * 1e12:.3f} ps) not above "
                                  f"code {a} ({points[a] * 1e12:.3f} ps)")


def bracket(line, predict, target, ask, what, pairs, low=0, high=CODES - 1):
    """Adjacent codes in low..high whose periods straddle target, as a generator of runs.

    line() gives {code: period} of the codes run so far and predict(points) the real code
    expected at the target; a list of ask(code) is yielded for the codes to run next. These
    are the two codes on either side of the predicted one, or the nearest code alone when
    pairs(points) is false, inside the closest pair of codes on either side of the target once
    there is one; three steps in a row that keep more than half of that pair halve it, and
    after three steps that find every code on one side each further one reaches twice as far.
    Returns False when the target lies beyond low or high.
    """
    runs, slow, width, open_steps = 0, 0, None, 0
    while True:
        points = {code: period for code, period in line().items() if low <= code <= high}
        rising(points, what)
        below = [code for code in points if points[code] < target]
        above = [code for code in points if points[code] > target]
        if len(below) + len(above) < len(points):
            return True
        a, b = max(below, default=None), min(above, default=None)
        if a is not None and b is not None and b - a <= 1:
            return True
        if a == high or b == low:
            return False
        if runs >= SEARCH_RUNS:
            raise SimulationError(f"{what}: codes {a} and {b} still apart after {runs} runs")
        first, last = (low if a is None else a + 1), (high if b is None else b - 1)
        guess = predict(points)
        if a is not None and b is not None:
            slow = slow + 1 if width is not None and b - a > width / 2 else 0
            width = b - a
        elif points:
            # on one side only for the fourth time: each further step reaches twice as far
            open_steps += 1
            if open_steps > 3:
                reach = 2 ** (open_steps - 3)
                guess = max(guess, a + reach) if a is not None else min(guess, b - reach)
        if slow >= 3:
            codes = [(a + b) // 2]
        else:
            near = [int(np.floor(guess)), int(np.floor(guess)) + 1] if pairs(points) else []
            codes = [code for code in near if first <= code <= last] or [min(max(int(round(guess)), first), last)]
        runs += len(codes)
        yield [ask(code) for code in codes]


def expected_fine(points, target, start, step):
    """Fine code expected at target: between the codes run on either side of it, or on from the
    nearest code run by step a code (the fine bank's local steps are too uneven to go on from).

    points holds {fine: period} of one band and start the period expected at fine 64 when none
    is run.
    """
    if not points:
        return FINE_MID + (target - start) / step
    codes = sorted(points)
    periods = [points[code] for code in codes]
    if periods[0] <= target <= periods[-1]:
        return float(np.interp(target, periods, codes))
    near = codes[0] if target < periods[0] else codes[-1]
    return near + (target - points[near]) / step


def fine_step(table, bands):
    """Period step of one fine code expected at each band: FINE_STEP scaled as the band's period,
    and by the median of its measured share over the widest span run in each band (1 when none)."""
    lines = {}
    for (band, fine), period in table.items():
        lines.setdefault(band, {})[fine] = period
    shares = [(line[max(line)] - line[min(line)]) / (max(line) - min(line))
              / (FINE_STEP * expected_ratio(bands, band)) for band, line in lines.items() if len(line) > 1]
    share = float(np.median(shares)) if shares else 1.0
    return lambda band: FINE_STEP * expected_ratio(bands, band) * share


def search(table, ratio, sign, shift=0.0, margin=0.0):
    """Band, fine, period and the window's inner edge of the code nearest to the asked error
    inside the window, as a generator of runs.

    table holds {(band, fine): free-running period} of every code run, by every case; the
    codes to run next are yielded as a list of ("free", band, fine). The band nearest the
    target at fine 64 is searched first, then its neighbours, for a code within 0.90 to 1.00%,
    each edge margin inside. When none holds one, the window's inner edge moves in to the outer
    edge less the finest step of the three at the target and twice the margin, and the code
    nearest to the asked error within it is taken; a step wider than WIDEST_PCT fails.
    """
    target = target_period(ratio, sign, shift, margin)

    def bands():
        return {band: period for (band, fine), period in table.items() if fine == FINE_MID}

    def fines(band):
        return lambda: {fine: period for (b, fine), period in table.items() if b == band}

    # the start table scaled by the bands run: two bands next to the expected one when it lies
    # within three bands of one run, else one band alone
    def pairs(points):
        return bool(points) and min(abs(band - expected_band(points, target)) for band in points) <= 3

    if not (yield from bracket(bands, lambda points: expected_band(points, target), target,
                               lambda band: ("free", band, FINE_MID), f"N {ratio}, bands at fine {FINE_MID}",
                               pairs=pairs)):
        raise SimulationError(f"N {ratio}: {target * 1e12:.2f} ps outside the bands at fine {FINE_MID}")
    known = bands()
    first = min(known, key=lambda band: (abs(known[band] - target), band))
    inner, outer = WINDOW_PCT[0] + margin, WINDOW_PCT[1] - margin
    tried, steps = {}, {}
    for band in (first, first + 1, first - 1):
        if not 0 <= band < CODES:
            continue
        start = np.interp(band, RIG_START_BANDS, RIG_START_PERIODS) * expected_ratio(bands(), band)

        def predict(points, start=start, band=band):
            return expected_fine(points, target, start, fine_step(table, bands())(band))

        # the fine bank's steps are uneven, so one code at a time
        found = yield from bracket(fines(band), predict, target, lambda fine, band=band: ("free", band, fine),
                                   f"N {ratio}, band {band}", pairs=lambda points: False)
        tried[band] = fines(band)()
        if not found:
            continue
        steps[band] = target_step(tried[band], ratio, target)
        fine = nearest(tried[band], ratio, sign, shift, inner, outer)
        if fine is not None:
            return band, fine, tried[band][fine], WINDOW_PCT[0]
    # no code in the window: it reaches in by the finest step at the target, so that the code
    # next to the target on the inner side of that band lies in it
    step = min((steps[band] for band in steps if steps[band] is not None), default=None)
    if step is not None and step + 2 * margin <= WIDEST_PCT:
        edge = WINDOW_PCT[1] - max(WINDOW_PCT[1] - WINDOW_PCT[0], step + 2 * margin)
        picks = [(band, fine) for band in steps
                 for fine in [nearest(tried[band], ratio, sign, shift, edge + margin, outer)] if fine is not None]
        if picks:
            band, fine = max(picks, key=lambda code: sign * error_pct(tried[code[0]][code[1]], ratio))
            return band, fine, tried[band][fine], edge
    near = sorted(((band, fine, error_pct(period, ratio) + shift) for band, points in tried.items()
                   for fine, period in points.items()), key=lambda code: abs(code[2] - sign * WINDOW_PCT[1]))
    shown = ", ".join(f"band {band} fine {fine} {error:+.3f}%" for band, fine, error in near[:3])
    wide = ("no adjacent codes on either side of it" if step is None
            else f"fine step there {step:.3f}%, wider than the {WIDEST_PCT:.2f}% a window may reach in")
    raise SimulationError(f"N {ratio}: no code within {sign * WINDOW_PCT[0]:+.2f} to "
                          f"{sign * WINDOW_PCT[1]:+.2f}% (free run {shift:+.3f}% off the race); {wide}; "
                          f"nearest {shown}")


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
        """DCO period with hold low, from a short free-running transient.

        A span with fewer than two rising edges, at a slow band far from the targets, is run
        again twice as long; its CPU counts under the code's label.
        """
        header, netlist, _, vdd = self.env
        probes = ["v(ph0)"]
        for span, name in ((FREE_SPAN, label), (2 * FREE_SPAN, f"{label}_long")):
            text = rig_deck(band, fine, 8, FREE_SETTLE + span, False, vdd, header, netlist, probes, freqdet=False,
                            klu=KLU)
            waves = self.run(name, text, probes)
            edges = crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
            if np.count_nonzero(edges >= FREE_SETTLE) >= 2:
                break
        if name != label:
            with self.lock:
                self.cpu[label] += self.cpu.pop(name)
        period, drift = span_period(waves["time"], waves["v(ph0)"], vdd / 2, FREE_SETTLE, name)
        with self.print_lock:
            print(f"run {label}: period {period * 1e12:.3f} ps, last period "
                  + ("not apart from first" if drift is None else f"{drift:+.3f}% from first"), flush=True)
        return period


def span_period(t, v, level, settle, label):
    """Mean period of the rising crossings after settle, and the last period against the first in
    percent (None for one period); one period is enough for a band far from the targets."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < 2:
        raise SimulationError(f"{label}: {edges.size} rising edges after {settle * 1e9:.1f} ns, need 2")
    steps = np.diff(edges)
    return float((edges[-1] - edges[0]) / steps.size), (None if steps.size < 2 else (steps[-1] / steps[0] - 1) * 100)


def race_figures(waves, ratio, vdd, label):
    """fast, valid, start offset, steady DCO period, and feedback less reference edge at the flop."""
    timing = race_timing(waves, ratio, vdd, label)
    t = waves["time"]
    end = t[-1]
    fast = float(np.interp(end, t, waves["v(fast)"])) > vdd / 2
    valid = float(np.interp(end, t, waves["v(valid)"])) > vdd / 2
    return fast, valid, timing["offset"], timing["period"], timing["race_fb"] - timing["race_ref"]


def race(runner, band, fine, ratio, label):
    """One restart and race at these codes: the race's figures and the release's."""
    header, netlist, _, vdd = runner.env
    probes = [f"v({p})" for p in PHASES + ["hold", "ref", "fast", "valid", "xfd.race_ref", "xfd.race_fb"]]
    stop = RIG_FIRST_EDGE + 3 * RIG_PERIOD + 0.6e-9
    waves = runner.run(label, rig_deck(band, fine, ratio, stop, True, vdd, header, netlist, probes, klu=KLU), probes)
    return race_figures(waves, ratio, vdd, label), release_check(waves, ratio, vdd, label)


def period_bound(bands, band, share):
    """share over the start table at band scaled by the nearest of {band: period} run at fine 64."""
    if not bands:
        raise SimulationError(f"band {band}: no band run at fine {FINE_MID} to scale the start table")
    near = min(bands, key=lambda b: (abs(b - band), b))
    scale = bands[near] / np.interp(near, RIG_START_BANDS, RIG_START_PERIODS)
    return share * scale * float(np.interp(band, RIG_START_BANDS, RIG_START_PERIODS))


def end_releases(table):
    """Requests of the end releases, longest first, from {(band, fine): period} run so far."""
    bands = {band: period for (band, fine), period in table.items() if fine == FINE_MID}
    bound = {band: period_bound(bands, band, END_BOUND[band]) for band, _ in END_RELEASES}
    order = sorted(END_RELEASES, key=lambda case: -(case[1] + 3.5) * bound[case[0]])
    return [(f"release_b{band}_n{ratio}", ("release", band, ratio, bound[band])) for band, ratio in order]


def end_release(runner, band, ratio, bound, label):
    """One restart at fine 64, run N + 3.5 bound periods after edge k+2 and read up to N + 3.5 of its own."""
    header, netlist, _, vdd = runner.env
    stop = RIG_FIRST_EDGE + 2 * RIG_PERIOD + (ratio + 3.5) * bound
    waves = runner.run(label, rig_deck(band, FINE_MID, ratio, stop, True, vdd, header, netlist, RELEASE_PROBES,
                                       klu=KLU), RELEASE_PROBES)
    return release_check(release_window(waves, ratio, vdd, label), ratio, vdd, label)


def judge(ratio, sign, fast, valid, steady_pct, inner=WINDOW_PCT[0]):
    """Right sign, or a failure when the raced DCO left the window from inner to 1.00%."""
    if not in_window(steady_pct, sign, inner):
        raise SimulationError(f"N {ratio}: the raced DCO ran at {steady_pct:+.3f}%, outside "
                              f"{sign * inner:+.2f} to {sign * WINDOW_PCT[1]:+.2f}%")
    return valid and fast == (sign > 0)


def case(table, ratio, sign, races):
    """Code search and races of one case, at most two, each added to races; a generator of runs.

    Free runs are yielded as lists of ("free", band, fine) and a race as [("race", band, fine,
    N, attempt)], which is answered with fast, valid, start offset, the raced DCO period and
    the feedback edge less the reference edge at the arbiter.
    The first race is at the code nearest by the free runs. The raced DCO runs slower or
    faster than its free run, so when it left the window the search is redone with that
    shift, MARGIN_PCT inside the window's edges, and the new code raced; the last race must
    lie in its window.
    """
    shift, margin = 0.0, 0.0
    for attempt in (1, 2):
        band, fine, period, inner = yield from search(table, ratio, sign, shift, margin)
        fast, valid, offset, steady, gap = yield [("race", band, fine, ratio, attempt)]
        free, raced = error_pct(period, ratio), error_pct(steady, ratio)
        races.append({"band": band, "fine": fine, "free": free, "raced": raced, "inner": inner, "fast": fast,
                      "valid": valid, "offset": offset, "gap": gap, "right": valid and fast == (sign > 0)})
        if in_window(raced, sign, inner):
            break
        shift, margin = raced - free, MARGIN_PCT
    judge(ratio, sign, races[-1]["fast"], races[-1]["valid"], races[-1]["raced"], inner)


def label_of(name, request):
    """Run folder of a request: free runs are shared by the cases, races are each case's own."""
    if request[0] == "free":
        return f"free_b{request[1]}_f{request[2]}"
    return f"race_{name}" + ("" if request[4] == 1 else f"_{request[4]}")


def drive(cases, table, run_all, beside=None):
    """Every case's runs in rounds: each round holds the runs that the cases ask for next.

    cases holds {name: generator of case}. run_all([(label, request)]) runs them side by side
    and returns, in order, the period of each free run, the figures of each race, or the
    error that stopped a run. A code asked for by two cases is run once, a race asked for
    while another case still runs free runs waits one round, and a round starts when its
    last run ended, so which codes are run does not depend on the runs' timing. beside(table)
    is called once after the first round, to start runs that take no part in the rounds.
    Returns {name: labels asked for}, {name: failure} and the labels of each round.
    """
    asked = {name: [] for name in cases}
    failures, rounds, waiting = {}, [], {}

    def step(name, answer):
        try:
            waiting[name] = (cases[name].throw(answer) if isinstance(answer, Exception)
                             else cases[name].send(answer))
            asked[name] += [label_of(name, request) for request in waiting[name]]
        except StopIteration:
            waiting.pop(name, None)
        except (SimulationError, ValueError) as failure:
            waiting.pop(name, None)
            failures[name] = str(failure)

    for name in cases:
        step(name, None)
    held = set()
    while waiting:
        # a race asked for while other cases still search waits one round, so that races share rounds
        searching = any(requests[0][0] == "free" for requests in waiting.values())
        hold = {name for name, requests in waiting.items()
                if requests[0][0] == "race" and searching and name not in held}
        held |= hold
        jobs = {}
        for name, requests in waiting.items():
            if name in hold:
                continue
            for request in requests:
                jobs.setdefault(label_of(name, request), request)
        # races are the longest runs
        order = sorted(jobs, key=lambda label: (jobs[label][0] != "race", label))
        answers = dict(zip(order, run_all([(label, jobs[label]) for label in order])))
        rounds.append(order)
        for label in order:
            if jobs[label][0] == "free" and not isinstance(answers[label], Exception):
                table[jobs[label][1:]] = answers[label]
        for name, requests in list(waiting.items()):
            if name in hold:
                continue
            mine = [answers[label_of(name, request)] for request in requests]
            errors = [answer for answer in mine if isinstance(answer, Exception)]
            step(name, errors[0] if errors else (mine[0] if requests[0][0] == "race" else None))
        if beside is not None:
            beside(table)
            beside = None
    return asked, failures, rounds


def result_of(races, failure):
    """pass, or fail with the reason, of one case from its races and its failure (None)."""
    if failure is not None:
        return f"fail: {failure}"
    if not races:
        return "fail: no race"
    wrong = [str(k) for k, one in enumerate(races, 1) if not one["right"]]
    return f"fail: wrong sign in race {', '.join(wrong)}" if wrong else "pass"


def ratio_table(ratio_of, races, failed, releases):
    """Lines of the table of every case: its last race, or its failure."""
    lines = ["| N | DCO | races | band, fine | window | free run | raced | fast | sign | start offset (ps) "
             "| release | result |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (ratio, sign) in ratio_of.items():
        head = f"| {ratio} | {'fast' if sign > 0 else 'slow'} | {len(races[name])} "
        if races[name]:
            one = races[name][-1]
            start = releases.get(label_of(name, ("race", one["band"], one["fine"], ratio, len(races[name]))))
            start = ("" if not isinstance(start, dict) else
                     f"{'ok' if start['good'] else 'start error'}, tap {start['tap'] * 1e12:+.2f} ps")
            head += (f"| {one['band']}, {one['fine']} | {sign * one['inner']:+.2f} to {sign * WINDOW_PCT[1]:+.2f}% "
                     f"| {one['free']:+.3f}% | {one['raced']:+.3f}% | {int(one['fast'])} "
                     f"| {'right' if one['right'] else 'WRONG'} | {one['offset'] * 1e12:+.2f} | {start} ")
        else:
            head += "| | | | | | | | "
        lines.append(head + f"| {result_of(races[name], failed.get(name))} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="standalone at this corner; signoff's environment without it")
    parser.add_argument("--folder", default="detector", help="standalone run folder under build/work")
    # an argument, not the environment, so that signoff always runs the sign-off's ratios
    parser.add_argument("--ratios", default="8,15", help="divide ratios, such as 8,9,10")
    args = parser.parse_args(argv)
    ratios = ratios_of(args.ratios)
    jobs = jobs_of(os.environ, ratios)
    runner = Runner(Corner(args.corner, bench=args.folder) if args.corner else Corner())
    ratio_of = {f"n{ratio}_{'fast' if sign > 0 else 'slow'}": (ratio, sign) for ratio in ratios for sign in SIGNS}
    print(f"ratios {', '.join(map(str, ratios))}; {jobs} runs at once", flush=True)

    # release figures by label: every race's and the end releases'
    releases = {}

    def run(job):
        label, request = job
        try:
            if request[0] == "free":
                return runner.free_period(request[1], request[2], label)
            if request[0] == "release":
                releases[label] = end_release(runner, request[1], request[2], request[3], label)
                return releases[label]
            figures, releases[label] = race(runner, request[1], request[2], request[3], label)
            return figures
        except (SimulationError, ValueError) as failure:
            if request[0] == "release":
                releases[label] = failure
            return failure

    table, races = {}, {name: [] for name in ratio_of}
    cases = {name: case(table, ratio, sign, races[name]) for name, (ratio, sign) in ratio_of.items()}
    ends, started = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        def beside(table):
            # longest first, ahead of the next round's runs
            ends.extend(end_releases(table))
            started.extend(pool.submit(run, job) for job in ends)

        asked, failed, rounds = drive(cases, table, lambda jobs: list(pool.map(run, jobs)), beside)
        for future in started:
            future.result()

    failures, wrong, offsets, starts = [], 0, [], []
    for name, (ratio, sign) in ratio_of.items():
        head = f"N {ratio}, DCO {'fast' if sign > 0 else 'slow'}"
        for attempt, one in enumerate(races[name], 1):
            print(f"{head}: band {one['band']}, fine {one['fine']}, free run {one['free']:+.3f}%, "
                  f"raced at {one['raced']:+.3f}%: fast {int(one['fast'])}, valid {int(one['valid'])}, "
                  f"{'right' if one['right'] else 'WRONG'}, start offset {one['offset'] * 1e12:+.2f} ps, "
                  f"fb after ref at the arbiter {one['gap'] * 1e12:+.2f} ps")
            offsets.append(one["offset"])
            label = label_of(name, ("race", one["band"], one["fine"], ratio, attempt))
            starts.append(releases[label])
            print(f"{label} release, band {one['band']} fine {one['fine']} N {ratio}: {release_line(releases[label])}")
        # a case with any wrong race is a wrong case
        wrong += 0 if all(one["right"] for one in races[name]) else 1
        if name in failed:
            print(f"{head}: FAILED, {failed[name]}")
            failures.append(failed[name])
        # a free run asked for by two cases counts in both
        print(f"{head}: {len(asked[name])} runs, {sum(runner.cpu.get(label, 0) for label in asked[name]):.0f} s CPU")
    for band, ratio in END_RELEASES:
        label = f"release_b{band}_n{ratio}"
        if label not in releases or isinstance(releases[label], Exception):
            failures.append(f"{label}: {releases.get(label, 'not run')}")
            print(f"band {band} N {ratio}: FAILED, {failures[-1]}")
            continue
        starts.append(releases[label])
        print(f"band {band} N {ratio}: {release_line(releases[label])}")
    for k, labels in enumerate(rounds, 1):
        print(f"round {k}: {', '.join(labels)}; longest {max(runner.cpu.get(label, 0) for label in labels):.0f} s CPU")
    end_labels = [label for label, _ in ends if label in runner.cpu]
    if end_labels:
        print(f"beside rounds 2 on: {', '.join(end_labels)}; "
              f"longest {max(runner.cpu[label] for label in end_labels):.0f} s CPU")

    print("cases, last race each:")
    for line in ratio_table(ratio_of, races, failed, releases):
        print(line)
    # each round starts when its last run ended; the end releases when the first round ended
    stages = [[label for label in labels if label in runner.cpu] for labels in rounds]
    snipe_bench.print_cpu(runner.total(),
                          max(runner.chain(stages), runner.chain(stages[:1] + [end_labels])))
    if failures:
        raise SimulationError("; ".join(failures))
    print(f"wrong_signs = {wrong}")
    print(f"start_offset_ps = {worst_ps(offsets):.3f}")
    # a release whose first period is out of order or off T/8 by more than the tolerance
    print(f"start_errors = {sum(0 if one['good'] else 1 for one in starts)}")
    print(f"tap_error_ps = {worst_ps([one['tap'] for one in starts]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
