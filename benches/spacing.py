#!/usr/bin/env python3
"""spacing bench: the DCO with its eight phbuf chains into the lane loads, at the codes nearest
4.6875 and 2.5 GHz at its corner; the worst adjacent-phase gap from T/8 at the lane loads, seed
free and over ten mismatch seeds, with no trim."""

import argparse
import math
import re
import sys

import numpy as np

import snipe_bench as measure
from snipe_bench import (BUFFER, ROOT, Corner, Runner, SimulationError, instance_of,
                         join_continuations, pwl_lines, side_by_side, source_points)

TARGETS = (("4g6875", 4.6875e9), ("2g5", 2.5e9))
# threshold mismatch: sigma_vt = 27 mV / sqrt(nfin), one draw a device, ten named seeds
SIGMA_VT = 27e-3
SEEDS = tuple(range(1, 11))
BANDS = 128
FINE_TOP = 127
PHASES = [f"ph{k}" for k in range(8)]
LANES = [f"phase{k}" for k in range(8)]

# park: hold rises with the first 100 ps and is high until its fall, as in the dco bench
RAMP = 100e-12
HOLD_FALL = 400e-12
EDGE = 15e-12
# measured window: 2.5 ns after the release, where the spacing has settled to 0.2 ps at ss,
# then whole cycles
SETTLE = 2.5e-9
CYCLES = 3
STEPS_PER_PERIOD = 200
# a seed-free run more than this far from its target is run again one code closer
CLOSE = 0.002

# code table: both fine ends at these bands, one transient
TABLE_BANDS = (0, 8, 16, 24, 32, 48, 64, 96, 127)
# at 20 ps a code edge in one step stopped the table on a dummy's inner node
TABLE_TMAX = 5e-12
FIRST_SETTLE = 4.0
SEG_SETTLE = 2.0
SEG_WINDOW = 3.5

# the sparse solver: KLU stopped the ff table 74 ps into the supply ramp, on a dummy's internal node
OPTIONS = ".options method=trap trtol=2 abstol=1e-10 rshunt=1e10"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|cannot open|syntax error|"
                    r"singular matrix", re.I | re.M)


# netlist: the DUT flattened, so that each device takes its own threshold draw

def netlist_table(texts):
    """{subcircuit: (pins, element lines as words)}, continuation lines joined."""
    table, current = {}, None
    for text in texts:
        for line in join_continuations(text):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                pins = [word for word in words[2:] if "=" not in word]
                if any("=" in word for word in words[2:]):
                    raise SimulationError(f"subcircuit {words[1]} has parameters")
                current = words[1].lower()
                table[current] = (pins, [])
            elif key.startswith(".ends"):
                current = None
            elif current and not key.startswith("."):
                table[current][1].append(words)
    return table


def flatten(table, instances, path=""):
    """Device lines of the given instance lines (words), subcircuits expanded; internal nodes
    and device names take the instance path, as ngspice names them."""
    out = []
    for words in instances:
        kind = words[0][0].lower()
        if kind == "x":
            name = instance_of(words)
            if name not in table:
                raise SimulationError(f"subcircuit {name} is not defined")
            pins, body = table[name]
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if len(nodes) != len(pins):
                raise SimulationError(f"{words[0]}: {len(nodes)} nodes for the {len(pins)} pins of"
                                      f" {name}")
            here = f"{path}{words[0].lower()}."
            mapping = dict(zip((pin.lower() for pin in pins), nodes))

            def node(net, mapping=mapping, here=here):
                net = net.lower()
                return "0" if net == "0" else mapping.get(net, f"{here}{net}")

            inner = []
            for element in body:
                count = {"n": 4, "c": 2, "r": 2, "x": None}.get(element[0][0].lower())
                if element[0][0].lower() == "x":
                    wires = [word for word in element[1:] if "=" not in word]
                    inner.append([element[0]] + [node(w) for w in wires[:-1]] + [wires[-1]])
                elif count is None:
                    raise SimulationError(f"{name}: element {element[0]} is not N, C, R or X")
                else:
                    inner.append([element[0]] + [node(w) for w in element[1:1 + count]]
                                 + element[1 + count:])
            out += flatten(table, inner, here)
        elif kind in "ncr":
            out.append([f"{words[0][0].upper()}.{path}{words[0].lower()}"] + words[1:])
        else:
            raise SimulationError(f"element {words[0]} is not N, C, R or X")
    return out


