#!/usr/bin/env python3
"""Divider and retime at speed: the ratio schedule of benches/divider.sp run in parts side by
side, and the figures of the parts joined."""
import sys

import snipe_bench

DECK = snipe_bench.ROOT / "benches" / "divider.sp"
# schedule of the deck in clock periods: each segment's start (a restart rises a quarter period
# after it), and the end of the last
STARTS = (1, 26, 48, 96, 120, 153, 194, 225, 255)
# segments of each run (first, count) and its start in the schedule's clock periods, a period or
# more before its first segment. clk_sd's flops are not cleared by restart and the clk edge
# delay follows their phase (67.67 or 68.16 ps at tt), so a run starts where the whole schedule
# has passed a multiple of four clk edges: 76 before period 95. Two runs, since the model bench's
# runs are the longer chain
PARTS = ((0, 3, 0), (3, 5, 95))
COUNTS = ("count_errors", "clk_sd_errors", "retime_errors", "replica_errors")
RETIME = ("retime_delay_ps", "retime_setup_ps", "retime_hold_ps")
POWER = ("divider_power_uw", "retime_power_uw")
DELAY = ("delay_count", "delay_sum_ps", "clk_to_out_ps", "clk_to_out_max_ps", "clk_to_out_min_ps")
NAMES = COUNTS + DELAY + RETIME + ("replica_error_ps",) + POWER


def part_params(first, count, start):
    """The deck's .param values for a run: it ends three periods after the next segment's start."""
    if start > STARTS[first] - 1:
        raise ValueError(f"a run of segment {first} starts at period {start}, after its restart")
    return {"segment0": str(first), "segments": str(count), "from": str(start),
            "stop": str(STARTS[first + count] + 3 - start)}


def read_figures(text, label):
    """The bench's figures in a run's log as {name: value}; each may stand once. The log's other
    lines of the same form (the deck's measures) are left out."""
    figures = {}
    for line in snipe_bench.deck_figures(text):
        name, value = (word.strip() for word in line.split("="))
        if name not in NAMES:
            continue
        if name in figures:
            raise ValueError(f"{label}: {name} printed twice")
        figures[name] = float(value)
    return figures


def need(figures, names, label):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{label}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def join(parts, plan=PARTS):
    """The bench's figures from the runs' figures, one dict a run in plan order."""
    if [first for first, _, _ in plan] != [0] + [first + count for first, count, _ in plan[:-1]] \
            or plan[-1][0] + plan[-1][1] != len(STARTS) - 1:
        raise ValueError(f"the runs {plan} do not cover the {len(STARTS) - 1} segments once in order")
    if len(parts) != len(plan):
        raise ValueError(f"{len(parts)} runs read, the schedule has {len(plan)}")
    counts = dict.fromkeys(COUNTS, 0)
    delays, total, clk_max, clk_min = 0, 0.0, [], []
    retime, replica = [], []
    for number, ((first, count, _), figures) in enumerate(zip(plan, parts)):
        label = f"part {number}"
        values = need(figures, COUNTS + ("delay_count", "delay_sum_ps"), label)
        if any(value < 0 or value != int(value) for value in values[:-1]):
            raise ValueError(f"{label}: counts {values[:-1]} are not counts")
        # two edges of each segment are timed
        if values[-2] + values[0] < 2 * count:
            raise ValueError(f"{label}: {values[-2]:.0f} edges timed and {values[0]:.0f} errors "
                             f"for {count} segments")
        for name, value in zip(COUNTS, values):
            counts[name] += int(value)
        delays += int(values[-2])
        total += values[-1]
        if values[-2] > 0:
            clk_max.append(need(figures, ["clk_to_out_max_ps"], label)[0])
            clk_min.append(need(figures, ["clk_to_out_min_ps"], label)[0])
        if figures["retime_errors"] == 0:
            retime.append(need(figures, RETIME, label))
        if figures["replica_errors"] == 0:
            replica.append(need(figures, ["replica_error_ps"], label)[0])
        if (first == 0) != all(name in figures for name in POWER):
            raise ValueError(f"{label}: the power is the first segment's, in its run alone")
    power = need(parts[0], POWER, "part 0")
    result = {name: counts[name] for name in COUNTS if name != "replica_errors"}
    if delays:
        result.update({"clk_to_out_ps": total / delays, "clk_to_out_max_ps": max(clk_max),
                       "clk_to_out_min_ps": min(clk_min)})
    if counts["retime_errors"] == 0:
        result.update({"retime_delay_ps": max(row[0] for row in retime),
                       "retime_setup_ps": min(row[1] for row in retime),
                       "retime_hold_ps": min(row[2] for row in retime)})
    if counts["replica_errors"] == 0:
        result["replica_error_ps"] = max(replica)
    result.update(zip(POWER, power))
    return result


def main():
    corner = snipe_bench.Corner()
    labels = [f"part{number}" for number in range(len(PARTS))]
    runner = snipe_bench.run_deck_parts(
        DECK, {label: part_params(*part) for label, part in zip(labels, PARTS)}, corner)
    parts = [read_figures((corner.dir / label / "run.log").read_text(errors="replace"), label)
             for label in labels]
    # six digits, as ngspice's echo prints a figure
    for name, value in join(parts).items():
        print(f"{name} = {value:.6g}")
    snipe_bench.print_parts_cpu(runner, labels)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, snipe_bench.SimulationError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
