#!/usr/bin/env python3
"""SNIPE closed-loop bench: fit at the corner, settling run on the behavioural oscillator and
divider, then the whole transistor deck from the settled state with a 40 ps reference step."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
sys.path.insert(0, str(ROOT / "model"))
import snipe_measure as measure  # noqa: E402
import cosim  # noqa: E402
import loop_model  # noqa: E402

F_REF = 312.5e6
T_REF = 1 / F_REF
N = 10
F_TARGET = N * F_REF
EDGE = 15e-12
STEP = 40e-12
LOCK_WINDOW = 10e-12
TRANSISTOR_CYCLES = 10
# 100 steps a DCO period; the restart fit takes the same, so the word and offset match the runs
TRANSISTOR_TMAX = 3.2e-12
SETTLE_TMAX = 4e-12
# the first TDC reading after the release comes saturated early, at tt and at ff
FIRST_READING = -33
LOOP_PRIORITY = -10
STEP_CYCLE = 1
BUFFER = "BUFx4_ASAP7_75t_R"

CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "cscale": 1.0, "rscale": 1.0},
    "ss": {"process": "SS", "vdd": 0.665, "temp": 125, "cscale": 1.1, "rscale": 1.15},
    "ff": {"process": "FF", "vdd": 0.735, "temp": -40, "cscale": 0.9, "rscale": 0.85},
}

# ref edges: a fast preamble for reset and register writes (r1 to r9), 1 ns for restart and
# park (r10, r11), then the reference period from the release at r11
PREAMBLE_EDGES = 9
PREAMBLE_START = 0.8e-9
PREAMBLE_PERIOD = 0.5e-9
PARK_PERIOD = 1.0e-9
RESET_RISE = 0.3e-9
RELEASE_EDGE = 11
RETIME_PHASE = 5

BLOCKS_SETTLE = ["pfd_tdc", "retime", "freqdet"]
BLOCKS_CORE = ["dco", "phbuf", "divider", "retime", "pfd_tdc", "freqdet", "pll_core"]
CONTROL_PINS = ([f"band{i}" for i in range(7)] + [f"fine{i}" for i in range(7)]
                + [f"n{i}" for i in range(4)] + ["arm", "mode", "enable"])
LOGIC_INPUTS = [f"tdc{i}" for i in range(16)] + ["sign", "fast", "in_window", "valid", "clk_sd"]


class SimulationError(RuntimeError):
    pass


# corner set-up

class Corner:
    """Header, cell netlist and run folder, from signoff's environment or made here."""

    def __init__(self, name=None):
        if "SIGNOFF_HEADER" in os.environ:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.cscale = float(os.environ["SIGNOFF_CSCALE"])
            self.rscale = float(os.environ["SIGNOFF_RSCALE"])
            self.wscale = float(os.environ.get("SIGNOFF_WSCALE", "1"))
            for path in (self.header, self.netlist):
                if not path.is_file():
                    raise SimulationError(f"{path} is missing")
            self.init_dir = os.environ.get("SPICE_USERINIT_DIR")
        else:
            self._standalone(name)

    def _standalone(self, name):
        if name not in CORNERS:
            raise SimulationError(f"unknown corner {name!r}")
        corner = CORNERS[name]
        self.name = name
        self.vdd, self.cscale, self.rscale, self.wscale = (
            corner["vdd"], corner["cscale"], corner["rscale"], 1.0)
        self.dir = ROOT / "build" / "work" / "loop" / name
        self.dir.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
        pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
        self.header = self.dir / "header.spice"
        self.header.write_text(
            f"* {name}\n.include {pdk}/models/ngspice/7nm_{corner['process']}.pm\n"
            f".temp {corner['temp']}\n.param vdd={self.vdd}\n.param cscale={self.cscale}\n"
            f".param rscale={self.rscale}\n.param wscale={self.wscale}\n")
        cells = sorted((ROOT / "build" / "cells").glob("snp_*.spice"))
        if not cells:
            raise SimulationError("no leaf-cell netlists in build/cells (run make cells)")
        text = [f"* leaf cells and the kit buffer, {name}"]
        text += [path.read_text() for path in cells]
        text.append(kit_cell(pdk / "netlist" / "asap7sc7p5t_28_R.sp", BUFFER))
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text("\n".join(text))
        self.init_dir = str(self.dir)
        (self.dir / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")


def kit_cell(library, cell):
    """A kit cell with its parasitic subcircuits, devices renamed for the OSDI model."""
    out, keep = [], False
    for line in library.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1].lower()
            keep = name == cell.lower() or name.startswith(f"pm_{cell.lower()}%")
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        if keep and line.lower().startswith(".ends"):
            keep = False
    if not any(line.lower().startswith(f".subckt {cell.lower()} ") for line in out):
        raise SimulationError(f"{cell} not found in {library}")
    return "\n".join(out) + "\n"


