"""Device noise of the DCO ring for the noise budget: the ring's bias points over one cycle,
.noise of the ring devices' drain current, the bank switches' at the ring's harmonics, and .ac
of the stage node's load at each point."""

import concurrent.futures
import contextlib
import math
import re

import numpy as np

import snipe_bench
from noise_isf import PHASES, BudgetError, code_levels

# one run at 64 points holds the runs at 16 and 32 as every fourth and second point
BIAS_POINTS = 64
BIAS_COUNTS = (16, 32, 64)
# noise deck: the density is read as integrals over one band, white and 1/f parts apart
NOISE_BAND = (1e3, 1e9)
CAP_FREQUENCY = 1e9
# cells whose devices share the stage node's drain current
RING_CELLS = ("xs", "xh")
# the bank switches reach the node only through their capacitors, so their noise there rises
# with frequency; it is read at the ring's harmonics, up to what 16 points a cycle resolve
BANK_CELLS = {"xc0": "snp_dco_coarse", "xf0": "snp_dco_fine"}
HARMONICS = 7
WHITE_PARTS = ("id", "rd", "rs", "rg", "igs", "igd", "igb", "igbs", "igbd", "corl")
FLICKER_PART = "1overf"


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
    # a runner that shares its cores hands out slots
    slot = getattr(runner, "slot", contextlib.nullcontext)
    with slot():
        code = runner.launch(label, deck, log)
    text = log.read_text(errors="replace")
    # A singular step inside gmin stepping is a warning when the stepping then completes; a
    # stepping that fails through to its last fallback ends in one of these.
    bad = [line for line in text.splitlines()
           if re.search(r"timestep too small|error|aborted|no such|not available|"
                        r"source stepping failed", line, re.I)]
    if code != 0 or bad or not out.is_file():
        raise BudgetError(f"{label}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    runner.warnings[label] = len(re.findall(r"singular matrix", text, re.I))
    return out.read_text()


def bias_points(waves, level, t_from, period, count=BIAS_POINTS):
    """Node voltages at count points of one settled cycle, from a rising ph0 crossing."""
    rises = snipe_bench.crossings(waves["time"], waves["ph0"], level, "rise")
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
             f".include {snipe_bench.ROOT / 'blocks' / 'dco.sp'}", f".include {snipe_bench.ROOT / 'blocks' / 'phbuf.sp'}",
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


def bank_devices(netlist_text):
    """Noise names of the bank switches on ph0, from the cell netlists."""
    names = []
    for instance, cell in BANK_CELLS.items():
        match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
        if not match:
            raise BudgetError(f"cell {cell} is not in the netlist")
        devices = re.findall(r"^(N\w*)\s", match.group(1), re.M)
        if not devices:
            raise BudgetError(f"cell {cell} has no switch devices")
        names += [f"n.xdco.{instance}.{device.lower()}" for device in devices]
    return names


def point_lines(point, index, analysis):
    """One bias point: the ring sources altered, then the analysis between its markers.

    Every point's plots are destroyed after it, since ngspice slows with each plot it keeps
    (64 points took 170 s with them kept, 32 points 40 s against 5 s).
    """
    return ([f"alter v_{node} = {point[node]:.6g}" for node in PHASES]
            + [f"echo BIAS {index} >> @OUT"] + analysis + [f"echo END {index} >> @OUT", "destroy all"])


def noise_deck(corner, code, points, f0, banks):
    """The DCO's devices with every ring node on an ideal source; .noise of the ph0 current.

    The ph0 source's current goes to v(iout) through a unit CCVS. KLU is left out, since it
    breaks .noise. The phase buffers are in the capacitance deck only: with the ring nodes on
    sources they set neither the ring devices' bias nor the ph0 current of their noise, and at
    ff (-40 C) their chains make the operating point fail near a switching point. A second
    .noise at f0 ... HARMONICS f0 gives the bank switches' densities.
    """
    lines = ["* SNIPE noise budget: drain-current noise at the ring's bias points"]
    lines += ring_lines(corner, code, points)
    lines += ["hsense iout 0 v_ph0 1", "rsense iout 0 1k"]
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    low, high = NOISE_BAND
    harmonics = [f"noise v(iout) v_ph0 lin {HARMONICS} {f0:.8g} {HARMONICS * f0:.8g} 1",
                 "setplot previous"]
    for device in banks:
        harmonics += [f"echo BANK {device} >> @OUT", f"print onoise_{device} >> @OUT"]
    for index, point in enumerate(points):
        lines += point_lines(point, index, [f"noise v(iout) v_ph0 lin 2 {low:.6g} {high:.6g} 1",
                                            "print all >> @OUT"] + harmonics)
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
    # At ff two of 64 points found no operating point in the buffer's chain. A shunt of 1 GOhm
    # on every node adds only a real part to the ph0 current, and the capacitance is its
    # imaginary part (within 1e-5 of the run without it at the other 62 points).
    lines += [".options rshunt=1e9", ".control", "set num_threads=1", "set numdgt=8"]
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
        bank = parse_banks(body, index)
        current = re.search(r"^i\(v_ph0\)\s*=\s*(\S+?),\s*(\S+)\s*$", body, re.M)
        if not current:
            raise ValueError(f"noise output: bias point {index} has no ph0 current")
        capacitance = abs(float(current.group(2))) / (2 * math.pi * CAP_FREQUENCY)
        blocks.append({"white": white, "flicker": flicker, "capacitance": capacitance,
                       "bank": bank})
    return blocks


def parse_banks(body, index, count=HARMONICS):
    """Density (A^2/Hz) of each bank switch at the harmonics, from its printed table."""
    out = {}
    sections = re.split(r"^BANK\s+(\S+)\s*$", body, flags=re.M)
    for device, table in zip(sections[1::2], sections[2::2]):
        rows = re.findall(r"^(\d+)\s+(\S+)\s+(\S+)\s*$", table, re.M)
        try:
            values = [float(value) ** 2 for _, _, value in rows]
            [float(frequency) for _, frequency, _ in rows]
        except ValueError:
            raise ValueError(f"noise output: bank {device} at point {index} is not numeric") from None
        if [int(number) for number, _, _ in rows] != list(range(count)):
            raise ValueError(f"noise output: bank {device} at point {index} has {len(rows)} of"
                             f" {count} harmonics")
        out[device] = np.array(values)
    if not out:
        raise ValueError(f"noise output: bias point {index} gives no bank switch densities")
    return out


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


def device_noise(runner, corner, code, points, f0):
    banks = bank_devices(corner.netlist.read_text())
    # the two decks side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        noise_job = pool.submit(run_text, runner, "noise", noise_deck(corner, code, points, f0, banks))
        cap_job = pool.submit(run_text, runner, "noise_cap", cap_deck(corner, code, points))
        text = join_points(noise_job.result(), cap_job.result(), len(points))
    blocks = parse_noise(text, len(points))
    missing = [d for d in banks if any(d not in block["bank"] for block in blocks)]
    if missing:
        raise BudgetError(f".noise gives no density for bank switches {missing[:3]}")
    devices = sorted(set().union(*(block["white"] for block in blocks)))
    white = {d: np.array([block["white"].get(d, 0.0) for block in blocks]) for d in devices}
    flicker = {d: np.array([block["flicker"].get(d, 0.0) for block in blocks]) for d in devices}
    if not any(np.any(w > 0) for w in white.values()) or not any(np.any(k > 0) for k in flicker.values()):
        raise BudgetError(".noise gives no device noise at the ring node")
    # the switches' bias hardly moves over the cycle, so their noise is taken as stationary
    bank = {d: np.array([block["bank"][d] for block in blocks]) for d in banks}
    capacitance = np.array([block["capacitance"] for block in blocks])
    return white, flicker, bank, capacitance
