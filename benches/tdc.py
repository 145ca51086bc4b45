#!/usr/bin/env python3
"""pfd_tdc linearity: the sweep of benches/tdc.sp run in parts side by side, and its figures."""
import os
import sys

import numpy as np

import snipe_bench

TAPS = 16
SETTLE = 300e-12
DECK = snipe_bench.ROOT / "benches" / "tdc.sp"
FIRST_PS = -126
STEP_PS = 3
SWEEP_CYCLES = 85  # offsets -126 to +126 ps
# counted offsets of each part (first index, count); the cycles of a part follow one another as
# in the whole sweep. The sample flops' first clock from their start-up state moves the margins
# by about 0.14 ps and the second by about 0.013 ps, so one cycle runs before a part's own
PARTS = ((0, 29), (29, 28), (57, 28))
WARM_UP = 1
BITS = [f"v(tdc{i})" for i in range(TAPS)]
NAMES = ["v(ref)", "v(fb)"] + BITS + ["v(sign)"]


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    index = {name.lower(): k for k, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in index]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return data[:, 0], {name: data[:, index[name.lower()]] for name in names}


def rising(t, v, level):
    """Interpolated times where v crosses level going up."""
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def falling(t, v, level):
    return rising(t, -v, -level)


def sample(t, v, when):
    return np.interp(when, t, v)


def cycles(t, wave, vdd, skip=1):
    """One record per ref edge: offset (fb minus ref), sign and taps at the logic's sample time."""
    half = vdd / 2
    ref_up = rising(t, wave["v(ref)"], half)
    fb_up = rising(t, wave["v(fb)"], half)
    ref_down = falling(t, wave["v(ref)"], half)
    if len(ref_up) < skip + 2 or len(fb_up) < 2:
        raise ValueError("too few edges")
    period = np.median(np.diff(ref_up))
    records = []
    for edge in ref_up[skip:]:
        nearest = fb_up[np.argmin(abs(fb_up - edge))]
        if abs(nearest - edge) > period / 4:
            raise ValueError(f"no fb edge near the ref edge at {edge:.4e} s")
        later = max(edge, nearest)
        after = ref_down[ref_down > later]
        if not len(after) or after[0] - later > period / 2 + SETTLE:
            continue
        logic = after[0]
        if logic < later + SETTLE:
            raise ValueError("ref falls before the outputs must settle")
        settled = [sample(t, wave[name], later + SETTLE) for name in BITS + ["v(sign)"]]
        taken = [sample(t, wave[name], logic) for name in BITS + ["v(sign)"]]
        clean = all(min(value, vdd - value) < 0.1 * vdd for value in settled)
        settled_bits = [value > half for value in settled]
        taken_bits = [value > half for value in taken]
        records.append({
            "offset": nearest - edge,
            "bits": taken_bits[:TAPS],
            "sign": taken_bits[TAPS],
            "settled": clean and settled_bits == taken_bits,
        })
    if not records:
        raise ValueError("no complete cycle")
    return records


def thermometer(bits):
    """Tap count, and whether the word is a clean thermometer."""
    taps = sum(bits)
    return taps, list(bits) == [True] * taps + [False] * (len(bits) - taps)


def transitions(points):
    """Offsets (magnitude) where the tap count first reaches 1..16, from (magnitude, taps) pairs."""
    points = sorted(points)
    edges = []
    for code in range(1, TAPS + 1):
        low = [m for m, taps in points if taps < code]
        high = [m for m, taps in points if taps >= code]
        if not low or not high or max(low) > min(high):
            edges.append(None)
        else:
            edges.append((max(low) + min(high)) / 2)
    return edges