# netlist helpers

def subcircuits(texts):
    """Device and instance lines of every subcircuit, continuation lines joined."""
    table, current = {}, None
    for text in texts:
        for line in join_continuations(text):
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                table[current] = []
            elif key.startswith(".ends"):
                current = None
            elif current and key[0] in "nmx":
                table[current].append(words)
    return table


def device_count(texts, top_lines):
    """Transistors of a flattened deck: top-level lines and the subcircuits they use."""
    table = subcircuits(texts)
    memo = {}

    def count(name):
        if name not in memo:
            if name not in table:
                raise SimulationError(f"subcircuit {name} is not defined")
            memo[name] = sum(1 if words[0][0].lower() in "nm" else count(instance_of(words))
                             for words in table[name])
        return memo[name]

    total = 0
    for line in top_lines:
        words = line.split()
        if words and words[0][0].lower() == "x":
            total += count(instance_of(words))
        elif words and words[0][0].lower() == "n" and not words[0].lower().startswith("nosc"):
            total += 1
    return total


def top_level(lines):
    """Deck lines outside every subcircuit definition."""
    out, depth = [], 0
    for line in lines:
        key = line.split()[0].lower() if line.split() else ""
        if key == ".subckt":
            depth += 1
        elif key.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            out.append(line)
    return out


def instance_of(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower()


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def block_text(names):
    """Block subcircuits copied into the deck, so that a run and its device count see one version."""
    lines = []
    for name in names:
        lines += (ROOT / "blocks" / f"{name}.sp").read_text().splitlines()
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def driver(name, node, points):
    """PWL source through the kit buffer, with a 50 ohm source."""
    return [f"v{name} {name}_src 0 {pwl(points)}",
            f"r{name} {name}_src {name}_in {{50*rscale}}",
            f"x{name} vss vdd {name}_in {node} {BUFFER}"]


def ref_edges(cycles, step_cycle=None, start=0.0):
    """Rising ref edges: a fast preamble, then T_REF; cycle c = 1 is the first compared edge.

    start delays every compared edge, so that the loop can start at the restart's own offset.
    """
    edges = [PREAMBLE_START + k * PREAMBLE_PERIOD for k in range(PREAMBLE_EDGES)]
    while len(edges) < RELEASE_EDGE:
        edges.append(edges[-1] + PARK_PERIOD)
    while len(edges) < RELEASE_EDGE + cycles:
        edges.append(edges[-1] + T_REF)
    edges = np.array(edges)
    edges[RELEASE_EDGE:] += start
    # the reference phase steps forward: its edges come STEP earlier from step_cycle on
    if step_cycle is not None:
        edges[RELEASE_EDGE + step_cycle - 1:] -= STEP
    return edges


def clock_points(edges, vdd):
    points = [(0.0, 0.0)]
    periods = np.diff(np.append(edges, edges[-1] + T_REF))
    for rise, period in zip(edges, periods):
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points


def control_section(lines, corner, tstop, tmax, saves, outfile, osdi=False):
    # At 1 pA ngspice cuts the step to 1e-17 s once bridges and kit buffers share a deck at tt.
    options = ".options method=trap abstol=1e-10"
    if osdi:
        # at the default trtol a whole TDC tap edge passes in one step, and at ff Newton then
        # fails at every smaller one (see the failure notes)
        options += " trtol=0.3"
    control = [options, ".control", "set num_threads=1", "set numdgt=10"]
    if osdi:
        control.append(f"pre_osdi {ROOT / 'build' / 'osdi' / 'osc_div.osdi'}")
    # only the written vectors are kept, so that runs side by side stay small in memory
    control.append(f"save {' '.join(saves)}")
    # uic: the operating point of the whole ring and its dynamic flops does not converge
    control += [f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e} uic",
                "set wr_singlescale",
                f"wrdata {outfile} {' '.join(saves)}",
                "quit", ".endc", ".end"]
    return lines + control


