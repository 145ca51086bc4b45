"""DCO impulse sensitivity for the noise budget: the DCO deck of the dco bench's loads, charge
kicks into the stage nodes in one transient, and the shift of the ring's timing from each kick."""

import numpy as np

import snipe_bench
from snipe_bench import BUFFER, PHASES, SimulationError

# ring start: supply ramp, hold released as in the dco bench
RAMP = 100e-12
HOLD_FALL = 400e-12
EDGE = 15e-12
TMAX = 1e-12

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


class BudgetError(SimulationError):
    pass


def code_levels(band, fine, vdd):
    bits = {f"band{i}": (band >> i) & 1 for i in range(7)}
    bits |= {f"fine{i}": (fine >> i) & 1 for i in range(7)}
    return {pin: bit * vdd for pin, bit in bits.items()}


def dco_deck(corner, title, outfile, segments, tstop, kicks=()):
    """DCO, phase buffers, lane loads and clock dummies as in the dco bench.

    segments are (t_start, band, fine); kicks are (node, t_peak, charge). With kicks the ring
    has a supply source of its own, the same ramp, whose current gives the ring's power.
    """
    vdd = corner.vdd
    lines = [f"* SNIPE noise budget: {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {snipe_bench.ROOT / 'blocks' / 'dco.sp'}", f".include {snipe_bench.ROOT / 'blocks' / 'phbuf.sp'}"]
    ring = "vddr" if kicks else "vdd"
    lines += ["* ramped supply and uic, as in the dco bench",
              f"vsupply vdd 0 pwl(0 0 {RAMP:.12g} {{vdd}})"]
    if kicks:
        lines.append(f"vring vddr 0 pwl(0 0 {RAMP:.12g} {{vdd}})")
    pins = list(code_levels(0, 0, vdd))
    for pin in pins:
        points = snipe_bench.source_points([(t, band, fine) for t, band, fine in segments],
                                         lambda seg, pin=pin: code_levels(seg[1], seg[2], vdd)[pin],
                                         tstop + 1e-9)
        lines += snipe_bench.pwl_lines(f"v_{pin}", f"src_{pin}", points)
        lines += [f"r_{pin} src_{pin} in_{pin} {{200*rscale}}", f"x_{pin} 0 vdd in_{pin} {pin} {BUFFER}"]
    lines += [f"vhold src_hold 0 pwl(0 0 {RAMP:.12g} {{vdd}} {HOLD_FALL:.12g} {{vdd}} "
              f"{HOLD_FALL + EDGE:.12g} 0)",
              "rhold src_hold in_hold {200*rscale}", f"xhold 0 vdd in_hold hold {BUFFER}"]
    lines += ["xdco " + " ".join(pins), f"+ hold {' '.join(PHASES)} {ring} 0 dco"]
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
    vectors = [f"v({node})" for node in (PHASES if kicks else ["ph0"])]
    saves = PHASES + ["iring"] if kicks else ["ph0"]
    if kicks:
        vectors.append("i(vring)")
    lines += ["* KLU and abstol as in the dco bench",
              ".options method=trap klu trtol=2 abstol=1e-10", ".control", "set num_threads=1",
              "set numdgt=12", "save " + " ".join(vectors),
              f"tran {TMAX:.3g} {tstop:.12g} 0 {TMAX:.3g} uic",
              "set wr_singlescale", f"wrdata {outfile} " + " ".join(vectors), "quit", ".endc", ".end"]
    return lines, saves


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
    return {f"{node} {edge}": snipe_bench.crossings(waves["time"], waves[node], level, edge)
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
    power = ring_power(waves, rises, kicks[0][1], period, corner.vdd)
    phases = np.array([kick_phase(rises, t, period) for _, t, _ in kicks])
    h = shifts / np.array([charge for _, _, charge in kicks])
    nodes = np.array([node for node, _, _ in kicks])
    return {"waves": waves, "period": period, "residual": residual, "phases": phases, "h": h,
            "nodes": nodes, "charges": np.array([charge for _, _, charge in kicks]),
            "first_kick": kicks[0][1], "ring_power_w": power}


def ring_power(waves, rises, t_kick, period, vdd, cycles=4):
    """The ring's supply power over whole cycles before the first kick, from its own source."""
    settled = rises[rises < t_kick - period]
    if settled.size < cycles + 1:
        raise BudgetError("too few settled cycles before the first kick for the ring's power")
    start, stop = settled[-cycles - 1], settled[-1]
    time = np.asarray(waves["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise BudgetError("too few samples for the ring's power")
    # the source's current flows into its plus node, so the supply delivers minus it
    current = -np.trapezoid(np.asarray(waves["iring"], dtype=float)[inside], time[inside]) / (
        time[inside][-1] - time[inside][0])
    if not current > 0:
        raise BudgetError(f"the ring draws no supply current ({current:.3e} A)")
    return float(vdd * current)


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
