#!/usr/bin/env python3
"""SNIPE noise budget: DCO impulse sensitivity and device noise, TDC noise, random jitter estimate."""

import argparse
import contextlib
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import snipe_measure as measure_lib  # noqa: E402
import dco as dco_bench  # noqa: E402
import loop_model  # noqa: E402
import noise  # noqa: E402

N_OUT = 15
F_TARGET = N_OUT * 312.5e6
NODES = 8
PHASES = [f"ph{k}" for k in range(8)]
BUFFER = "BUFx4_ASAP7_75t_R"

# ring start: supply ramp, hold released as in the dco bench
RAMP = 100e-12
HOLD_FALL = 400e-12
EDGE = 15e-12
TMAX = 1e-12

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
# charge kicks: triangles of KICK_WIDTH into a stage node, KICK_PERIODS apart, read from
# KICK_SETTLE periods after each kick
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICK_PERIODS = 4
KICK_SETTLE = 2.0
KICK_PHASES = 24
START_PERIODS = 8
# linearity pairs (phase share, charge ratio) and the complement node for the symmetry check
PAIRS = ((0.0, 2.0), (0.25, 2.0))
COMPLEMENT_KICKS = (0.125, 0.625)
LINEARITY_LIMIT = 0.05

BIAS_POINTS = 16
# noise deck: the density is read as integrals over one band, white and 1/f parts apart
NOISE_BAND = (1e3, 1e9)
CAP_FREQUENCY = 1e9
# cells whose devices share the stage node's drain current; the bank switches reach it only
# through their capacitors, so their noise rises with frequency and is not white at the node
RING_CELLS = ("xs", "xh")
WHITE_PARTS = ("id", "rd", "rs", "rg", "igs", "igd", "igb", "igbs", "igbd", "corl")
FLICKER_PART = "1overf"

# TDC: timing noise of one tap at its switching point, once for each stage that switches on the
# way to a decision: 9 from ref to the sampled tap near lock (two buffers, the PFD flop as two,
# the up pair, the start gate, two taps), 8 from fb to the flop's clock, and the flop
TDC_STAGES = 18

# reference: an input figure, not a measurement
REF_RMS = 100e-15

# loop gains as the loop bench writes them at tt (the RTL holds one GAIN register for every N)
KP = (9, 6)
KI = (3, 10)


class BudgetError(RuntimeError):
    pass


# corner and runs

def corner_for(name):
    corner = loop.Corner(name)
    if not loop.os.environ.get("SIGNOFF_HEADER"):
        corner.dir = ROOT / "build" / "work" / "noise" / name
        corner.dir.mkdir(parents=True, exist_ok=True)
    return corner


