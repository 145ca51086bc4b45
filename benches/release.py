#!/usr/bin/env python3
"""Release bench: dco, divider, retime and freqdet restarted by freqdet's own hold."""

import sys

import numpy as np

from snipe_bench import (PHASES, RIG_ERRORS, RIG_FIRST_EDGE, RIG_PERIOD, Corner, Runner,
                         SimulationError, crossings, frequency, rig_deck, start_offset, worst_ps)

# a start passes when every spacing of the first period is within this share of T/8
SPACING_TOLERANCE = 0.25


def corner():
    """Header, netlist, run folder and supply that signoff gives a command bench, and its runner."""
    env = Corner()
    return env.header, env.netlist, env.dir, env.vdd, Runner(env)


def simulate(name, text, runner, probes):
    """Run one deck in its own folder and return its waveforms; any failure raises."""
    return runner.run_folder(name, text, probes, RIG_ERRORS)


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


def band_for(target_period, periods, env, fine=64, ratio=8):
    """Band whose period at this fine code is closest to the target, from interpolation and a check."""
    known = dict(periods)
    for _ in range(3):
        bands = sorted(known)
        below = [b for b in bands if known[b] <= target_period]
        above = [b for b in bands if known[b] >= target_period]
        if not below or not above:
            raise SimulationError(f"target period {target_period:.4e} s outside the bands run")
        low, high = max(below), min(above)
        if high - low <= 1:
            break
        guess = low + (target_period - known[low]) / (known[high] - known[low]) * (high - low)
        guess = min(max(int(round(guess)), low + 1), high - 1)
        known[guess] = free_period(guess, fine, ratio, env, f"search_b{guess}_f{fine}")
    return min(known, key=lambda b: abs(known[b] - target_period)), known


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
    vdd = env[3]
    periods = {b: free_period(b, 64, 8, env, f"search_b{b}_f64") for b in (0, 127)}
    band8, periods = band_for(1 / 2.5e9, periods, env)
    band15, periods = band_for(1 / 4.6875e9, periods, env)
    print(f"bands at fine 64: N = 8 band {band8}, N = 15 band {band15}; periods "
          + ", ".join(f"band {b} {p * 1e12:.2f} ps" for b, p in sorted(periods.items())))

    cases = [(0, 15), (127, 8), (band8, 8), (band15, 15)]
    start_errors = 0
    tap_errors = []
    for band, ratio in cases:
        waves, t_release = release_run(band, ratio, periods[band], env, f"release_b{band}_n{ratio}")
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

    print(f"start_errors = {start_errors}")
    print(f"tap_error_ps = {worst_ps(tap_errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"release bench failed: {error}", file=sys.stderr)
        sys.exit(1)