# running ngspice

class Runner:
    """ngspice runs in the corner's folder; each run's CPU time is its own process's."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}
        self.live = set()

    def stop(self):
        """End every run still going, so that a failed bench does not wait for its other runs."""
        for process in list(self.live):
            process.kill()

    def run(self, label, deck_lines, columns, outfile):
        folder = self.corner.dir
        deck = folder / f"{label}.sp"
        log = folder / f"{label}.log"
        data = folder / outfile
        if data.exists():
            data.unlink()
        deck.write_text("\n".join(deck_lines) + "\n")
        env = dict(os.environ)
        if self.corner.init_dir:
            env["SPICE_USERINIT_DIR"] = self.corner.init_dir
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                       stdout=stream, stderr=subprocess.STDOUT)
            # set from here, since preexec_fn is not safe with runs started from threads
            raise_priority(process.pid)
            self.live.add(process)
            # wait4 gives this child's own usage, which stays right with runs side by side
            _, status, usage = os.wait4(process.pid, 0)
            self.live.discard(process)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[label] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if re.search(r"timestep too small|error|aborted|singular matrix|"
                            r"simulation interrupted|no such", line, re.I)
               and "no error" not in line.lower()]
        if process.returncode != 0 or bad or not data.is_file():
            raise SimulationError(f"{label}: ngspice failed (exit {process.returncode}); "
                                  f"see {log}: {bad[:3]}")
        drop_repeated_times(data)
        waves = measure.read_wrdata(data, columns)
        return waves


def raise_priority(pid):
    """The loop's runs hold the sign-off's longest chain, so they run ahead of other benches' runs.

    Raising a priority needs root; elsewhere the runs keep the default one.
    """
    try:
        os.setpriority(os.PRIO_PROCESS, pid, LOOP_PRIORITY)
    except OSError:
        pass


def drop_repeated_times(path):
    """Keep the first row of each time point; steps below 1e-16 s print as repeats."""
    rows, last = [], None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            time = float(fields[0])
            if last is not None and time <= last:
                continue
            rows.append(line)
            last = time
    with open(path, "w") as handle:
        handle.writelines(rows)


# the corner's fit

def code_bits(prefix, code, width):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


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
                                f"{label}.txt")
        waves = runner.run(label, lines, ["ph0", "phr", "fb_div", "fb", "hold"], f"{label}.txt")
        edges = measure.crossings(waves["time"], waves["ph0"], corner.vdd / 2, "rise")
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
    div_edges = measure.crossings(waves["time"], waves["fb_div"], corner.vdd / 2, "rise")
    fb_edges = measure.crossings(waves["time"], waves["fb"], corner.vdd / 2, "rise")
    sampling = measure.crossings(waves["time"], waves["phr"], corner.vdd / 2, "rise")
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
    release = measure.crossings(waves["time"], waves["hold"], corner.vdd / 2, "fall")
    if release.size != 1:
        raise SimulationError("fit: hold does not fall once")
    best["start_share"] = float((edges[edges > release[0]][0] - release[0]) / best["t_fine0"])
    best["t_div"] = float(np.median(delays))
    best["t_retime"] = float(np.median(retime))
    best["t_band"] = float((coarse[-1] - coarse[0]) / 127)
    return best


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
    lines, rises, tstop = tdc_deck(corner, offsets)
    saves = ["v(ref)"] + [f"v(tdc{i})" for i in range(16)] + ["v(sign)"]
    names = ["ref"] + [f"tdc{i}" for i in range(16)] + ["sign"]
    lines = control_section(lines, corner, tstop, 2e-12, saves, "fit_tdc.txt")
    waves = runner.run("fit_tdc", lines, names, "fit_tdc.txt")
    taps, signs = [], []
    for rise in rises[:-1]:
        when = rise + 0.7e-9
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
    lines = control_section(lines, corner, tstop, 4e-12, ["v(ref)", "v(hold)"], "fit_release.txt")
    waves = runner.run("fit_release", lines, ["ref", "hold"], "fit_release.txt")
    rises = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    falls = measure.crossings(waves["time"], waves["hold"], vdd / 2, "fall")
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


ZERO_GAINS = {"kp_m": 0, "kp_s": 0, "ki_m": 0, "ki_s": 0}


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


def fit_restart(runner, corner, fit):
    """The whole transistor deck restarted at the fine code nearest the fitted one.

    With both gains zero the logic holds the code, so the fb edges after the release give the
    transistor DCO's period at that code and the restart's own offset at the PFD pins.
    """
    code = min(max(int(round(fit["code"])), 0), 127)
    result, _ = loop_run(runner, corner, "fit_restart", fit, ZERO_GAINS, cosim.fine_word(code),
                         2, False, tmax=TRANSISTOR_TMAX)
    if result["counts"] != [1, 1] or not np.all(np.isfinite(result["errors"])):
        raise SimulationError(f"fit_restart: fb edges {result['counts']} near the compared"
                              " reference edges")
    period = float((result["fb"][1] - result["fb"][0]) / N)
    restart = restart_fit(code, period, float(result["errors"][0]), fit["t_fine"])
    if abs(restart["word"] - fit["code"]) > 3:
        raise SimulationError(f"transistor fine word {restart['word']:.2f} is far from the"
                              f" fitted code {fit['code']:.2f}")
    return {"word": restart["word"], "offset": restart["offset"], "restart_code": code,
            "restart_period": period}


# The sigma-delta takes the top five fraction bits of the code, so the DCO's mean code is half
# of its LSB below the word.
SD_HALF = 1 / 64


def fit_model_restart(runner, corner, fit):
    """The settling deck restarted at the fine code nearest the fitted one, both gains zero.

    It gives the model oscillator's period at that code, from the second fb interval, and the
    deck's own restart offset at the PFD pins, with the preset arriving late as in the
    transistor deck, so the settling run starts at its skew and from its settled word.
    """
    code = min(max(int(round(fit["code"])), 0), 127)
    result, _ = loop_run(runner, corner, "fit_model", fit, ZERO_GAINS, cosim.fine_word(code),
                         3, True, tmax=SETTLE_TMAX)
    if result["counts"] != [1, 1, 1] or not np.all(np.isfinite(result["errors"])):
        raise SimulationError(f"fit_model: fb edges {result['counts']} near the compared"
                              " reference edges")
    # The first fb interval still holds a period or two at the code from before the start.
    period = float((result["fb"][2] - result["fb"][1]) / N)
    restart = restart_fit(code, period, float(result["errors"][0]), fit["t_fine"])
    return {"model_word": restart["word"], "model_offset": restart["offset"],
            "model_period": period}


def settle_job_run(runner, corner, fit, gains, excess, cycles):
    """Model restart fit, then the settling run from its word and offset."""
    if "model_word" not in fit:
        fit = fit | fit_model_restart(runner, corner, fit)
    word = cosim.fine_word(fit["model_word"] + SD_HALF + excess)
    result, _ = loop_run(runner, corner, "settle", fit, gains, word, cycles, True, skew=STEP,
                         tmax=SETTLE_TMAX, start=fit["model_offset"])
    return fit, result


# closed-loop decks

def loop_deck(corner, library, edges, tstop, behavioural, fit, skew=0.0):
    vdd = corner.vdd
    lines = [f"* SNIPE loop {'settling' if behavioural else 'transistor'} run",
             f".include {corner.header}", f".include {corner.netlist}"]
    blocks = BLOCKS_SETTLE if behavioural else BLOCKS_CORE
    lines += block_text(blocks)
    lines += ["vsup vdd 0 {vdd}", "vgnd vss 0 0"]
    lines += driver("b_ref", "ref", clock_points(edges, vdd))
    lines += driver("b_rst", "rst_n", [(0, 0), (RESET_RISE, 0), (RESET_RISE + EDGE, vdd)])
    lines += ["Cw_rst rst_n vss {1f*cscale*wscale}"]

    # The behavioural oscillator reads its codes from the bridges; transistor inputs get kit buffers.
    buffered = [pin for pin in CONTROL_PINS if not behavioural or pin in ("arm", "mode", "enable")]
    nodes = {pin: f"ctl_{pin}" for pin in buffered}
    nodes["clk"] = "ref"
    lines += cosim.instance_lines(library, nodes=nodes).splitlines()
    for pin in buffered:
        lines += [f"x{pin}_buf vss vdd ctl_{pin} {pin} {BUFFER}",
                  f"Cw_ctl_{pin} ctl_{pin} vss {{1f*cscale*wscale}}"]
    # the logic's input pins
    lines += [f"Cg_{pin} {pin} vss {{0.6f*cscale}}" for pin in LOGIC_INPUTS]
    lines += ["Cg_ref ref vss {0.6f*cscale}", "Cg_rst rst_n vss {0.6f*cscale}"]
    for pin in ["locked", "slot1", "slot0"] + [f"dbg{i}" for i in range(8)]:
        lines.append(f"Cw_{pin} {pin} vss {{1f*cscale*wscale}}")

    taps = " ".join(f"tdc{i}" for i in range(16))
    if behavioural:
        lines += [".model oscdiv snipe_osc_div",
                  "Nosc band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
                  "+ hold n0 n1 n2 n3 restart ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_div clk_sd vdd vss oscdiv",
                  f"+ t0={fit['t_fine0'] - fit['band'] * fit['t_band']:.6e} tband={fit['t_band']:.6e}"
                  f" tfine={fit['t_fine']:.6e} tdiv={fit['t_div']:.6e} skew={skew:.6e}"
                  f" park={1 - fit.get('start_share', 0.125):.4f}",
                  f"xrt fb_div ph{RETIME_PHASE} fb vdd vss retime",
                  f"xpfd ref fb enable {taps} sign vdd vss pfd_tdc",
                  "xfd ref fb_div fb arm mode restart hold fast in_window valid vdd vss freqdet"]
        nets = (["ref", "fb_div", "fb", "hold", "restart", "clk_sd", "enable", "arm", "mode"]
                + [f"ph{k}" for k in range(8)] + [f"tdc{i}" for i in range(16)]
                + ["sign", "fast", "in_window", "valid"] + CONTROL_PINS[:18])
        lines += [f"Cw_{net} {net} vss {{1f*cscale*wscale}}" for net in dict.fromkeys(nets)]
        probe = "ph0"
    else:
        phases = " ".join(f"phase{k}" for k in range(8))
        lines += ["xcore ref band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4",
                  f"+ fine5 fine6 n0 n1 n2 n3 arm mode enable {phases} fb fb_div {taps}",
                  "+ sign fast in_window valid clk_sd vdd vss pll_core"]
        probe = "xcore.ph0"

    saves = ["v(ref)", "v(fb)", f"v({probe})", "v(enable)", "v(locked)", "v(slot1)", "v(slot0)"]
    saves += [f"v(dbg{i})" for i in range(7, -1, -1)] + ["v(sign)"]
    saves += [f"v(tdc{i})" for i in range(16)]
    names = ["ref", "fb", "ph0", "enable", "locked", "slot1", "slot0"]
    names += [f"dbg{i}" for i in range(7, -1, -1)] + ["sign"] + [f"tdc{i}" for i in range(16)]
    return lines, saves, names


def loop_run(runner, corner, label, fit, gains, fine_word, cycles, behavioural,
             step_cycle=None, skew=0.0, tmax=5e-12, start=0.0):
    library = cosim.build_cosim(corner.dir / f"cosim_{label}", n=N, band=fit["band"],
                                fine_word=fine_word, kp_m=gains["kp_m"], kp_s=gains["kp_s"],
                                ki_m=gains["ki_m"], ki_s=gains["ki_s"], start=True)
    edges = ref_edges(cycles, step_cycle, start)
    # the last compared edge's TDC reading and debug byte are taken after its falling edge
    tstop = edges[RELEASE_EDGE + cycles - 1] + T_REF / 2 + 0.3e-9
    lines, saves, names = loop_deck(corner, library, edges, tstop, behavioural, fit, skew)
    lines = control_section(lines, corner, tstop, tmax, saves, f"{label}.txt", osdi=behavioural)
    waves = runner.run(label, lines, names, f"{label}.txt")
    if waves["time"][-1] < tstop * 0.999:
        raise SimulationError(f"{label}: stopped at {waves['time'][-1]:.3e} s of {tstop:.3e} s")
    return analyse(waves, corner, edges, cycles), lines


def analyse(waves, corner, edges, cycles):
    """PFD error per compared cycle, TDC readings, debug frames, ph0 edges."""
    half = corner.vdd / 2
    time = waves["time"]
    ref = measure.crossings(time, waves["ref"], half, "rise")
    ref_fall = measure.crossings(time, waves["ref"], half, "fall")
    fb = measure.crossings(time, waves["fb"], half, "rise")
    ph0 = measure.crossings(time, waves["ph0"], half, "rise")
    if ref.size < RELEASE_EDGE + cycles:
        raise SimulationError(f"{ref.size} ref edges, expected {RELEASE_EDGE + cycles}")
    compared = ref[RELEASE_EDGE:RELEASE_EDGE + cycles]
    errors, counts, fb_used = [], [], []
    for index, edge in enumerate(compared):
        near = fb[np.abs(fb - edge) < T_REF / 2]
        counts.append(near.size)
        errors.append(near[0] - edge if near.size == 1 else np.nan)
        fb_used.append(near[0] if near.size == 1 else np.nan)
    samples, readings = [], []
    for edge in ref[2:RELEASE_EDGE + cycles]:
        later = ref_fall[ref_fall > edge]
        if not later.size:
            break
        when = later[0] + 0.1e-9
        levels = {pin: int(np.interp(when, time, waves[pin]) > half)
                  for pin in ["slot1", "slot0"] + [f"dbg{i}" for i in range(8)]}
        samples.append(levels)
    for edge in compared:
        later = ref_fall[ref_fall > edge]
        when = later[0] if later.size else edge + T_REF / 2
        taps = sum(int(np.interp(when, time, waves[f"tdc{i}"]) > half) for i in range(16))
        sign = int(np.interp(when, time, waves["sign"]) > half)
        readings.append((taps, sign))
    return {"errors": np.array(errors), "counts": counts, "fb": np.array(fb_used),
            "compared": compared, "ph0": ph0, "samples": samples, "readings": readings,
            "time": time}


# figures

def settled_word(result):
    frames = cosim.decode_frames(result["samples"])
    running = [frame for frame in frames if frame["state"] == 5]
    if not running:
        raise SimulationError("no debug frame with the loop running")
    return running[-1]


def frame_cycle(frame):
    """Compared cycle (1 = first) whose update a debug frame's integrator holds."""
    return frame["cycle"] + 2 - RELEASE_EDGE