def mismatch(devices, seed, sigma=SIGMA_VT):
    """The device lines with a threshold draw on each transistor, sigma / sqrt(nfin), from the
    seed's generator in device order; seed None leaves them as they are."""
    rng = None if seed is None else np.random.default_rng(seed)
    out = []
    for words in devices:
        line = " ".join(words)
        if words[0][0] == "N" and rng is not None:
            found = [word for word in words if word.lower().startswith("nfin=")]
            if len(found) != 1:
                raise SimulationError(f"{words[0]}: no single nfin")
            nfin = float(found[0].split("=", 1)[1])
            if not nfin >= 1:
                raise SimulationError(f"{words[0]}: nfin {nfin}")
            line += f" delvtrand={sigma / math.sqrt(nfin) * rng.standard_normal():.6e}"
        out.append(line)
    return out


def dut_lines(corner):
    """The DCO, its phase buffers and the divider and retime input dummies on every phase."""
    texts = [corner.netlist.read_text()]
    texts += [(ROOT / "blocks" / f"{block}.sp").read_text() for block in ("dco", "phbuf")]
    top = [("xdco band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4"
            f" fine5 fine6 hold {' '.join(PHASES)} vdd 0 dco").split()]
    top += [f"xpb{k} ph{k} phase{k} vdd 0 phbuf".split() for k in range(8)]
    top += [f"xtd{k} ph{k} vdd 0 snp_div_dummy".split() for k in range(8)]
    top += [f"xtr{k} ph{k} vdd 0 snp_div_rtdummy".split() for k in range(8)]
    return flatten(netlist_table(texts), top)


# decks

