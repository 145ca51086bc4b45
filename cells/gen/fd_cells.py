#!/usr/bin/env python3
"""Freqdet leaf cells: python3 cells/gen/fd_cells.py [folder]."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
from xschem_cell import Cell, generate  # noqa: E402

GEN = Path(__file__).resolve().relative_to(ROOT).as_posix()


def inv(prefix, a, y, nfin_n, nfin_p, reason_n, reason_p):
    return [(prefix + "p", "p", y, a, "vdd", nfin_p, reason_p),
            (prefix + "n", "n", y, a, "vss", nfin_n, reason_n)]


# parameters tuned by the benches
W_R = "46.4k"  # times rscale
W_CAP_FINS = 4
START_HOLD_FINS = 7
START_PULL_FINS = 5
START_CAP = "10f"

CELLS = {}

CELLS["snp_fd_inv2"] = (["a"], ["y"], inv("N1", "a", "y", 2, 2,
    "two fins, local logic", "matched to nfet on this kit"))

CELLS["snp_fd_inv1"] = (["a"], ["y"], inv("N1", "a", "y", 1, 1,
    "one fin, slow on purpose", "matched to nfet"))

CELLS["snp_fd_inv4"] = (["a"], ["y"], inv("N1", "a", "y", 4, 4,
    "driver, fast edge into 1 fF", "matched to nfet"))

CELLS["snp_fd_inv8"] = (["a"], ["y"], inv("N1", "a", "y", 8, 8,
    "drives the dco's hold pin, 72 fins", "matched to nfet"))

CELLS["snp_fd_nor2"] = (["a", "b"], ["y"], [
    ("N1", "p", "m", "a", "vdd", 4, "series pair, doubled"),
    ("N2", "p", "y", "b", "m", 4, "series pair, doubled"),
    ("N3", "n", "y", "a", "vss", 2, "unit pull-down"),
    ("N4", "n", "y", "b", "vss", 2, "unit pull-down"),
])

CELLS["snp_fd_nand2"] = (["a", "b"], ["y"], [
    ("N1", "p", "y", "a", "vdd", 2, "unit pull-up"),
    ("N2", "p", "y", "b", "vdd", 2, "unit pull-up"),
    ("N3", "n", "y", "a", "m", 4, "series pair, doubled"),
    ("N4", "n", "m", "b", "vss", 4, "series pair, doubled"),
])


def clock_pair():
    return (inv("N1", "clk", "ckb", 2, 2, "local clock, unit", "unit")
            + inv("N3", "ckb", "cki", 2, 2, "local clock, unit", "unit"))


def tgate(prefix, a, b, gate_n, gate_p, reason):
    return [(prefix + "n", "n", b, gate_n, a, 2, reason),
            (prefix + "p", "p", b, gate_p, a, 2, "matched to nfet")]


def tristate(prefix, a, y, on_n, on_p):
    # keeper: weak, overridden by the transmission gate
    return [(prefix + "p1", "p", prefix + "u", a, "vdd", 1, "keeper, min fin"),
            (prefix + "p2", "p", y, on_p, prefix + "u", 1, "keeper, min fin"),
            (prefix + "n2", "n", y, on_n, prefix + "w", 1, "keeper, min fin"),
            (prefix + "n1", "n", prefix + "w", a, "vss", 1, "keeper, min fin")]


# static master-slave flop, rising edge
CELLS["snp_fd_dff"] = (["clk", "d"], ["q"], clock_pair()
    + tgate("N5", "d", "m", "ckb", "cki", "master input, clk low")
    + inv("N7", "m", "mb", 2, 2, "master, unit", "unit")
    + tristate("N9", "mb", "m", "cki", "ckb")
    + tgate("N13", "mb", "s", "cki", "ckb", "slave input, clk high")
    + inv("N15", "s", "q", 2, 2, "slave, drives the output", "unit")
    + tristate("N17", "q", "s", "ckb", "cki"))

# flop with asynchronous reset; the master is forced to the zero state so the
# output stays low when reset falls while clk is high
CELLS["snp_fd_dffr"] = (["clk", "d", "r"], ["q"], clock_pair()
    + inv("N5", "r", "rb", 2, 2, "reset, unit", "unit")
    + tgate("N7", "d", "m", "ckb", "cki", "master input, clk low")
    + [("N9", "p", "mb", "m", "vdd", 2, "master nand, unit"),
       ("N10", "p", "mb", "rb", "vdd", 2, "master nand, unit"),
       ("N11", "n", "mb", "m", "mx", 4, "nand series, doubled"),
       ("N12", "n", "mx", "rb", "vss", 4, "nand series, doubled")]
    + tristate("N13", "mb", "m", "cki", "ckb")
    + tgate("N17", "mb", "s", "cki", "ckb", "slave input, clk high")
    + [("N19", "p", "qx", "s", "vdd", 4, "slave nor series, doubled"),
       ("N20", "p", "q", "r", "qx", 4, "slave nor series, doubled"),
       ("N21", "n", "q", "s", "vss", 2, "slave nor, unit"),
       ("N22", "n", "q", "r", "vss", 2, "slave nor, unit")]
    + tristate("N23", "q", "s", "ckb", "cki"))

# sense-amplifier flop: StrongARM stage and NAND set-reset latch
CELLS["snp_fd_saff"] = (["clk", "d"], ["q", "qb", "done"],
    inv("N1", "d", "db", 2, 2, "complement input, unit", "unit")
    + [("N3", "n", "tail", "clk", "vss", 4, "tail, twice the input pair"),
       ("N4", "n", "x1", "d", "tail", 2, "input pair"),
       ("N5", "n", "x2", "db", "tail", 2, "input pair"),
       ("N6", "n", "x1", "vdd", "x2", 1, "static path after evaluation"),
       ("N7", "n", "sb", "rb", "x1", 2, "latch nmos"),
       ("N8", "n", "rb", "sb", "x2", 2, "latch nmos"),
       ("N9", "p", "sb", "rb", "vdd", 2, "latch pmos"),
       ("N10", "p", "rb", "sb", "vdd", 2, "latch pmos"),
       ("N11", "p", "sb", "clk", "vdd", 1, "precharge, min fin"),
       ("N12", "p", "rb", "clk", "vdd", 1, "precharge, min fin"),
       ("N13", "p", "x1", "clk", "vdd", 1, "precharge, min fin"),
       ("N14", "p", "x2", "clk", "vdd", 1, "precharge, min fin"),
       ("N15", "p", "lq", "sb", "vdd", 2, "set-reset nand"),
       ("N16", "p", "lq", "lqb", "vdd", 2, "set-reset nand"),
       ("N17", "n", "lq", "sb", "u1", 2, "set-reset nand"),
       ("N18", "n", "u1", "lqb", "vss", 2, "set-reset nand"),
       ("N19", "p", "lqb", "rb", "vdd", 2, "set-reset nand"),
       ("N20", "p", "lqb", "lq", "vdd", 2, "set-reset nand"),
       ("N21", "n", "lqb", "rb", "u2", 2, "set-reset nand"),
       ("N22", "n", "u2", "lq", "vss", 2, "set-reset nand")]
    + inv("N23", "lqb", "q", 2, 2, "output, unit", "unit")
    + inv("N25", "lq", "qb", 2, 2, "output, unit", "unit")
    + [("N27", "p", "done", "sb", "vdd", 1, "completion, min fin"),
       ("N28", "p", "done", "rb", "vdd", 1, "completion, min fin"),
       ("N29", "n", "done", "sb", "u3", 2, "completion series"),
       ("N30", "n", "u3", "rb", "vss", 2, "completion series")])

# replica of the ring's hold device and start at one eighth of the ring's
# size; the input carries the gate load of the dco's hold pin
CELLS["snp_fd_start"] = (["h"], ["y"],
    inv("N1", "h", "hb", 8, 8, "as the dco's hold_b inverter", "as the dco's hold_b inverter")
    + inv("N3", "h", "hd", 24, 24, "with N5, the gate load of the 56-fin hold nmos", "gate load")
    + [("N5", "n", "x", "h", "vss", START_HOLD_FINS, "hold nmos, one eighth"),
       ("N6", "p", "x", "vss", "vdd", START_PULL_FINS, "stage pull-up, one eighth")]
    + inv("N7", "x", "xb", 2, 2, "sense, unit", "unit")
    + inv("N9", "xb", "y", 2, 2, "restore edge, unit", "unit"),
    [], [f"Cx x vss {{{START_CAP}*cscale}}"])

# window delay: resistor into gate capacitance, so the corner spread is the
# resistor's and not the devices'
CELLS["snp_fd_wdelay"] = (["a"], ["y"],
    inv("N1", "a", "x", 2, 2, "input stage, as in snp_fd_wmatch", "unit")
    + inv("N3", "n", "z", W_CAP_FINS, W_CAP_FINS, "gate load, sets W with R1", "gate load")
    + inv("N5", "n", "u", 2, 2, "sense the ramp, as in snp_fd_wmatch", "unit")
    + inv("N7", "u", "ub", 2, 2, "restore the edge", "unit")
    + inv("N9", "ub", "y", 2, 2, "output, as in snp_fd_wmatch", "unit"),
    [("R1", "x", "n", W_R, "sets W with the gate load")])

CELLS["snp_fd_wmatch"] = (["a"], ["y"],
    inv("N1", "a", "x", 2, 2, "input stage, as in snp_fd_wdelay", "unit")
    + inv("N3", "x", "u", 2, 2, "as in snp_fd_wdelay", "unit")
    + inv("N5", "u", "ub", 2, 2, "as in snp_fd_wdelay", "unit")
    + inv("N7", "ub", "y", 2, 2, "output, as in snp_fd_wdelay", "unit"), [])



def build(name, spec):
    """spec: inputs, outputs, devices (name, 'n'|'p', d, g, s, nfin, reason),
    resistors (name, plus, minus, value, reason), extra load lines."""
    inputs, outputs, devices = spec[:3]
    resistors = spec[3] if len(spec) > 3 else ()
    extra = spec[4] if len(spec) > 4 else ()
    c = Cell(name, inputs, outputs, generator=GEN)
    for device, kind, d, g, s, nfin, reason in devices:
        c.fet(device, kind, nfin, d, g, s, reason)
    for resistor, plus, minus, value, reason in resistors:
        c.res(resistor, value, plus, minus, reason)
    for line in extra:
        c.load(line)
    return c


def cells():
    return [build(name, spec) for name, spec in CELLS.items()]


if __name__ == "__main__":
    print(" ".join(generate(cells(), sys.argv, ROOT)))