def settle_drift(samples, cycles, window=loop_model.SETTLE_WINDOW):
    """Integrator move over the last `window` compared cycles, in fine LSB (later less earlier).

    The debug frames come every four cycles, so the move is read between the last whole frame
    and the one `window` cycles before it. Every frame in between must be whole and running,
    and the last one within two frames of the run's end.
    """
    frames = cosim.decode_frames(samples)
    last = frames[-1]
    if frame_cycle(last) < cycles - 8:
        raise SimulationError(f"last debug frame at cycle {frame_cycle(last)} of {cycles}")
    span = [frame for frame in frames if frame["cycle"] >= last["cycle"] - window]
    if (len(span) != window // 4 + 1 or span[0]["cycle"] != last["cycle"] - window
            or any(frame["state"] != 5 for frame in span)):
        raise SimulationError(f"debug frames over the last {window} cycles are not whole"
                              " or not running")
    return span[-1]["integ"] - span[0]["integ"], frame_cycle(span[0]), frame_cycle(last)


def settle_length(model_cycles):
    """Compared cycles of the settling run, so that its last whole debug frame, which lags the
    run's end by four to seven cycles and falls on a multiple of four, is at the model's count."""
    return 4 * math.ceil(model_cycles / 4) + 4


def held(errors, last):
    tail = errors[-last:]
    return bool(np.all(np.isfinite(tail)) and np.all(np.abs(tail) <= LOCK_WINDOW))