def deck(title, corner, devices, segments, stop, tmax, saves):
    """One run: the DCO parked, released at 400 ps, then held at each segment's code.

    segments are (t_start, band, fine); the codes switch at each start after the first.
    """
    vdd = corner.vdd
    lines = [f"SNIPE spacing bench {title}", f".include {corner.header}",
             f".include {corner.netlist}", "",
             "* supply and codes at their values from time 0, with uic: with the dco bench's",
             "* 100 ps ramp the table stopped at ff on the dummies' inner nodes",
             "vsupply vdd 0 {vdd}", ""]
    lines += ["* codes through the source resistance; hold through a kit buffer"]
    for bit in range(7):
        for pin, field in ((f"band{bit}", 1), (f"fine{bit}", 2)):
            points = source_points(segments, lambda seg, b=bit, f=field: vdd * ((seg[f] >> b) & 1),
                                   stop + 1e-9)
            lines += pwl_lines(f"v{pin}", f"src_{pin}", points)
            lines.append(f"R{pin} src_{pin} {pin} {{200*rscale}}")
    lines += [f"vhold src_hold 0 pwl(0 0 {RAMP:.12g} {{vdd}} {HOLD_FALL:.12g} {{vdd}} "
              f"{HOLD_FALL + EDGE:.12g} 0)",
              "Rh src_hold in_hold {200*rscale}", f"xbh 0 vdd in_hold hold {BUFFER}", ""]
    lines += ["* DCO, phase buffers and dummies, flattened"] + devices + [""]
    lines += [f"Clane{k} phase{k} 0 {{200f*cscale}}" for k in range(8)]
    wires = PHASES + LANES + [f"band{k}" for k in range(7)] + [f"fine{k}" for k in range(7)]
    lines += [f"Cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in wires + ["hold"]]
    saved = " ".join(f"v({name})" for name in saves)
    lines += ["", "* abstol and rshunt as in the dco bench", OPTIONS, ".control",
              "set num_threads=1", "set numdgt=12", f"save {saved}",
              f"tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e} uic", "set wr_singlescale",
              f"wrdata waves.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_segments(scale):
    """(t_start, t_from, t_to, band, fine) of the table, both fine ends at each band in snake
    order; the first window waits for the ring's first periods after the release."""
    codes = []
    for k, band in enumerate(TABLE_BANDS):
        codes += [(band, fine) for fine in ((0, FINE_TOP) if k % 2 == 0 else (FINE_TOP, 0))]
    segments, t = [], 0.0
    for k, (band, fine) in enumerate(codes):
        period = measure.dco_expected_period(band, fine, scale)
        t_from = HOLD_FALL + FIRST_SETTLE * period if k == 0 else t + SEG_SETTLE * period
        t_to = t_from + SEG_WINDOW * period
        segments.append((t, t_from, t_to, band, fine))
        t = t_to
    return segments


def table_periods(segments, waves, vdd):
    """{(band, fine): period} from each segment's window, at the phase0 lane load."""
    t, lane = waves["time"], waves["phase0"]
    return {(band, fine): 1.0 / measure.frequency(t, lane, vdd / 2, t_from, t_to)
            for _, t_from, t_to, band, fine in segments}


def choose_code(periods, target):
    """The band whose fine range holds the target period nearest its middle, and the fine code
    interpolated in period; every band's ends interpolated between the table's bands."""
    for band in TABLE_BANDS:
        for fine in (0, FINE_TOP):
            if (band, fine) not in periods:
                raise ValueError(f"table lacks band {band} at fine {fine}")
    low = np.array([periods[(band, 0)] for band in TABLE_BANDS])
    high = np.array([periods[(band, FINE_TOP)] for band in TABLE_BANDS])
    if not (np.all(np.diff(low) > 0) and np.all(np.diff(high) > 0) and np.all(high > low)):
        raise ValueError("table periods do not rise with band and fine")
    period = 1.0 / target
    best = None
    for band in range(BANDS):
        t0 = float(np.interp(band, TABLE_BANDS, low))
        t127 = float(np.interp(band, TABLE_BANDS, high))
        if t0 <= period <= t127:
            fine = FINE_TOP * (period - t0) / (t127 - t0)
            if best is None or abs(fine - FINE_TOP / 2) < abs(best[1] - FINE_TOP / 2):
                best = (band, fine, (t127 - t0) / FINE_TOP)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.4g} GHz")
    band, fine, step = best
    return band, int(round(fine)), step


# measured window

def window_figures(waves, vdd, t_from, cycles=CYCLES):
    """Spacing gap, period and duty cycles at the lane loads over the cycles after t_from."""
    t = waves["time"]
    rises = [measure.crossings(t, waves[lane], vdd / 2, "rise") for lane in LANES]
    falls = [measure.crossings(t, waves[lane], vdd / 2, "fall") for lane in LANES]
    first = rises[0][rises[0] >= t_from]
    if first.size < cycles + 1:
        raise ValueError(f"{first.size} phase0 rises after {t_from:.4g} s, need {cycles + 1}")
    start, stop = first[0], first[cycles]
    period = (stop - start) / cycles
    # each phase from its first rise at or after phase0's, for `cycles` whole cycles
    edges = []
    for k, rise in enumerate(rises):
        mine = rise[rise >= start]
        if mine.size < cycles + (k == 0):
            raise ValueError(f"phase{k}: {mine.size} rises in the window")
        edges.append(mine[:cycles + 1] if k == 0 else mine[:cycles])
    gap = measure.spacing_error(edges, period)
    duty = []
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        mine = rise[(rise >= start) & (rise < stop)]
        highs = []
        for edge in mine:
            later = fall[fall > edge]
            if not later.size:
                raise ValueError(f"phase{k}: no fall after the rise at {edge:.4g} s")
            highs.append(later[0] - edge)
        duty.append(float(np.mean(highs)) / period * 100)
    return {"gap": gap, "period": period, "duty": duty}


def spacing_deck(corner, devices, label, band, fine, period):
    stop = HOLD_FALL + SETTLE + (CYCLES + 1.5) * period
    return deck(label, corner, devices, [(0.0, band, fine)], stop, period / STEPS_PER_PERIOD, LANES)


def nominal(runner, corner, devices, name, target, code):
    """Seed-free run at the table's code, and once more a code nearer when it misses the target
    by more than 0.2%; the code, its figures and the labels run."""
    band, fine, step = code
    labels = []
    for attempt in range(2):
        label = f"{name}_nominal" if attempt == 0 else f"{name}_nominal2"
        text = spacing_deck(corner, mismatch(devices, None), label, band, fine, 1.0 / target)
        figures = window_figures(runner.run_folder(label, text, LANES, ERRORS), corner.vdd,
                                 HOLD_FALL + SETTLE)
        labels.append(label)
        miss = figures["period"] * target - 1
        if abs(miss) <= CLOSE or attempt == 1:
            break
        fine = min(max(int(round(fine + (1.0 / target - figures["period"]) / step)), 0), FINE_TOP)
    return (band, fine), figures, labels


def seed_run(runner, corner, devices, name, target, code, seed):
    label = f"{name}_seed{seed}"
    text = spacing_deck(corner, mismatch(devices, seed), label, *code, 1.0 / target)
    return window_figures(runner.run_folder(label, text, LANES, ERRORS), corner.vdd,
                          HOLD_FALL + SETTLE)


def worst_seed(gaps):
    """(seed, gap) of the largest gap; {seed: gap}."""
    if not gaps:
        raise ValueError("no seed ran")
    seed = measure.worst(sorted(gaps), key=lambda s: gaps[s])
    return seed, gaps[seed]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="standalone corner (tt, ss, ff)")
    parser.add_argument("--wscale", type=float, default=1.0, help="standalone wire setting")
    args = parser.parse_args()
    corner = Corner(args.corner, bench=f"spacing_w{args.wscale:g}", wscale=args.wscale)
    runner = Runner(corner)
    try:
        return bench(corner, runner)
    finally:
        runner.stop()


