#!/usr/bin/env python3
"""Release bench: dco, divider, retime and freqdet restarted by freqdet's own hold."""

import concurrent.futures
import os
import sys
import threading

import numpy as np

from snipe_bench import (PHASES, RIG_ERRORS, RIG_FIRST_EDGE, RIG_PERIOD, Corner, Runner,
                         SimulationError, crossings, expected_band, frequency, rig_deck, start_offset,
                         worst_ps)

# a start passes when every spacing of the first period is within this share of T/8
SPACING_TOLERANCE = 0.25
# runs asked for at once, the most a round holds; RELEASE_JOBS lowers it
JOBS = int(os.environ.get("RELEASE_JOBS", 4))
PRINT_LOCK = threading.Lock()


def corner():
    """Header, netlist, run folder and supply that signoff gives a command bench, and its runner."""
    env = Corner()
    return env.header, env.netlist, env.dir, env.vdd, Runner(env)


def simulate(name, text, runner, probes):
    """Run one deck in its own folder and return its waveforms; any failure raises."""
    try:
        return runner.run_folder(name, text, probes, RIG_ERRORS)
    finally:
        if name in runner.cpu:
            with PRINT_LOCK:
                print(f"run {name}: {runner.cpu[name]:.0f} s CPU", flush=True)


def free_period(band, fine, ratio, env, label):
    """DCO period with hold low, from a short free-running transient."""
    header, netlist, _, vdd, runner = env
    # the open bank plates settle over about ten periods from the initial state
    settle = 2.0e-9 if band <= 64 else 3.5e-9
    stop = settle + (2.0e-9 if band <= 64 else 3.0e-9)
    probes = ["v(ph0)"]
    text = rig_deck(band, fine, ratio, stop, False, vdd, header, netlist, probes, freqdet=False)
    waves = simulate(label, text, runner, probes)
    return 1.0 / frequency(waves["time"], waves["v(ph0)"], vdd / 2, t_start=settle)


def bands_for(targets, periods, run):
    """Band nearest each target period at fine 64, from the two bands either side of it.

    periods holds {band: period} of the bands run, bands 0 and 127 among them; run(bands) runs
    the free runs of a round side by side and returns {band: period}. Each round runs the band
    that the start table, scaled by the bands either side, expects at every target not yet
    closed. Returns {target: band}.
    """
    found = {}
    for _ in range(128):
        asked = set()
        for target in targets:
            below = [b for b in periods if periods[b] <= target]
            above = [b for b in periods if periods[b] >= target]
            if not below or not above:
                raise SimulationError(f"target period {target:.4e} s outside the bands run")
            low, high = max(below), min(above)
            if high - low <= 1:
                found[target] = min((low, high), key=lambda b: (abs(periods[b] - target), b))
                continue
            near = {b: periods[b] for b in (low, high)}
            asked.add(min(max(int(round(expected_band(near, target))), low + 1), high - 1))
        if not asked:
            return found
        periods.update(run(sorted(asked)))
    raise SimulationError("band search did not close")


def release_run(band, ratio, period, env, label):
    """One restart: returns waveforms and the release time (hold at half supply, falling)."""
    header, netlist, _, vdd, runner = env
    probes = [f"v({p})" for p in PHASES + ["hold", "fb_div", "ref", "restart"]]
    stop = RIG_FIRST_EDGE + 2 * RIG_PERIOD + (ratio + 3.5) * period
    waves = simulate(label, rig_deck(band, 64, ratio, stop, True, vdd, header, netlist, probes), runner, probes)
    falls = crossings(waves["time"], waves["v(hold)"], vdd / 2, "fall")
    falls = falls[falls > RIG_FIRST_EDGE + 1.5 * RIG_PERIOD]
    if falls.size != 1:
        raise SimulationError(f"{label}: {falls.size} falling hold edges after edge k+1, expected 1")
    return waves, float(falls[0])