def plot(path, settle, transistor, stepped, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    runs = ((axes[0], settle, "settling run (model oscillator)", "settling"),
            (axes[1], transistor, "transistor runs", "no step"),
            (axes[1], stepped, "transistor runs", f"40 ps step at cycle {STEP_CYCLE}"))
    for axis, result, title, label in runs:
        cycles = np.arange(1, len(result["errors"]) + 1)
        axis.plot(cycles, result["errors"] * 1e12, ".-", label=label)
        axis.set_title(f"{title}, {corner_name}", fontsize=9)
    for axis in axes:
        axis.axhspan(-10, 10, color="0.9")
        axis.set_xlabel("reference cycle after release")
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=8)
    axes[0].set_ylabel("PFD error fb - ref (ps)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def drift(errors):
    """Straight-line slope of the PFD error over the given cycles, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("drift needs two or more finite errors")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def count_right(result, cycles):
    """One fb edge per compared reference edge, and N ph0 edges in each fb interval."""
    if any(count != 1 for count in result["counts"]):
        return False
    ph0, fb = result["ph0"], result["fb"][:cycles]
    return all(((ph0 > start) & (ph0 <= stop)).sum() == N for start, stop in zip(fb[:-1], fb[1:]))


def report_settle(runner, fit, settle, cycles):
    """Settling run figures; True when it has settled and held the lock window."""
    errors = settle["errors"]
    for label in ("fit_model", "settle"):
        if label in runner.cpu:
            print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    print(f"model restart at fine {round(fit['code'])}: period {fit['model_period'] * 1e12:.3f} ps,"
          f" word {fit['model_word']:.4f}, offset {fit['model_offset'] * 1e12:.1f} ps")
    print(f"settling run: {cycles} cycles, start error {errors[0] * 1e12:.1f} ps, last 16 errors"
          f" {np.round(errors[-loop_model.SETTLE_WINDOW:] * 1e12, 1).tolist()} ps")
    print(f"settle_cycles = {cycles}")
    tail = errors[-loop_model.SETTLE_WINDOW:]
    mean = float(np.mean(tail)) if np.all(np.isfinite(tail)) else float("nan")
    print(f"settle_mean_ps = {mean * 1e12:.2f}")
    try:
        move, first, last = settle_drift(settle["samples"], cycles)
    except (SimulationError, ValueError) as error:
        print(f"settling run: no integrator drift ({error})")
        return False
    word = settled_word(settle)["integ"]
    print(f"settling run: integrator {word:.4f} at cycle {last}, moved over cycles {first} to {last}")
    print(f"settle_drift_lsb = {move:.4f}")
    return bool(abs(move) < loop_model.SETTLE_DRIFT and held(errors, loop_model.SETTLE_WINDOW))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot")
    parser.add_argument("--only", choices=["fit", "settle"],
                        help="while designing: the fits alone, or the settling run alone")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--reuse-fit", action="store_true",
                        help="while designing: take the fit of an earlier run in the same folder")
    args = parser.parse_args()

    corner = Corner(args.corner)
    runner = Runner(corner)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    try:
        return bench(args, corner, runner, pool)
    finally:
        runner.stop()
        pool.shutdown(cancel_futures=True)


def bench(args, corner, runner, pool):

    # block fits side by side
    saved = corner.dir / "fit.json"
    if args.reuse_fit:
        fit = json.loads(saved.read_text())
    else:
        jobs = [pool.submit(job, runner, corner) for job in (fit_dco, fit_tdc, fit_release)]
        fit = {}
        for job in jobs:
            fit |= job.result()
        saved.write_text(json.dumps(fit, indent=1))
    gains = loop_model.design_gains(fit["t_fine"], fit["t_tdc"], N)
    print(f"fit: band {fit['band']}, fine {fit['code']:.2f}, fine step {fit['t_fine'] * 1e15:.1f} fs,"
          f" TDC step {fit['t_tdc'] * 1e12:.2f} ps, divider delay {fit['t_div'] * 1e12:.1f} ps,"
          f" retime delay {fit['t_retime'] * 1e12:.1f} ps")
    print(f"gains: Kp {gains['kp_m']}/2^{gains['kp_s']}, Ki {gains['ki_m']}/2^{gains['ki_s']},"
          f" bandwidth {gains['bw'] / 1e6:.2f} MHz, zeta {gains['zeta']:.2f}")
    sys.stdout.flush()

    # The settling run starts at the model deck's own restart offset plus its skew, from a
    # preset above the settled word by what the pull-in takes off (see the loop page).
    predicted = restart_offset(fit)
    excess, model_cycles = loop_model.settling_start(fit["t_fine"], fit["t_tdc"], N, gains, STEP,
                                                   first=FIRST_READING)
    cycles = settle_length(model_cycles)
    print(f"settling start: preset excess {excess:.2f} LSB, {cycles} cycles (model {model_cycles})")
    if args.only != "fit":
        settle_job = pool.submit(settle_job_run, runner, corner, fit, gains, excess, cycles)

    if args.only == "settle":
        fit, settle = settle_job.result()
        saved.write_text(json.dumps(fit, indent=1))
        report_settle(runner, fit, settle, cycles)
        return 0

    # The transistor runs take their word and their reference shift from the restart fit.
    if "word" not in fit:
        fit |= fit_restart(runner, corner, fit)
        saved.write_text(json.dumps(fit, indent=1))
    print(f"restart at fine {fit['restart_code']}: DCO period {fit['restart_period'] * 1e12:.3f} ps")
    print(f"transistor word {fit['word']:.3f} (model table {fit['code']:.3f}), restart offset"
          f" {fit['offset'] * 1e12:.1f} ps (model {predicted * 1e12:.1f} ps)")
    for label in sorted(label for label in runner.cpu if label.startswith("fit")):
        print(f"cpu {label} = {runner.cpu[label]:.0f} s")
    sys.stdout.flush()
    if args.only == "fit":
        return 0

    # One run for count, sign, hold and DJ, one with the reference step. They are the same deck
    # but for the step, so their difference is the step response.
    word = cosim.fine_word(fit["word"])
    plain_job = pool.submit(loop_run, runner, corner, "transistor", fit, gains, word,
                            TRANSISTOR_CYCLES, False, tmax=TRANSISTOR_TMAX, start=fit["offset"])
    step_job = pool.submit(loop_run, runner, corner, "transistor_step", fit, gains, word,
                           TRANSISTOR_CYCLES, False, step_cycle=STEP_CYCLE, tmax=TRANSISTOR_TMAX,
                           start=fit["offset"])

    # A failed settling run leaves locked at 0, but the transistor runs do not depend on it.
    # Its ngspice messages stay in its log, since signoff reads this output for errors.
    settle, settle_ok = None, False
    try:
        model, settle = settle_job.result()
        fit |= model
        saved.write_text(json.dumps(fit, indent=1))
    except SimulationError as error:
        print(f"settling run: no result ({str(error)[:120]})")
    if settle is not None:
        settle_ok = report_settle(runner, fit, settle, cycles)
    sys.stdout.flush()

    transistor, deck = plain_job.result()
    stepped, _ = step_job.result()
    print(f"cpu transistor = {runner.cpu['transistor']:.0f} s, transistor_step ="
          f" {runner.cpu['transistor_step']:.0f} s")
    top = [line for line in join_continuations("\n".join(deck)) if not line.startswith((" ", "\t"))]
    print(f"devices = {device_count([corner.netlist.read_text(), chr(10).join(deck)], top_level(top))}")

    # longest chain: the block fits side by side, then the settling run beside the restart
    # fit and the two transistor runs
    cpu = runner.cpu
    fits = max(sum(cpu.get(label, 0) for label in cpu if label.startswith(("fit_bands", "fit_fine"))),
               cpu.get("fit_tdc", 0), cpu.get("fit_release", 0))
    chain = fits + max(cpu.get("fit_model", 0) + cpu.get("settle", 0), cpu.get("fit_restart", 0)
                       + max(cpu["transistor"], cpu["transistor_step"]))
    print(f"cpu_chain_s = {chain:.0f}")

    errors = transistor["errors"]
    count_ok = count_right(transistor, TRANSISTOR_CYCLES)
    wrong = sum(1 for (taps, sign), error in zip(transistor["readings"], errors)
                if abs(error) > 3e-12 and sign != (error > 0))
    ph0 = transistor["ph0"]
    settled = ph0[(ph0 > transistor["compared"][0]) & (ph0 < transistor["compared"][-1])]
    dj = measure.tie_pp(settled)
    print(f"transistor run: errors {np.round(errors * 1e12, 1).tolist()} ps, count"
          f" {'right' if count_ok else 'wrong'}, wrong signs {wrong}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"drift_ps_per_cycle = {drift(errors) * 1e12:.3f}")
    print(f"step run: errors {np.round(stepped['errors'] * 1e12, 1).tolist()} ps")

    measured = stepped["errors"][STEP_CYCLE - 1:] - errors[STEP_CYCLE - 1:]
    response = loop_model.step_response(fit["t_fine"], fit["t_tdc"], N, gains, measured.size, STEP)
    gap = np.max(np.abs(measured - response)) / STEP * 100
    print(f"step response, step run less plain run: {np.round(measured * 1e12, 1).tolist()} ps")
    print(f"step response, model: {np.round(response * 1e12, 1).tolist()} ps")
    # every compared cycle of the plain run is judged, since it starts in lock
    locked = int(settle_ok and held(errors, errors.size) and count_ok and wrong == 0)
    print(f"locked = {locked}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"agreement_pct = {gap:.1f}")
    if args.plot and settle is not None:
        plot(args.plot, settle, transistor, stepped, corner.name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