def run_text(runner, label, lines):
    """A deck that prints its results to LABEL.out; returns that file's text.

    The results go to their own file because ngspice's warnings can land inside a printed line
    of the log.
    """
    folder = runner.corner.dir
    deck = folder / f"{label}.sp"
    log = folder / f"{label}.log"
    out = folder / f"{label}.out"
    out.unlink(missing_ok=True)
    deck.write_text("\n".join(lines).replace("@OUT", out.name) + "\n")
    env = dict(loop.os.environ)
    if runner.corner.init_dir:
        env["SPICE_USERINIT_DIR"] = runner.corner.init_dir
    # a runner that shares its cores hands out slots
    slot = getattr(runner, "slot", contextlib.nullcontext)
    with slot(), open(log, "w") as stream:
        process = loop.subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                        stdout=stream, stderr=loop.subprocess.STDOUT)
        loop.raise_priority(process.pid)
        runner.live.add(process)
        _, status, usage = loop.os.wait4(process.pid, 0)
        runner.live.discard(process)
    runner.cpu[label] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    # A singular step inside gmin stepping is a warning when the stepping then completes; a
    # stepping that fails through to its last fallback ends in one of these.
    bad = [line for line in text.splitlines()
           if re.search(r"timestep too small|error|aborted|no such|not available|"
                        r"source stepping failed", line, re.I)]
    code = loop.os.waitstatus_to_exitcode(status)
    if code != 0 or bad or not out.is_file():
        raise BudgetError(f"{label}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    runner.warnings[label] = len(re.findall(r"singular matrix", text, re.I))
    return out.read_text()


# DCO deck

def code_levels(band, fine, vdd):
    bits = {f"band{i}": (band >> i) & 1 for i in range(7)}
    bits |= {f"fine{i}": (fine >> i) & 1 for i in range(7)}
    return {pin: bit * vdd for pin, bit in bits.items()}


def dco_deck(corner, title, outfile, segments, tstop, kicks=()):
    """DCO, phase buffers, lane loads and clock dummies as in the dco bench.

    segments are (t_start, band, fine); kicks are (node, t_peak, charge).
    """
    vdd = corner.vdd
    lines = [f"* SNIPE noise budget: {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'blocks' / 'dco.sp'}", f".include {ROOT / 'blocks' / 'phbuf.sp'}"]
    lines += ["* ramped supply and uic, as in the dco bench",
              f"vsupply vdd 0 pwl(0 0 {RAMP:.12g} {{vdd}})"]
    pins = list(code_levels(0, 0, vdd))
    for pin in pins:
        points = dco_bench.source_points([(t, band, fine) for t, band, fine in segments],
                                         lambda seg, pin=pin: code_levels(seg[1], seg[2], vdd)[pin],
                                         tstop + 1e-9)
        lines += dco_bench.pwl_lines(f"v_{pin}", f"src_{pin}", points)
        lines += [f"r_{pin} src_{pin} in_{pin} {{200*rscale}}", f"x_{pin} 0 vdd in_{pin} {pin} {BUFFER}"]
    lines += [f"vhold src_hold 0 pwl(0 0 {RAMP:.12g} {{vdd}} {HOLD_FALL:.12g} {{vdd}} "
              f"{HOLD_FALL + EDGE:.12g} 0)",
              "rhold src_hold in_hold {200*rscale}", f"xhold 0 vdd in_hold hold {BUFFER}"]
    lines += ["xdco " + " ".join(pins), f"+ hold {' '.join(PHASES)} vdd 0 dco"]
    lines += [f"xpb{k} ph{k} phase{k} vdd 0 phbuf" for k in range(8)]
    lines += [f"Clane{k} phase{k} 0 {{200f*cscale}}" for k in range(8)]
    lines += [f"xtd{k} ph{k} vdd 0 snp_div_dummy" for k in range(8)]
    lines += [f"xtr{k} ph{k} vdd 0 snp_div_rtdummy" for k in range(8)]
    wires = PHASES + [f"phase{k}" for k in range(8)] + pins + ["hold"]
    lines += [f"Cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in wires]
    for index, (node, peak, charge) in enumerate(kicks):
        height = 2 * charge / KICK_WIDTH
        lines.append(f"ik{index} 0 {node} pwl(0 0 {peak - KICK_WIDTH / 2:.12g} 0 {peak:.12g} "
                     f"{height:.6g} {peak + KICK_WIDTH / 2:.12g} 0)")
    saves = PHASES if kicks else ["ph0"]
    lines += ["* KLU and abstol as in the dco bench",
              ".options method=trap klu trtol=2 abstol=1e-10", ".control", "set num_threads=1",
              "set numdgt=12", "save " + " ".join(f"v({node})" for node in saves),
              f"tran {TMAX:.3g} {tstop:.12g} 0 {TMAX:.3g} uic",
              "set wr_singlescale", f"wrdata {outfile} "
              + " ".join(f"v({node})" for node in saves), "quit", ".endc", ".end"]
    return lines, saves


def speed(corner):
    return dco_bench.speed(corner.cscale, corner.wscale)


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
    edges = measure_lib.crossings(time, wave, level, "rise")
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


# impulse sensitivity

def kick_schedule(period):
    """(node, t_peak, charge) of every kick: the cycle spread on ph0, pairs, complement node."""
    plan = [("ph0", j / KICK_PHASES, KICK_CHARGE) for j in range(KICK_PHASES)]
    for share, ratio in PAIRS:
        plan += [("ph0", share, KICK_CHARGE), ("ph0", share, ratio * KICK_CHARGE)]
    plan += [("ph4", share, KICK_CHARGE) for share in COMPLEMENT_KICKS]
    start = HOLD_FALL + START_PERIODS * period
    kicks = [(node, start + (k * KICK_PERIODS + share) * period, charge)
             for k, (node, share, charge) in enumerate(plan)]
    return kicks, start + (len(plan) * KICK_PERIODS + 1) * period


def kick_shifts(edges, kicks, period, settle=KICK_SETTLE):
    """Timing shift of the ring from each kick, by least squares over all edge types at once.

    edges maps an edge type (node and direction) to its crossing times. Each settled edge is
    offset[type] + n * T plus the shifts of the kicks before it; edges closer than settle
    periods after a kick are left out. Returns the period and the shifts (s).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= settle * period):
        raise ValueError("kicks must be increasing and further apart than the settling time")
    rows, times = [], []
    types = sorted(edges)
    for index, name in enumerate(types):
        t = np.asarray(edges[name], dtype=float)
        t = t[t > kicks[0] - (kicks[1] - kicks[0] if kicks.size > 1 else 2 * period)]
        before = np.searchsorted(kicks, t)
        since = t - np.where(before > 0, kicks[np.maximum(before - 1, 0)], -np.inf)
        keep = since >= settle * period
        t, before = t[keep], before[keep]
        if t.size < 2:
            raise ValueError(f"edge type {name} has too few settled edges")
        n = np.round((t - t[0]) / period)
        for time, count, cycles in zip(t, before, n):
            row = np.zeros(1 + len(types) + kicks.size)
            row[0] = cycles
            row[1 + index] = 1
            row[1 + len(types):1 + len(types) + count] = 1
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    used = np.unique(np.nonzero(matrix[:, 1 + len(types):])[1])
    if used.size != kicks.size:
        raise ValueError("some kicks have no settled edge after them")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = np.array(times) - matrix @ solution
    return float(solution[0]), solution[1 + len(types):], float(np.sqrt(np.mean(residual ** 2)))


def kick_phase(ph0_rises, t_kick, period):
    """Share of the cycle from the last rising ph0 crossing before the kick."""
    before = ph0_rises[ph0_rises < t_kick]
    if not before.size:
        raise ValueError("no ph0 edge before the kick")
    return float(((t_kick - before[-1]) / period) % 1.0)


def edge_types(waves, level):
    return {f"{node} {edge}": measure_lib.crossings(waves["time"], waves[node], level, edge)
            for node in PHASES for edge in ("rise", "fall")}


def impulse_sensitivity(runner, corner, code):
    """Kicks into ph0 (and ph4) in one transient; h(phase) in s/C and the checks."""
    kicks, tstop = kick_schedule(code["period"])
    segments = [(0.0, code["band"], code["fine"])]
    lines, saves = dco_deck(corner, "charge kicks", "isf.txt", segments, tstop, kicks)
    waves = runner.run("isf", lines, saves, "isf.txt")
    level = corner.vdd / 2
    edges = edge_types(waves, level)
    period, shifts, residual = kick_shifts(edges, [k[1] for k in kicks], code["period"])
    rises = edges["ph0 rise"]
    phases = np.array([kick_phase(rises, t, period) for _, t, _ in kicks])
    h = shifts / np.array([charge for _, _, charge in kicks])
    nodes = np.array([node for node, _, _ in kicks])
    return {"waves": waves, "period": period, "residual": residual, "phases": phases, "h": h,
            "nodes": nodes, "charges": np.array([charge for _, _, charge in kicks]),
            "first_kick": kicks[0][1]}


def linearity(result):
    """Shift ratio of each pair of kicks at one phase, against its charge ratio."""
    out = []
    base = KICK_PHASES
    for index, (_, ratio) in enumerate(PAIRS):
        small, large = base + 2 * index, base + 2 * index + 1
        shift_small = result["h"][small] * result["charges"][small]
        shift_large = result["h"][large] * result["charges"][large]
        out.append((float(result["phases"][small]), ratio, float(shift_large / shift_small),
                    float(shift_small)))
    return out


def check_linearity(pairs, limit=LINEARITY_LIMIT):
    """The pair with the larger shift must read its charge ratio within limit.

    pairs are (phase, charge ratio, shift ratio, small shift); the other pair sits where h is
    near zero, where the ratio says little.
    """
    if not pairs:
        raise ValueError("no linearity pair")
    phase, ratio, measured, _ = max(pairs, key=lambda pair: abs(pair[3]))
    if not abs(measured / ratio - 1) <= limit:
        raise BudgetError(f"kicks not linear: shift ratio {measured:.3f} for charge ratio {ratio:g}"
                          f" at phase {phase:.3f}")
    return phase, measured / ratio - 1


def check_symmetry(complement, phase, h, limit=LINEARITY_LIMIT):
    """Kicks into ph4 must read ph0's h half a cycle on, within limit of h's peak."""
    if not complement:
        raise ValueError("no complement kick")
    peak = float(np.max(np.abs(h)))
    worst = max(abs(value - float(periodic_interp(share + 0.5, phase, h))) for share, value in complement)
    if not worst <= limit * peak:
        raise BudgetError(f"ph4 differs from ph0 by {worst / peak * 100:.1f}% of the peak h")
    return worst / peak


def h_curve(result):
    """h of the ph0 kicks at the base charge, sorted by phase."""
    pick = (result["nodes"] == "ph0") & np.isclose(result["charges"], KICK_CHARGE)
    order = np.argsort(result["phases"][pick])
    return result["phases"][pick][order], result["h"][pick][order]


def periodic_interp(x, xp, fp):
    xp = np.concatenate([xp - 1, xp, xp + 1])
    fp = np.concatenate([fp, fp, fp])
    return np.interp(np.asarray(x) % 1.0, xp, fp)


# device noise at the cycle's bias points

def bias_points(waves, level, t_from, period, count=BIAS_POINTS):
    """Node voltages at count points of one settled cycle, from a rising ph0 crossing."""
    rises = measure_lib.crossings(waves["time"], waves["ph0"], level, "rise")
    rises = rises[rises < t_from - period]
    if not rises.size:
        raise BudgetError("no settled cycle before the first kick")
    start = rises[-1]
    points = []
    for j in range(count):
        t = start + j * period / count
        points.append({"phase": j / count,
                       **{node: float(np.interp(t, waves["time"], waves[node])) for node in PHASES}})
    return points


def ring_lines(corner, code, points):
    """The DCO on its codes and supply, every ring node on an ideal source at the first point."""
    vdd = corner.vdd
    lines = [f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'blocks' / 'dco.sp'}", f".include {ROOT / 'blocks' / 'phbuf.sp'}",
             "vsupply vdd 0 {vdd}", "vhold hold 0 0"]
    levels = code_levels(code["band"], code["fine"], vdd)
    lines += [f"v_{pin} {pin} 0 {level:.6g}" for pin, level in levels.items()]
    first = points[0]
    for node in PHASES:
        ac = " ac 1" if node == "ph0" else ""
        lines.append(f"v_{node} {node} 0 dc {first[node]:.6g}{ac}")
    lines += ["xdco " + " ".join(levels), f"+ hold {' '.join(PHASES)} vdd 0 dco"]
    lines += [f"Cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in PHASES]
    return lines


def point_lines(point, index, analysis):
    """One bias point: the ring sources altered, then the analysis between its markers."""
    return ([f"alter v_{node} = {point[node]:.6g}" for node in PHASES]
            + [f"echo BIAS {index} >> @OUT"] + analysis + [f"echo END {index} >> @OUT"])


def noise_deck(corner, code, points):
    """The DCO's devices with every ring node on an ideal source; .noise of the ph0 current.

    The ph0 source's current goes to v(iout) through a unit CCVS. KLU is left out, since it
    breaks .noise. The phase buffers are in the capacitance deck only: with the ring nodes on
    sources they set neither the ring devices' bias nor the ph0 current of their noise, and at
    ff (-40 C) their chains make the operating point fail near a switching point.
    """
    lines = ["* SNIPE noise budget: drain-current noise at the ring's bias points"]
    lines += ring_lines(corner, code, points)
    lines += ["hsense iout 0 v_ph0 1", "rsense iout 0 1k"]
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    low, high = NOISE_BAND
    for index, point in enumerate(points):
        lines += point_lines(point, index, [f"noise v(iout) v_ph0 lin 2 {low:.6g} {high:.6g} 1",
                                            "print all >> @OUT"])
    lines += ["quit", ".endc", ".end"]
    return lines


def cap_deck(corner, code, points):
    """The ph0 node's load at the bias points: .ac of the ph0 source's current.

    ph0 carries the ring cells and the phase buffer xpb0 with its lane load; the other
    buffers hang on nodes held by sources and do not reach this current, so they are left out.
    The clock dummies are left out as well: their MOS capacitors make the operating point
    singular, and they add under 1% to the node.
    """
    lines = ["* SNIPE noise budget: ph0 node capacitance at the ring's bias points"]
    lines += ring_lines(corner, code, points)
    lines += ["xpb0 ph0 phase0 vdd 0 phbuf", "Clane0 phase0 0 {200f*cscale}",
              "Cw_phase0 phase0 0 {1f*cscale*wscale}"]
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    for index, point in enumerate(points):
        lines += point_lines(point, index, [f"ac lin 1 {CAP_FREQUENCY:.6g} {CAP_FREQUENCY:.6g}",
                                            "print i(v_ph0) >> @OUT"])
    lines += ["quit", ".endc", ".end"]
    return lines


def ring_device(name):
    """Whether a device name from .noise belongs to a cell that drives the stage node."""
    parts = name.lower().split(".")
    return len(parts) >= 3 and parts[1] == "xdco" and parts[2].startswith(RING_CELLS)


def parse_noise(text, count, band=NOISE_BAND):
    """Per bias point: white density (A^2/Hz) and flicker K (A^2) of each ring device, node C (F).

    Fails on a missing point, a point without a device's channel or flicker term, or no current.
    """
    low, high = band
    blocks = []
    for index in range(count):
        match = re.search(rf"^BIAS {index}\s*$(.*?)^END {index}\s*$", text, re.S | re.M)
        if not match:
            raise ValueError(f"noise output: bias point {index} is missing")
        body = match.group(1)
        parts = {}
        for name, value in re.findall(r"^onoise_total_(\S+)\s*=\s*(\S+)\s*$", body, re.M):
            device, _, part = name.rpartition("_")
            if not device or part not in WHITE_PARTS + (FLICKER_PART,):
                continue
            try:
                power = float(value) ** 2
            except ValueError:
                raise ValueError(f"noise output: {name} = {value} is not a number") from None
            parts.setdefault(device, {}).setdefault(part, 0.0)
            parts[device][part] += power
        ring = {device: terms for device, terms in parts.items() if ring_device(device)}
        if not ring:
            raise ValueError(f"noise output: bias point {index} gives no ring device terms")
        white, flicker = {}, {}
        for device, terms in ring.items():
            if "id" not in terms or FLICKER_PART not in terms:
                raise ValueError(f"noise output: {device} lacks its channel or flicker term")
            white[device] = sum(v for k, v in terms.items() if k != FLICKER_PART) / (high - low)
            flicker[device] = terms[FLICKER_PART] / math.log(high / low)
        current = re.search(r"^i\(v_ph0\)\s*=\s*(\S+?),\s*(\S+)\s*$", body, re.M)
        if not current:
            raise ValueError(f"noise output: bias point {index} has no ph0 current")
        capacitance = abs(float(current.group(2))) / (2 * math.pi * CAP_FREQUENCY)
        blocks.append({"white": white, "flicker": flicker, "capacitance": capacitance})
    return blocks


def join_points(noise_text, cap_text, count):
    """One block a bias point from the noise deck's and the capacitance deck's blocks."""
    out = []
    for index in range(count):
        bodies = []
        for name, text in (("noise", noise_text), ("capacitance", cap_text)):
            match = re.search(rf"^BIAS {index}\s*$(.*?)^END {index}\s*$", text, re.S | re.M)
            if not match:
                raise ValueError(f"{name} output: bias point {index} is missing")
            bodies.append(match.group(1).strip("\n"))
        out += [f"BIAS {index}", *bodies, f"END {index}"]
    return "\n".join(out) + "\n"


def device_noise(runner, corner, code, points):
    text = join_points(run_text(runner, "noise", noise_deck(corner, code, points)),
                       run_text(runner, "noise_cap", cap_deck(corner, code, points)), len(points))
    blocks = parse_noise(text, len(points))
    devices = sorted(set().union(*(block["white"] for block in blocks)))
    white = {d: np.array([block["white"].get(d, 0.0) for block in blocks]) for d in devices}
    flicker = {d: np.array([block["flicker"].get(d, 0.0) for block in blocks]) for d in devices}
    if not any(np.any(w > 0) for w in white.values()) or not any(np.any(k > 0) for k in flicker.values()):
        raise BudgetError(".noise gives no device noise at the ring node")
    capacitance = np.array([block["capacitance"] for block in blocks])
    return white, flicker, capacitance


# TDC

def tdc_noise_deck(corner):
    """One tap at its switching point, loaded by the next tap: its output noise.

    The sample flop stays out of this deck, since its latch makes the sweep fail at the trip
    point. Without its load the tap's noise bandwidth is wider, so the figure is high.
    """
    vdd = corner.vdd
    lines = ["* SNIPE noise budget: TDC tap at its switching point",
             f".include {corner.header}", f".include {corner.netlist}", "vsupply vdd 0 {vdd}",
             "vin a 0 dc 0 ac 1", "xtap a y vdd 0 snp_tdc_tap",
             "xnext y y2 vdd 0 snp_tdc_tap", "xthird y2 y3 vdd 0 snp_tdc_tap", "Cy3 y3 0 {1f*cscale}",
             ".control", "set num_threads=1", "set numdgt=8",
             f"dc vin 0 {vdd:.6g} 0.5m", "meas dc vtrip find v(a) when v(y)=v(a)",
             "alter vin = $&vtrip", "echo TRIP $&vtrip >> @OUT",
             "noise v(y) vin dec 20 1e3 1e12", "print onoise_total >> @OUT",
             "quit", ".endc", ".end"]
    return lines


def edge_state(vdd):
    """Node voltages of the edge deck before the edge: input low, taps alternate, ck low.

    The flop's master follows d (low), so m and its stack nodes sit high and mb low; the slave
    holds q high. n1 lies between two off devices and starts low.
    """
    high, low = f"{vdd:.6g}", "0"
    state = {"ein": low, "e0": low, "e1": high, "e2": low, "e3": high, "e4": low,
             "xe0.o": high, "xe1.o": low, "xe2.o": high, "xe3.o": low}
    state.update({f"xeflop.{node}": high for node in ("ckb", "p0", "m", "n0", "p1")})
    state.update({f"xeflop.{node}": low for node in ("mb", "n1", "s", "p2", "n2")})
    state["qe"] = high
    return state


def tdc_edge_deck(corner):
    """An edge from the kit buffer through four taps into the sample flop: the slope at e2.

    The run starts from the state given by .ic, without an operating point: at ff (-40 C) the
    operating point of the flop on the tap chain fails in every fallback, and at tt it
    converges only with the tap chain in the same deck. The edge comes 100 ps after the start,
    long after the taps and the buffer have settled.
    """
    vdd = corner.vdd
    lines = ["* SNIPE noise budget: edge through the TDC taps",
             f".include {corner.header}", f".include {corner.netlist}", "vsupply vdd 0 {vdd}",
             f"vedge src 0 pwl(0 0 100p 0 {100e-12 + EDGE:.6g} {{vdd}})",
             "redge src ein {50*rscale}", f"xedge 0 vdd ein e0 {BUFFER}"]
    lines += [f"xe{k} e{k} e{k + 1} vdd 0 snp_tdc_tap" for k in range(4)]
    lines += ["vck ck 0 0", "xeflop e2 ck qe vdd 0 snp_tdc_dff", "Ce4 e4 0 {1f*cscale}"]
    lines += [".ic " + " ".join(f"v({node})={value}" for node, value in edge_state(vdd).items())]
    lines += [".control", "set num_threads=1", "set numdgt=8", "tran 0.1p 300p uic",
              f"meas tran tlow when v(e2)={0.4 * vdd:.6g} rise=1",
              f"meas tran thigh when v(e2)={0.6 * vdd:.6g} rise=1",
              f"echo SLOPE {0.2 * vdd:.6g} $&tlow $&thigh >> @OUT",
              "quit", ".endc", ".end"]
    return lines


def parse_tdc_noise(text):
    """Tap output noise (V rms) and the edge's slope between 40% and 60% of vdd (V/s)."""
    total = re.search(r"^onoise_total\s*=\s*(\S+)\s*$", text, re.M)
    slope = re.search(r"^SLOPE\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not total or not slope:
        raise ValueError("TDC noise output lacks onoise_total or the edge times")
    try:
        sigma_v = float(total.group(1))
        swing, low, high = (float(value) for value in slope.groups())
    except ValueError:
        raise ValueError("TDC noise output is not numeric") from None
    if not (sigma_v > 0 and high > low):
        raise ValueError("TDC noise is zero or the edge does not rise")
    return sigma_v, swing / (high - low)


# measurement

def measure(corner_name="tt", runner=None, log=print, reuse_code=False, code=None, fit_step=True):
    """Noise figures of the DCO, the TDC and the reference at the corner.

    code: band, fine, fine_exact, t_fine and period for 4.6875 GHz, fitted elsewhere at the
    corner, in place of the search. fit_step False leaves out the TDC fit (tdc_step_s None)
    for a bench that measures the TDC's staircase itself.
    """
    corner = corner_for(corner_name) if runner is None else runner.corner
    runner = runner or loop.Runner(corner)
    runner.warnings = {}

    saved = corner.dir / "code.json"
    if code is not None:
        code = check_code(code)
        # the kicks are placed by the period of this deck's load, not the other fit's
        code["period"] = code_period(runner, corner, code)
    elif reuse_code:
        code = json.loads(saved.read_text())
    else:
        code = find_code(runner, corner)
        saved.write_text(json.dumps(code, indent=1))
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

    points = bias_points(isf["waves"], corner.vdd / 2, isf["first_kick"], isf["period"])
    white, flicker, capacitance = device_noise(runner, corner, code, points)
    h_bias = periodic_interp([p["phase"] for p in points], phase, h)
    c = noise.white_fm(h_bias, white, NODES)
    b = noise.flicker_fm(h_bias, flicker, NODES)
    q_max = float(np.mean(capacitance)) * corner.vdd
    gamma = noise.gamma(h, f0, q_max)
    gamma_rms, gamma_dc = noise.cycle_stats(phase, gamma)

    step = loop.fit_tdc(runner, corner)["t_tdc"] if fit_step else None

    corner_hz = noise.flicker_corner(c, b)
    return {"f0_hz": f0, "band": code["band"], "fine": code["fine"], "t_fine_s": code["t_fine"],
            "period_s": code["period"],
            "dco_c_s": c, "dco_flicker_b": b, "dco_flicker_corner_hz": corner_hz,
            "dco_l_1mhz_dbc": float(10 * np.log10(noise.phase_noise(1e6, f0, c, corner_hz))),
            "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
            "q_max_c": q_max, "node_c_f": float(np.mean(capacitance)),
            "isf_phase": phase.tolist(), "isf_gamma": gamma.tolist(),
            "isf_residual_s": isf["residual"], "linearity": pairs, "complement": complement,
            "symmetry": symmetry,
            "isf_h": h.tolist(),
            "tdc_rms_s": tdc_rms, "tdc_tap_sigma_v": sigma_v, "tdc_slope_v_per_s": rate,
            "tdc_step_s": step, "ref_rms_s": REF_RMS,
            "cpu_s": dict(runner.cpu), "singular_steps": dict(runner.warnings)}


def loop_transfer(figures, kp=KP, ki=KI, n=N_OUT):
    kp_value, ki_value = loop_model.gain(*kp), loop_model.gain(*ki)
    return lambda f: loop_model.closed_loop(f, figures["t_fine_s"], figures["tdc_step_s"], n,
                                            kp_value, ki_value)


def plot(path, figures, transfer, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(4, 8, 400)
    f0 = figures["f0_hz"]
    scale = (2 * np.pi * f0) ** 2 / 2
    figure, axis = plt.subplots(figsize=(6, 3.6))
    free = noise.phase_noise(f, f0, figures["dco_c_s"], figures["dco_flicker_corner_hz"])
    axis.semilogx(f, 10 * np.log10(free), "k:", label="DCO free-running")
    total = np.zeros_like(f)
    for name, psd in noise.output_psd(f, noise.budget_sources(figures), transfer).items():
        total += psd
        axis.semilogx(f, 10 * np.log10(psd * scale), label=name)
    axis.semilogx(f, 10 * np.log10(total * scale), "k", lw=1.5, label="total")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at 4.6875 GHz (dBc/Hz)")
    axis.set_title(f"Phase noise by source, {corner_name}, estimate (transistor sensitivities, "
                   "linear loop)", fontsize=8)
    axis.set_ylim(-180, -50)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot")
    parser.add_argument("--reuse-code", action="store_true",
                        help="while designing: take the code search of an earlier run in the same folder")
    args = parser.parse_args()
    corner = corner_for(args.corner)
    runner = loop.Runner(corner)
    try:
        figures = measure(args.corner, runner, reuse_code=args.reuse_code)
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
    print(f"gamma_rms = {figures['gamma_rms']:.4f}")
    print(f"gamma_dc = {figures['gamma_dc']:.4f}")
    print(f"dco_c_s = {figures['dco_c_s']:.4e}")
    print(f"dco_flicker_corner_hz = {figures['dco_flicker_corner_hz']:.4e}")
    print(f"dco_l_1mhz_dbc = {figures['dco_l_1mhz_dbc']:.2f}")
    print(f"dco_period_jitter_fs = {noise.period_jitter(figures['dco_c_s'], 1 / figures['f0_hz']) * 1e15:.2f}")
    print(f"tdc_rms_s = {figures['tdc_rms_s']:.4e} (tap {figures['tdc_tap_sigma_v'] * 1e3:.3f} mV,"
          f" {figures['tdc_slope_v_per_s'] * 1e-12:.4f} V/ps, {TDC_STAGES} stages)")
    print(f"tdc_step_s = {figures['tdc_step_s']:.4e}")
    print(f"ref_rms_s = {figures['ref_rms_s']:.4e} (input figure, not a measurement)")

    transfer = loop_transfer(figures)
    print(f"transfer: linear z-domain closed loop of the reference-cycle model at N = {N_OUT},"
          f" Kp {KP[0]}/2^{KP[1]}, Ki {KI[0]}/2^{KI[1]}")
    bw, peak = loop_model.bandwidth(figures["t_fine_s"], figures["tdc_step_s"], N_OUT,
                                    loop_model.gain(*KP), loop_model.gain(*KI))
    if bw is None:
        raise BudgetError("the loop is unstable with these gains")
    print(f"loop bandwidth {bw / 1e6:.2f} MHz, peaking {peak:.2f} dB (model)")
    jitter, shares = noise.jitter_rms_s(noise.budget_sources(figures), transfer)
    for name, share in shares.items():
        print(f"share {name} = {share * 100:.1f} % ({jitter * math.sqrt(share) * 1e12:.3f} ps)")
    print(f"jitter_rms_ps = {jitter * 1e12:.3f} (estimate, 10 kHz to 100 MHz)")
    for label, count in figures["singular_steps"].items():
        print(f"{label}: {count} singular-matrix warnings inside gmin stepping, every analysis completed")
    for label, seconds in figures["cpu_s"].items():
        print(f"cpu {label} = {seconds:.0f} s")
    print(f"cpu_total_s = {sum(figures['cpu_s'].values()):.0f}")
    if args.plot:
        plot(args.plot, figures, transfer, corner.name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, loop.SimulationError, ValueError, RuntimeError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