def start_check(waves, t_release, vdd):
    """Steady period, worst spacing error of the first period after release, and order."""
    t = waves["time"]
    rises = {p: crossings(t, waves[f"v({p})"], vdd / 2, "rise") for p in PHASES}
    after = {p: rises[p][rises[p] > t_release] for p in PHASES}
    ph0 = after["ph0"]
    if ph0.size < 6:
        raise SimulationError(f"{ph0.size} ph0 edges after release, the ring did not start")
    period = float(np.mean(np.diff(ph0[-4:])))

    # ph0's release rise launches the wavefront; ph1..ph7 and ph0 again are its first period
    first = [float(after[p][after[p] > ph0[0]][0]) for p in PHASES[1:]] + [float(ph0[1])]
    steps = np.diff(first)
    in_order = bool(np.all(steps > 0))
    error = float(np.max(np.abs(steps - period / 8)))
    return period, error, in_order, ph0


def main():
    env = corner()
    vdd, runner = env[3], env[4]
    if JOBS < 1:
        raise ValueError(f"RELEASE_JOBS {JOBS} is not a count of runs")
    targets = {8: 1 / 2.5e9, 15: 1 / 4.6875e9}
    rounds = []

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        def run_free(bands):
            labels = [f"search_b{b}_f64" for b in bands]
            rounds.append(labels)
            return dict(zip(bands, pool.map(lambda b, label: free_period(b, 64, 8, env, label), bands, labels)))

        # the end bands set the stops of their releases; the start table's bands for N = 8 and 15 beside them
        periods = run_free(sorted({0, 127} | {int(round(expected_band({}, t))) for t in targets.values()}))
        band_of = bands_for(list(targets.values()), periods, run_free)
        band8, band15 = band_of[targets[8]], band_of[targets[15]]
        print(f"bands at fine 64: N = 8 band {band8}, N = 15 band {band15}; periods "
              + ", ".join(f"band {b} {p * 1e12:.2f} ps" for b, p in sorted(periods.items())))

        cases = [(0, 15), (127, 8), (band8, 8), (band15, 15)]
        # longest release first
        order = sorted(cases, key=lambda case: -(case[1] + 3.5) * periods[case[0]])
        labels = [f"release_b{band}_n{ratio}" for band, ratio in order]
        rounds.append(labels)
        done = dict(zip(order, pool.map(lambda case, label: release_run(case[0], case[1], periods[case[0]], env, label),
                                        order, labels)))
        runs = [done[case] for case in cases]

    start_errors = 0
    tap_errors = []
    for (band, ratio), (waves, t_release) in zip(cases, runs):
        period, error, in_order, ph0 = start_check(waves, t_release, vdd)

        # ph0's own release rise is edge 0, so the N-th tap edge is the (N+1)-th rise after release
        tap = start_offset(ph0[1:], t_release, period, ratio)
        ring_start = float(ph0[0] - t_release)
        good = in_order and error <= SPACING_TOLERANCE * period / 8
        start_errors += 0 if good else 1
        tap_errors.append(tap)
        print(f"band {band} N {ratio}: T {period * 1e12:.2f} ps, first-period spacing error "
              f"{error * 1e12:.2f} ps, order {'ok' if in_order else 'wrong'}, ring start "
              f"{ring_start * 1e12:.2f} ps, tap edge {tap * 1e12:+.2f} ps")

    for k, labels in enumerate(rounds, 1):
        print(f"round {k}: {', '.join(labels)}; longest {max(runner.cpu[label] for label in labels):.0f} s CPU")
    print(f"cpu_s = {runner.total():.0f}")
    # each round starts when its last run ended
    print(f"cpu_chain_s = {runner.chain(rounds):.0f}")
    print(f"start_errors = {start_errors}")
    print(f"tap_error_ps = {worst_ps(tap_errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"release bench failed: {error}", file=sys.stderr)
        sys.exit(1)
