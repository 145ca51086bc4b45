"""Block fits on transistors at the corner, shared by the loop bench, the model bench and the
lock-time model: DCO band and fine gain with the divider and retime delays, the TDC step and
the release delay; the restart offset they predict, and a restart run's word and offset. The
model bench's TDC sweep: its parts, their readings and the TDC rows' figures."""

import math
import os

import numpy as np

from snipe_bench import (EDGE, ROOT, SimulationError, block_text, code_bits, control_section,
                         crossings, driver)

F_REF = 312.5e6
T_REF = 1 / F_REF
N = 10
F_TARGET = N * F_REF
RETIME_PHASE = 5
# ref edges: a fast preamble for reset and register writes (r1 to r9), 1 ns for restart and
# park (r10, r11), then the reference period from the release at r11
PREAMBLE_EDGES = 9
PREAMBLE_START = 0.8e-9
PREAMBLE_PERIOD = 0.5e-9
PARK_PERIOD = 1.0e-9
# the sparse solver on the loop's fit decks, as on the model bench's
KLU = True


def clock_points(edges, vdd):
    points = [(0.0, 0.0)]
    periods = np.diff(np.append(edges, edges[-1] + T_REF))
    for rise, period in zip(edges, periods):
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points


def slow_period(band):
    """A DCO period at least as long as the slow corner's, for sizing fit segments."""
    return 1.6 * (100e-12 + 5e-12 * band)