def bench(corner, runner):
    flat = dut_lines(corner)
    count = sum(1 for words in flat if words[0][0] == "N")
    print(f"devices = {count} (DCO, phase buffers and dummies, each with its own draw)")
    print(f"mismatch: sigma_vt {SIGMA_VT * 1e3:g} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}")

    scale = measure.dco_speed(corner.cscale, corner.wscale)
    segments = table_segments(scale)
    stop = segments[-1][2] + 20e-12
    text = deck("table", corner, mismatch(flat, None), [(s[0], s[3], s[4]) for s in segments], stop,
                TABLE_TMAX, ["phase0"])
    periods = table_periods(segments, runner.run_folder("table", text, ["phase0"], ERRORS), corner.vdd)
    codes = {name: choose_code(periods, target) for name, target in TARGETS}

    results = {}

    def one_target(item):
        name, target = item
        code, figures, labels = nominal(runner, corner, flat, name, target, codes[name])
        results[name] = {"code": code, "nominal": figures, "labels": labels, "seeds": {}}

    side_by_side(runner, list(TARGETS), one_target)

    def one_seed(item):
        (name, target), seed = item
        results[name]["seeds"][seed] = seed_run(runner, corner, flat, name, target,
                                                results[name]["code"], seed)

    side_by_side(runner, [(target, seed) for target in TARGETS for seed in SEEDS], one_seed)

    for name, target in TARGETS:
        result = results[name]
        figures = result["nominal"]
        band, fine = result["code"]
        gaps = {seed: f["gap"] for seed, f in result["seeds"].items()}
        seed, gap = worst_seed(gaps)
        print(f"{name}: band {band} fine {fine}, {1 / figures['period'] / 1e9:.4f} GHz"
              f" ({(1 / figures['period'] / target - 1) * 100:+.2f}% of the target),"
              f" seed-free gap {figures['gap'] * 1e12:.2f} ps, duty"
              f" {min(figures['duty']):.1f} to {max(figures['duty']):.1f}%")
        print(f"{name}: gap by seed (ps) "
              + ", ".join(f"{s}: {gaps[s] * 1e12:.2f}" for s in sorted(gaps))
              + f"; worst seed {seed}")
        print(f"error_{name}_ps = {gap * 1e12:.3f}")
        print(f"systematic_{name}_ps = {figures['gap'] * 1e12:.3f}")
        print(f"duty_min_{name}_pct = {min(figures['duty']):.2f}")
        print(f"duty_max_{name}_pct = {max(figures['duty']):.2f}")

    # a second seed-free run follows its first
    nominals = [sum(runner.cpu[label] for label in results[name]["labels"]) for name, _ in TARGETS]
    seeds = [runner.cpu[f"{name}_seed{seed}"] for name, _ in TARGETS for seed in SEEDS]
    for label in sorted(runner.cpu):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    measure.print_cpu(runner.total(), runner.cpu["table"] + max(nominals) + max(seeds))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError, ValueError, KeyError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