def figures(records, window=0.5e-12):
    sides = {True: [], False: []}
    bubbles = sign_errors = settle_errors = 0
    zero = min(records, key=lambda record: abs(record["offset"]))
    for record in records:
        taps, clean = thermometer(record["bits"])
        bubbles += not clean
        settle_errors += not record["settled"]
        expected = record["offset"] > 0
        if abs(record["offset"]) >= window and record["sign"] != expected:
            sign_errors += 1
        if abs(record["offset"]) >= window:
            sides[expected].append((abs(record["offset"]), taps))
    steps, ranges, dnl, missing, firsts = [], [], [], 0, []
    for points in sides.values():
        seen = {taps for _, taps in points}
        missing += sum(code not in seen for code in range(TAPS + 1))
        edges = transitions(points)
        if edges[0] is None or edges[-1] is None:
            raise ValueError("the sweep does not reach both ends of the line")
        step = (edges[-1] - edges[0]) / (TAPS - 1)
        widths = [b - a for a, b in zip(edges, edges[1:]) if a is not None and b is not None]
        steps.append(step)
        ranges.append(edges[-1])
        firsts.append(edges[0])
        dnl += [abs(width / step - 1) for width in widths]
    return {
        "step_ps": max(steps) * 1e12,
        "step_min_ps": min(steps) * 1e12,
        "range_ps": min(ranges) * 1e12,
        "dnl_max_lsb": max(dnl),
        "missing_codes": missing,
        "bubbles": bubbles,
        "sign_errors": sign_errors,
        "settle_errors": settle_errors,
        "zero_taps": thermometer(zero["bits"])[0],
        "offset_ps": (firsts[0] - firsts[1]) / 2 * 1e12,
        "cycles": len(records),
    }


def warm_up(start):
    """Cycles run before a part's first counted offset, at the offsets before it; none for the
    first part, which starts as the whole sweep does."""
    return min(WARM_UP, start)


def part_params(start, count):
    """The deck's .param values for a part."""
    warm = warm_up(start)
    return {"first": f"{FIRST_PS + (start - warm) * STEP_PS}p", "cycles": str(count + warm)}


def read_part(folder, start, vdd):
    """Records of a part's counted cycles, its warm-up cycles left out."""
    t, wave = read_table(os.path.join(folder, "tdc.txt"), NAMES)
    return cycles(t, wave, vdd, skip=1 + warm_up(start))


def join(parts, plan=PARTS):
    """The parts' records as one sweep, each part at its planned offsets in order."""
    starts = [start for start, _ in plan]
    ends = [start + count for start, count in plan]
    if starts[0] != 0 or starts[1:] != ends[:-1] or ends[-1] != SWEEP_CYCLES:
        raise ValueError(f"the parts {plan} do not cover the {SWEEP_CYCLES} offsets once in order")
    if len(parts) != len(plan):
        raise ValueError(f"{len(parts)} parts read, the sweep has {len(plan)}")
    records = []
    for number, ((start, count), part) in enumerate(zip(plan, parts)):
        if len(part) != count:
            raise ValueError(f"part {number}: {len(part)} cycles read, the part has {count}")
        for index, record in enumerate(part):
            planned = (FIRST_PS + (start + index) * STEP_PS) * 1e-12
            if abs(record["offset"] - planned) > STEP_PS * 1e-12 / 3:
                raise ValueError(f"part {number}: cycle {index} at {record['offset'] * 1e12:.2f} ps, "
                                 f"planned at {planned * 1e12:.0f} ps")
        records += part
    return records


def plot(records, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = [record["offset"] * 1e12 for record in records]
    reading = [thermometer(record["bits"])[0] * (1 if record["sign"] else -1) for record in records]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(offsets, reading, where="mid")
    axes.set_xlabel("fb - ref at the block pins (ps)")
    axes.set_ylabel("taps, signed by sign")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    corner = snipe_bench.Corner()
    labels = [f"part{number}" for number in range(len(PARTS))]
    runner = snipe_bench.run_deck_parts(
        DECK, {label: part_params(*part) for label, part in zip(labels, PARTS)}, corner)
    records = join([read_part(corner.dir / label, start, corner.vdd)
                    for label, (start, _) in zip(labels, PARTS)])
    for name, value in figures(records).items():
        print(f"{name} = {value:.4g}")
    name = corner.name or "corner"
    plot(records, corner.dir / f"tdc_transfer_{name}.png",
         f"pfd_tdc transfer, {snipe_bench.run_name(name, 'schematic')}")
    snipe_bench.print_parts_cpu(runner, labels)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, snipe_bench.SimulationError) as error:
        print(f"tdc_linearity: {error}", file=sys.stderr)
        sys.exit(1)
