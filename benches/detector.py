#!/usr/bin/env python3
"""Detector bench: the race on transistors with the DCO set 1% fast and 1% slow of N = 8 and 15."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from release import (FIRST_EDGE, REF_PERIOD, SimulationError, band_for, corner, crossings,  # noqa: E402
                     deck, free_period, simulate, worst_ps)

REFERENCE = 312.5e6
ERROR_PCT = 1.00
TOLERANCE_PCT = 0.05


def fine_for(target_period, band, env, cache):
    """Fine code at this band whose period is within tolerance of the target, or None."""
    def period(fine):
        if (band, fine) not in cache:
            cache[(band, fine)] = free_period(band, fine, 8, env, f"search_b{band}_f{fine}")
        return cache[(band, fine)]

    low, high = period(0), period(127)
    if not low <= target_period <= high:
        return None
    points = {0: low, 127: high}
    for _ in range(4):
        fines = sorted(points)
        below = max(f for f in fines if points[f] <= target_period)
        above = min(f for f in fines if points[f] >= target_period)
        best = min(points, key=lambda f: abs(points[f] - target_period))
        if abs(points[best] / target_period - 1) * 100 <= TOLERANCE_PCT or above - below <= 1:
            break
        guess = below + (target_period - points[below]) / (points[above] - points[below]) * (above - below)
        guess = min(max(int(round(guess)), below + 1), above - 1)
        points[guess] = period(guess)
    best = min(points, key=lambda f: abs(points[f] - target_period))
    return best, points[best]


def codes_for(frequency, env, periods, cache):
    """Band and fine for a target frequency, stepping the band once if the fine bank cannot reach it."""
    target = 1.0 / frequency
    band, periods = band_for(target, periods, env)
    for step in (0, 1, -1):
        if not 0 <= band + step < 128:
            continue
        found = fine_for(target, band + step, env, cache)
        if found:
            fine, period = found
            return band + step, fine, period, periods
    raise SimulationError(f"no code reaches {frequency / 1e9:.5f} GHz near band {band}")


def race_offset(release_edge, compare_edge, race_ref, race_fb, period, ratio):
    """Feedback side less reference side, each less its ideal time after the release edge."""
    if period <= 0 or compare_edge <= release_edge:
        raise ValueError(f"period {period} or edges {release_edge}, {compare_edge} do not fit a race")
    return float((race_fb - release_edge - ratio * period) - (race_ref - compare_edge))


def race(band, fine, ratio, env, label):
    """One restart and race; returns fast, valid, the start offset and the steady DCO period."""
    header, netlist, folder, vdd = env
    probes = [f"v({p})" for p in ("ph0", "hold", "ref", "fast", "valid", "xfd.race_ref", "xfd.race_fb")]
    race_edge = FIRST_EDGE + 3 * REF_PERIOD
    stop = race_edge + 0.6e-9
    waves = simulate(label, deck(band, fine, ratio, stop, True, vdd, header, netlist, probes), folder, probes)
    t = waves["time"]

    ref = crossings(t, waves["v(ref)"], vdd / 2, "rise")
    release_edge = ref[np.argmin(abs(ref - (FIRST_EDGE + 2 * REF_PERIOD)))]
    compare_edge = ref[np.argmin(abs(ref - race_edge))]
    if abs(compare_edge - race_edge) > 0.2e-9 or abs(release_edge - compare_edge + REF_PERIOD) > 0.2e-9:
        raise SimulationError(f"{label}: reference edges k+2 and k+3 not found")

    ph0 = crossings(t, waves["v(ph0)"], vdd / 2, "rise")
    ph0 = ph0[ph0 > release_edge]
    if ph0.size < ratio + 1:
        raise SimulationError(f"{label}: {ph0.size} ph0 edges after release, need {ratio + 1}")
    period = float(np.mean(np.diff(ph0[-ratio // 2:])))

    race_ref = crossings(t, waves["v(xfd.race_ref)"], vdd / 2, "rise")
    race_fb = crossings(t, waves["v(xfd.race_fb)"], vdd / 2, "rise")
    race_ref = race_ref[race_ref > release_edge + 0.5 * REF_PERIOD]
    race_fb = race_fb[race_fb > release_edge + 0.5 * REF_PERIOD]
    if race_ref.size != 1 or race_fb.size != 1:
        raise SimulationError(f"{label}: {race_ref.size} reference and {race_fb.size} feedback race edges")

    # each side less its ideal time: one reference period, and N DCO periods, after edge k+2
    offset = race_offset(release_edge, compare_edge, race_ref[0], race_fb[0], period, ratio)

    end = t[-1]
    fast = float(np.interp(end, t, waves["v(fast)"])) > vdd / 2
    valid = float(np.interp(end, t, waves["v(valid)"])) > vdd / 2
    return fast, valid, float(offset), period


def main():
    env = corner()
    periods = {b: free_period(b, 64, 8, env, f"search_b{b}_f64") for b in (0, 127)}
    cache = {}
    wrong = 0
    offsets = []
    for ratio in (8, 15):
        for sign in (+1, -1):
            goal = REFERENCE * ratio * (1 + sign * ERROR_PCT / 100)
            band, fine, period, periods = codes_for(goal, env, periods, cache)
            error_pct = (1 / period / (REFERENCE * ratio) - 1) * 100
            if abs(error_pct - sign * ERROR_PCT) > TOLERANCE_PCT:
                raise SimulationError(f"N {ratio}: best code gives {error_pct:+.3f}%, not {sign * ERROR_PCT:+.2f}%")

            fast, valid, offset, steady = race(band, fine, ratio, env, f"race_n{ratio}_{'fast' if sign > 0 else 'slow'}")
            steady_pct = (1 / steady / (REFERENCE * ratio) - 1) * 100
            if abs(steady_pct - sign * ERROR_PCT) > TOLERANCE_PCT:
                raise SimulationError(f"N {ratio}: the raced DCO ran at {steady_pct:+.3f}%, not {sign * ERROR_PCT:+.2f}%")
            right = valid and fast == (sign > 0)
            wrong += 0 if right else 1
            offsets.append(offset)
            print(f"N {ratio}, DCO {error_pct:+.3f}% (band {band}, fine {fine}, steady "
                  f"{steady_pct:+.3f}%): fast {int(fast)}, valid {int(valid)}, "
                  f"{'right' if right else 'WRONG'}, start offset {offset * 1e12:+.2f} ps")

    print(f"wrong_signs = {wrong}")
    print(f"start_offset_ps = {worst_ps(offsets):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