def fit_deck(corner, segments, settle, window):
    """DCO with its real loads, stepping (band, fine) codes in one transient."""
    vdd = corner.vdd
    lines = ["* SNIPE loop fit: DCO periods and divider delay at the corner",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += block_text(["dco", "phbuf", "divider", "retime"])
    lines += ["vsup vdd 0 {vdd}", "vgnd vss 0 0"]

    # hold parks the ring for the first 300 ps; segments are sized for a slow corner
    starts, t = [], 0.4e-9
    for band, fine in segments:
        starts.append(t)
        t += (settle + window) * slow_period(band)
    tstop = t
    levels = {}
    for index, (band, fine) in enumerate(segments):
        bits = code_bits("band", band, 7) | code_bits("fine", fine, 7)
        for pin, bit in bits.items():
            levels.setdefault(pin, []).append(bit)
    for pin, bits in levels.items():
        points, level = [(0.0, bits[0] * vdd)], bits[0]
        for start, bit in zip(starts[1:], bits[1:]):
            if bit != level:
                points += [(start - EDGE / 2, level * vdd), (start + EDGE / 2, bit * vdd)]
                level = bit
        lines += driver(f"b_{pin}", pin, points)
    lines += driver("b_hold", "hold", [(0, vdd), (0.3e-9, vdd), (0.3e-9 + EDGE, 0)])
    lines += driver("b_restart", "restart", [(0, vdd), (0.25e-9, vdd), (0.25e-9 + EDGE, 0)])
    for pin, bit in code_bits("n", N, 4).items():
        lines += driver(f"b_{pin}", pin, [(0, bit * vdd)])

    lines += ["xdco band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5",
              "+ fine6 hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss dco"]
    for k in range(8):
        lines += [f"xpb{k} ph{k} phase{k} vdd vss phbuf", f"Clane{k} phase{k} vss {{200f*cscale}}"]
    lines += ["xdiv ph0 n0 n1 n2 n3 restart fb_div clk_sd vdd vss divider",
              f"xrt fb_div ph{RETIME_PHASE} fb vdd vss retime"]
    lines += [f"xdd{k} ph{k} vdd vss snp_div_dummy" for k in range(1, 8)]
    lines += [f"xrd{k} ph{k} vdd vss snp_div_rtdummy" for k in range(8) if k != RETIME_PHASE]
    nets = ([f"ph{k}" for k in range(8)] + [f"phase{k}" for k in range(8)] + list(levels)
            + ["hold", "restart", "fb_div", "fb", "clk_sd", "n0", "n1", "n2", "n3"])
    lines += [f"Cw_{net} {net} vss {{1f*cscale*wscale}}" for net in nets]
    lines += ["Cl_fb fb vss {1f*cscale}", "Cl_sd clk_sd vss {1f*cscale}"]
    return lines, starts, tstop


def fit_dco(runner, corner):
    """Band and fine gain for F_TARGET from two short transient sweeps on transistors."""
    settle, window = 2, 4

    def periods(label, segments):
        lines, starts, tstop = fit_deck(corner, segments, settle, window)
        lines = control_section(lines, corner, tstop, 4e-12,
                                ["v(ph0)", f"v(ph{RETIME_PHASE})", "v(fb_div)", "v(fb)", "v(hold)"],
                                f"{label}.txt", klu=KLU)
        waves = runner.run(label, lines, ["ph0", "phr", "fb_div", "fb", "hold"], f"{label}.txt")
        edges = crossings(waves["time"], waves["ph0"], corner.vdd / 2, "rise")
        result = []
        bounds = list(starts[1:]) + [tstop]
        for (band, _), start, stop in zip(segments, starts, bounds):
            inside = edges[(edges > start + settle * slow_period(band)) & (edges < stop)]
            if inside.size < 4:
                raise SimulationError(f"{label}: ring not running at {start:.3e} s")
            result.append((inside[-1] - inside[0]) / (inside.size - 1))
        return np.array(result), waves, edges

    # coarse: band sweep at mid fine
    bands = [0, 43, 85, 127]
    coarse, _, _ = periods("fit_bands", [(band, 64) for band in bands])
    target = 1 / F_TARGET
    if not coarse.min() <= target <= coarse.max():
        raise SimulationError(f"{F_TARGET / 1e9:.4f} GHz is outside the band sweep "
                              f"{1 / coarse.max() / 1e9:.3f}..{1 / coarse.min() / 1e9:.3f} GHz")
    band = int(round(np.interp(target, coarse, bands)))

    # fine: both ends and mid at the chosen band, stepping the band while the code is off-centre
    best = None
    for attempt in range(3):
        fine, waves, edges = periods(f"fit_fine{attempt}", [(band, 0), (band, 64), (band, 127)])
        slope = (fine[2] - fine[0]) / 127
        code = (target - fine[0]) / slope
        best = {"band": band, "code": code, "t_fine0": fine[0], "t_fine": slope,
                "t_mid": fine[1], "t_fine127": fine[2]}
        if 12 <= code <= 115:
            break
        # a low fine code asks for a faster band, which is a lower band code
        band = min(max(band + (-1 if code < 12 else 1), 0), 127)
    if not 0 <= best["code"] <= 127:
        raise SimulationError(f"band {best['band']} needs fine code {best['code']:.1f}")

    # divider delay: fb_div rise after the ph0 edge that made it
    div_edges = crossings(waves["time"], waves["fb_div"], corner.vdd / 2, "rise")
    fb_edges = crossings(waves["time"], waves["fb"], corner.vdd / 2, "rise")
    sampling = crossings(waves["time"], waves["phr"], corner.vdd / 2, "rise")
    delays, retime = [], []
    for edge in div_edges[div_edges > 1e-9]:
        before = edges[edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    for edge in fb_edges[fb_edges > 1e-9]:
        before = sampling[sampling < edge]
        if before.size:
            retime.append(edge - before[-1])
    if len(delays) < 2 or len(retime) < 1:
        raise SimulationError("fit: divider or retime gave too few edges")
    # first ph0 edge after the hold release, as a share of the period
    release = crossings(waves["time"], waves["hold"], corner.vdd / 2, "fall")
    if release.size != 1:
        raise SimulationError("fit: hold does not fall once")
    best["start_share"] = float((edges[edges > release[0]][0] - release[0]) / best["t_fine0"])
    best["t_div"] = float(np.median(delays))
    best["t_retime"] = float(np.median(retime))
    best["t_band"] = float((coarse[-1] - coarse[0]) / 127)
    return best


# TDC outputs read this long after each rise, before the fall at half the period
TDC_READ = 0.7e-9


def tdc_deck(corner, offsets):
    """pfd_tdc with ref and fb from kit buffers, fb offset per cycle."""
    vdd = corner.vdd
    period = 1.6e-9
    lines = ["* SNIPE loop fit: TDC step at the corner",
             f".include {corner.header}", f".include {corner.netlist}",
             *block_text(["pfd_tdc"]),
             "vsup vdd 0 {vdd}", "vgnd vss 0 0"]
    rises = 0.5e-9 + period * np.arange(len(offsets) + 1)
    ref_points, fb_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, rise in enumerate(rises[:-1]):
        for points, when in ((ref_points, rise), (fb_points, rise + offsets[index])):
            points += [(when - EDGE / 2, 0), (when + EDGE / 2, vdd),
                       (when + period / 2 - EDGE / 2, vdd), (when + period / 2 + EDGE / 2, 0)]
    lines += driver("b_ref", "ref", ref_points)
    lines += driver("b_fb", "fb", fb_points)
    lines += driver("b_en", "enable", [(0, 0), (0.3e-9, 0), (0.3e-9 + EDGE, vdd)])
    lines += ["xpfd ref fb enable " + " ".join(f"tdc{i}" for i in range(16)) + " sign vdd vss pfd_tdc"]
    lines += [f"Cl_tdc{i} tdc{i} vss {{1.6f*cscale*wscale}}" for i in range(16)]
    lines += ["Cl_sign sign vss {1.6f*cscale*wscale}",
              "Cw_ref ref vss {1f*cscale*wscale}", "Cw_fb fb vss {1f*cscale*wscale}",
              "Cw_en enable vss {1f*cscale*wscale}"]
    return lines, rises, rises[-1]


def fit_tdc(runner, corner):
    """TDC step from a staircase of fb offsets, both signs."""
    offsets = np.array([-70, -45, -25, -12, 8, 20, 33, 47, 61, 75]) * 1e-12
    lines, rises, _ = tdc_deck(corner, offsets)
    # the run ends just after the last reading
    tstop = rises[-2] + TDC_READ + 0.05e-9
    saves = ["v(ref)"] + [f"v(tdc{i})" for i in range(16)] + ["v(sign)"]
    names = ["ref"] + [f"tdc{i}" for i in range(16)] + ["sign"]
    lines = control_section(lines, corner, tstop, 2e-12, saves, "fit_tdc.txt", klu=KLU)
    waves = runner.run("fit_tdc", lines, names, "fit_tdc.txt")
    taps, signs = [], []
    for rise in rises[:-1]:
        when = rise + TDC_READ
        bits = [np.interp(when, waves["time"], waves[f"tdc{i}"]) > corner.vdd / 2 for i in range(16)]
        taps.append(sum(bits))
        signs.append(np.interp(when, waves["time"], waves["sign"]) > corner.vdd / 2)
    taps = np.array(taps)
    signs = np.array(signs)
    wrong = int(np.sum(signs != (offsets > 0)))
    if wrong:
        raise SimulationError(f"fit_tdc: {wrong} wrong sign bits for fb offsets {offsets}")
    # mid-rise reading: |offset| = (taps + 1/2) * step on average
    step = float(np.sum(np.abs(offsets) * (taps + 0.5)) / np.sum((taps + 0.5) ** 2))
    return {"t_tdc": step, "taps": taps.tolist()}


def fit_release(runner, corner):
    """freqdet's delay from the release edge (k + 2) to the fall of hold."""
    vdd = corner.vdd
    edges = PREAMBLE_START + PARK_PERIOD * np.arange(6)
    lines = ["* SNIPE loop fit: release delay at the corner",
             f".include {corner.header}", f".include {corner.netlist}",
             *block_text(["freqdet"]), "vsup vdd 0 {vdd}", "vgnd vss 0 0"]
    lines += driver("b_ref", "ref", clock_points(edges, vdd))
    # arm is seen at edges[1] (edge k), so the release follows edges[3]
    arm = edges[0] + 0.2e-9
    lines += driver("b_arm", "arm", [(0, 0), (arm, 0), (arm + EDGE, vdd),
                                     (arm + PARK_PERIOD, vdd), (arm + PARK_PERIOD + EDGE, 0)])
    lines += driver("b_mode", "mode", [(0, 0)])
    lines += driver("b_div", "fb_div", [(0, 0)])
    lines += driver("b_fb", "fb", [(0, 0)])
    lines += ["xfd ref fb_div fb arm mode restart hold fast in_window valid vdd vss freqdet",
              "Cl_restart restart vss {2f*cscale}", "Cl_hold hold vss {2f*cscale}"]
    lines += [f"Cw_{net} {net} vss {{1f*cscale*wscale}}"
              for net in ("ref", "arm", "mode", "fb_div", "fb", "restart", "hold", "fast",
                          "in_window", "valid")]
    lines += [f"Cg_{net} {net} vss {{0.6f*cscale}}" for net in ("fast", "in_window", "valid")]
    tstop = edges[-1] + 0.5e-9
    lines = control_section(lines, corner, tstop, 4e-12, ["v(ref)", "v(hold)"], "fit_release.txt",
                            klu=KLU)
    waves = runner.run("fit_release", lines, ["ref", "hold"], "fit_release.txt")
    rises = crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    falls = crossings(waves["time"], waves["hold"], vdd / 2, "fall")
    falls = falls[falls > rises[2]]
    if rises.size < 5 or not falls.size:
        raise SimulationError("fit_release: hold did not fall after the release edge")
    release = rises[rises < falls[0]][-1]
    if abs(release - rises[3]) > 1e-12:
        raise SimulationError("fit_release: hold fell after the wrong reference edge")
    return {"t_release": float(falls[0] - release)}


def restart_offset(fit):
    """fb after a restart, less N·T: release, first ph0 edge, retime phase and retime delay."""
    period = 1 / F_TARGET
    return (fit["t_release"] + fit["start_share"] * period + RETIME_PHASE / 8 * period
            + fit["t_retime"])


def restart_fit(code, period, error, t_fine, target=1 / F_TARGET):
    """Word for the target period and the restart offset, from a restart at one fine code.

    The word steps from the code by the period gap over the fitted fine step. The first
    compared error is the offset itself: the preset code reaches the DCO through the
    sigma-delta only about ten DCO periods after the release, so the first cycle runs almost
    wholly at the earlier code and its error hardly depends on the preset.
    """
    for value in (period, error, t_fine):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError("the restart run gave no period or no first error")
    if t_fine <= 0 or period <= 0:
        raise ValueError("fine step and period must be positive")
    return {"word": code + (target - period) / t_fine, "offset": error}


# TDC sweep: one sweep of benches/model_tdc.sp gives the TDC rows and the model's staircase.
# That deck, not tdc_deck, since the rows need its kit-buffered inputs, the logic's loads, the
# full reference period for the settle check and the reading at the falling ref edge, which is
# where the logic reads; the staircase reads the same cycles at the same instant.

TAPS = 16
SETTLE = 300e-12
SWEEP_DECK = ROOT / "benches" / "model_tdc.sp"
FIRST_PS = -126
STEP_PS = 3
SWEEP_CYCLES = 85  # offsets -126 to +126 ps
# counted offsets of each 3 ps part (first index, count); the cycles of a part follow one another
# as in the whole sweep. The sample flops' first clock from their start-up state moves the
# margins by about 0.14 ps and the second by about 0.013 ps, so one cycle runs before a part's own
PARTS = ((0, 29), (29, 28), (57, 28))
WARM_UP = 1
# near zero for the staircase: 1 ps from -9.5 to +9.5 ps (sign threshold and first edges at
# every corner). Inside +-9.5 ps the staircase takes this part alone: on a grid through zero the
# threshold reads half a step off (-0.50 ps at tt, against 0.00 on this one), and the model's
# sigma, which counts the error's mean, moved by 14% with it
ZERO_FIRST_PS = -9.5
ZERO_STEP_PS = 1
ZERO_CYCLES = 20
ZERO_SPAN_PS = 9.5
ZERO_LABEL = "sweep_zero"
# a counted cycle's pin offset against its plan: up to 0.71 ps off at 15 to 40 ps, within
# 0.1 ps inside +-9.5 ps (tt), so a cycle out of place by one step still fails
PLACE_PS = {STEP_PS: 1.0, ZERO_STEP_PS: 0.7}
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
        settled = [np.interp(later + SETTLE, t, wave[name]) for name in BITS + ["v(sign)"]]
        taken = [np.interp(logic, t, wave[name]) for name in BITS + ["v(sign)"]]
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
    """The TDC rows' figures from the 3 ps sweep's records."""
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
    """The deck's .param values for a 3 ps part."""
    warm = warm_up(start)
    return {"first": f"{FIRST_PS + (start - warm) * STEP_PS}p", "cycles": str(count + warm)}


def zero_params():
    """The deck's .param values for the 1 ps part, its warm-up cycle first."""
    return {"step": f"{ZERO_STEP_PS}p", "first": f"{ZERO_FIRST_PS - WARM_UP * ZERO_STEP_PS}p",
            "cycles": str(ZERO_CYCLES + WARM_UP)}


def sweep_parts():
    """Label and .param values of every run of the sweep: the 3 ps parts, then the 1 ps part."""
    parts = {f"sweep{number}": part_params(*part) for number, part in enumerate(PARTS)}
    parts[ZERO_LABEL] = zero_params()
    return parts


def read_part(folder, skip_cycles, vdd):
    """Records of a part's counted cycles, its warm-up cycles left out."""
    t, wave = read_table(os.path.join(folder, "tdc.txt"), NAMES)
    return cycles(t, wave, vdd, skip=1 + skip_cycles)


def check_part(part, number, first_ps, step_ps, count):
    """A part's records against its plan: the count, and each cycle at its planned offset."""
    if len(part) != count:
        raise ValueError(f"part {number}: {len(part)} cycles read, the part has {count}")
    for index, record in enumerate(part):
        planned = (first_ps + index * step_ps) * 1e-12
        if abs(record["offset"] - planned) > PLACE_PS[step_ps] * 1e-12:
            raise ValueError(f"part {number}: cycle {index} at {record['offset'] * 1e12:.2f} ps, "
                             f"planned at {planned * 1e12:.1f} ps")


def join(parts, plan=PARTS):
    """The 3 ps parts' records as one sweep, each part at its planned offsets in order."""
    starts = [start for start, _ in plan]
    ends = [start + count for start, count in plan]
    if starts[0] != 0 or starts[1:] != ends[:-1] or ends[-1] != SWEEP_CYCLES:
        raise ValueError(f"the parts {plan} do not cover the {SWEEP_CYCLES} offsets once in order")
    if len(parts) != len(plan):
        raise ValueError(f"{len(parts)} parts read, the sweep has {len(plan)}")
    records = []
    for number, ((start, count), part) in enumerate(zip(plan, parts)):
        check_part(part, number, FIRST_PS + start * STEP_PS, STEP_PS, count)
        records += part
    return records


def read_sweep(folder, vdd):
    """The 3 ps sweep's records and the 1 ps part's, from the runs of sweep_parts under folder."""
    sweep = join([read_part(os.path.join(folder, f"sweep{number}"), warm_up(start), vdd)
                  for number, (start, _) in enumerate(PARTS)])
    zero = read_part(os.path.join(folder, ZERO_LABEL), WARM_UP, vdd)
    check_part(zero, len(PARTS), ZERO_FIRST_PS, ZERO_STEP_PS, ZERO_CYCLES)
    return sweep, zero


def staircase_records(sweep, zero):
    """The staircase's records: the 1 ps part, and the 3 ps sweep beyond it."""
    return zero + [record for record in sweep if abs(record["offset"]) > ZERO_SPAN_PS * 1e-12]


def readings(records):
    """Pin offsets, tap counts and signs of records, in offset order, as the staircase takes them."""
    ordered = sorted(records, key=lambda record: record["offset"])
    return (np.array([record["offset"] for record in ordered]),
            np.array([sum(record["bits"]) for record in ordered], dtype=int),
            np.array([int(record["sign"]) for record in ordered], dtype=int))


def plot_sweep(records, path, title):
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
