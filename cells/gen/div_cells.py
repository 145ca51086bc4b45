#!/usr/bin/env python3
"""Divider and retime leaf cells: python3 cells/gen/div_cells.py [folder]."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
from xschem_cell import Cell, generate  # noqa: E402

GEN = Path(__file__).resolve().relative_to(ROOT).as_posix()
CELLS = []


def add(name, ports, devices, extra_caps=()):
    """ports: [(name, 'in'|'out')]; devices: [(name, 'n'|'p', nfin, d, g, s, reason)]."""
    c = Cell(name, [p for p, k in ports if k == "in"], [p for p, k in ports if k == "out"],
             generator=GEN)
    for device in devices:
        c.fet(*device)
    for line in extra_caps:
        c.load(line)
    CELLS.append(c)


def inv(p, n, a, y, fp, fn, why_p, why_n):
    return [(p, "p", fp, "vdd", a, y, why_p), (n, "n", fn, y, a, "vss", why_n)]


# inverter pair: clock input, output drivers
buf = inv("N1", "N2", "in", "inb", 1, 1, "one fin, light load on the source", "one fin, light load on the source") + \
      inv("N3", "N4", "inb", "out", 3, 3, "three fins, fanout about 4", "matched to the pull-up")
add("snp_div_buf", [("in", "in"), ("out", "out")], buf)

add("snp_div_inv", [("in", "in"), ("out", "out")],
    inv("N1", "N2", "in", "out", 1, 1, "one fin, light input load", "matched to the pull-up"))

ckgen = inv("N1", "N2", "in", "inb", 1, 1, "one fin, light input load", "matched to the pull-up") + \
        inv("N3", "N4", "inb", "ck", 3, 3, "drives 16 to 22 fins", "matched to the pull-up") + \
        inv("N5", "N6", "ck", "ckb", 3, 3, "drives 16 to 18 fins", "matched to the pull-up")
add("snp_div_ckgen", [("in", "in"), ("ck", "out"), ("ckb", "out")], ckgen)

tspc = [
    ("N1", "p", 2, "vdd", "d", "n1", "two in series, doubled"),
    ("N2", "p", 2, "n1", "ck", "x", "two in series, doubled"),
    ("N3", "n", 1, "x", "d", "vss", "single pull-down"),
    ("N4", "p", 1, "vdd", "ck", "y", "precharge, small clock load"),
    ("N5", "n", 2, "y", "x", "n2", "fast evaluate, two in series"),
    ("N6", "n", 2, "n2", "ck", "vss", "fast evaluate, two in series"),
    ("N7", "p", 2, "vdd", "y", "qn", "output rise sets clock-to-output"),
    ("N8", "n", 2, "qn", "ck", "n3", "two in series, doubled"),
    ("N9", "n", 2, "n3", "y", "vss", "two in series, doubled"),
]
add("snp_div_tspc", [("d", "in"), ("ck", "in"), ("qn", "out")], tspc)

psc = inv("N1", "N2", "ab", "a", 2, 2, "drives da and db", "matched to the pull-up") + [
    ("N3", "p", 1, "vdd", "rstb", "da", "reset only, static"),
    ("N4", "p", 2, "vdd", "a", "u1", "two in series, doubled"),
    ("N5", "p", 2, "u1", "b", "da", "two in series, doubled"),
    ("N6", "p", 2, "u1", "m", "da", "two in series, doubled"),
    ("N7", "n", 2, "da", "rstb", "w1", "three in series, doubled"),
    ("N8", "n", 2, "w1", "a", "vss", "toggle path, doubled"),
    ("N9", "n", 2, "w1", "b", "w2", "three in series, doubled"),
    ("N10", "n", 2, "w2", "m", "vss", "three in series, doubled"),
    ("N11", "p", 1, "vdd", "a", "db", "unit pull-up"),
    ("N12", "p", 1, "vdd", "rstb", "db", "reset only, static"),
    ("N13", "n", 2, "db", "a", "w3", "two in series, doubled"),
    ("N14", "n", 2, "w3", "rstb", "vss", "two in series, doubled"),
]
add("snp_div_psclogic", [("ab", "in"), ("b", "in"), ("m", "in"), ("rstb", "in"),
    ("a", "out"), ("da", "out"), ("db", "out")], psc)

dff = [
    ("N1", "n", 1, "d", "ckb", "m", "input gate, open while ck low"),
    ("N2", "p", 1, "d", "ck", "m", "input gate, open while ck low"),
    ("N3", "p", 2, "vdd", "rst", "u1", "two in series, doubled"),
    ("N4", "p", 2, "u1", "m", "x", "two in series, doubled"),
    ("N5", "n", 1, "x", "m", "vss", "unit pull-down"),
    ("N6", "n", 1, "x", "rst", "vss", "set forces x low"),
    ("N7", "p", 1, "vdd", "x", "xf", "keeper, unit"),
    ("N8", "n", 1, "xf", "x", "vss", "keeper, unit"),
    ("N9", "n", 1, "xf", "ck", "m", "keeper gate, closed while ck low"),
    ("N10", "p", 1, "xf", "ckb", "m", "keeper gate, closed while ck low"),
    ("N11", "n", 1, "x", "ck", "s", "slave gate, open while ck high"),
    ("N12", "p", 1, "x", "ckb", "s", "slave gate, open while ck high"),
    ("N13", "p", 1, "vdd", "s", "q", "unit pull-up"),
    ("N14", "p", 1, "vdd", "rstb", "q", "set forces q high"),
    ("N15", "n", 2, "q", "s", "w1", "two in series, doubled"),
    ("N16", "n", 2, "w1", "rstb", "vss", "two in series, doubled"),
    ("N17", "p", 1, "vdd", "q", "qf", "keeper, unit"),
    ("N18", "n", 1, "qf", "q", "vss", "keeper, unit"),
    ("N19", "n", 1, "qf", "ckb", "s", "keeper gate, closed while ck high"),
    ("N20", "p", 1, "qf", "ck", "s", "keeper gate, closed while ck high"),
]
add("snp_div_dffs", [("d", "in"), ("ck", "in"), ("ckb", "in"), ("rst", "in"), ("rstb", "in"),
    ("q", "out")], dff)

nxt = inv("N1", "N2", "q0", "c0", 1, 1, "unit", "unit") + \
      inv("N3", "N4", "q1", "c1", 1, 1, "unit", "unit") + \
      inv("N5", "N6", "q2", "c2", 1, 1, "unit", "unit") + \
      [
    # tb = nand(q2, q1), t = c <= 1
    ("N9", "p", 1, "vdd", "q2", "tb", "unit pull-up"),
    ("N10", "p", 1, "vdd", "q1", "tb", "unit pull-up"),
    ("N11", "n", 2, "tb", "q2", "w1", "two in series, doubled"),
    ("N12", "n", 2, "w1", "q1", "vss", "two in series, doubled"),
] + inv("N13", "N14", "tb", "t", 2, 2, "fanout of six gates", "matched to the pull-up") + [
    # d0 = not(t n1 + tb q0)
    ("N15", "p", 2, "vdd", "t", "u0", "two in series, doubled"),
    ("N16", "p", 2, "vdd", "n1", "u0", "two in series, doubled"),
    ("N17", "p", 2, "u0", "tb", "d0", "two in series, doubled"),
    ("N18", "p", 2, "u0", "q0", "d0", "two in series, doubled"),
    ("N19", "n", 1, "d0", "t", "v0", "unit stack, not critical"),
    ("N20", "n", 1, "v0", "n1", "vss", "unit stack, not critical"),
    ("N21", "n", 1, "d0", "tb", "v1", "unit stack, not critical"),
    ("N22", "n", 1, "v1", "q0", "vss", "unit stack, not critical"),
    # xn = xnor(c1, c0) = not(c1 q0 + q1 c0)
    ("N23", "p", 2, "vdd", "c1", "u1", "two in series, doubled"),
    ("N24", "p", 2, "vdd", "q0", "u1", "two in series, doubled"),
    ("N25", "p", 2, "u1", "q1", "xn", "two in series, doubled"),
    ("N26", "p", 2, "u1", "c0", "xn", "two in series, doubled"),
    ("N27", "n", 1, "xn", "c1", "v2", "unit stack, not critical"),
    ("N28", "n", 1, "v2", "q0", "vss", "unit stack, not critical"),
    ("N29", "n", 1, "xn", "q1", "v3", "unit stack, not critical"),
    ("N30", "n", 1, "v3", "c0", "vss", "unit stack, not critical"),
    # d1 = not(t n2 + tb xn)
    ("N31", "p", 2, "vdd", "t", "u2", "two in series, doubled"),
    ("N32", "p", 2, "vdd", "n2", "u2", "two in series, doubled"),
    ("N33", "p", 2, "u2", "tb", "d1", "two in series, doubled"),
    ("N34", "p", 2, "u2", "xn", "d1", "two in series, doubled"),
    ("N35", "n", 1, "d1", "t", "v4", "unit stack, not critical"),
    ("N36", "n", 1, "v4", "n2", "vss", "unit stack, not critical"),
    ("N37", "n", 1, "d1", "tb", "v5", "unit stack, not critical"),
    ("N38", "n", 1, "v5", "xn", "vss", "unit stack, not critical"),
    # d2 = not(t n3 + tb c2 (c1 + c0))
    ("N39", "p", 2, "vdd", "t", "u3", "two in series, doubled"),
    ("N40", "p", 2, "vdd", "n3", "u3", "two in series, doubled"),
    ("N41", "p", 2, "u3", "tb", "d2", "two in series, doubled"),
    ("N42", "p", 2, "u3", "c2", "d2", "two in series, doubled"),
    ("N43", "p", 3, "u3", "c1", "u4", "three in series, tripled"),
    ("N44", "p", 3, "u4", "c0", "d2", "three in series, tripled"),
    ("N45", "n", 1, "d2", "t", "v6", "unit stack, not critical"),
    ("N46", "n", 1, "v6", "n3", "vss", "unit stack, not critical"),
    ("N47", "n", 2, "d2", "tb", "v7", "three in series, doubled"),
    ("N48", "n", 2, "v7", "c2", "v8", "three in series, doubled"),
    ("N49", "n", 2, "v8", "c1", "vss", "three in series, doubled"),
    ("N50", "n", 2, "v8", "c0", "vss", "three in series, doubled"),
    # dl = nand(t, n0)
    ("N51", "p", 1, "vdd", "t", "dl", "unit pull-up"),
    ("N52", "p", 1, "vdd", "n0", "dl", "unit pull-up"),
    ("N53", "n", 1, "dl", "t", "v9", "unit stack, not critical"),
    ("N54", "n", 1, "v9", "n0", "vss", "unit stack, not critical"),
    # dz = not(c = 2)
    ("N55", "p", 1, "vdd", "q2", "dz", "unit pull-up"),
    ("N56", "p", 1, "vdd", "c1", "dz", "unit pull-up"),
    ("N57", "p", 1, "vdd", "q0", "dz", "unit pull-up"),
    ("N58", "n", 2, "dz", "q2", "v10", "three in series, doubled"),
    ("N59", "n", 2, "v10", "c1", "v11", "three in series, doubled"),
    ("N60", "n", 2, "v11", "q0", "vss", "three in series, doubled"),
    # dout = nand(zq, b), b arrives last
    ("N61", "p", 2, "vdd", "zq", "dout", "release edge into the output flop"),
    ("N62", "p", 2, "vdd", "b", "dout", "release edge into the output flop"),
    ("N63", "n", 2, "dout", "b", "v12", "two in series, doubled, b nearest the output"),
    ("N64", "n", 2, "v12", "zq", "vss", "two in series, doubled"),
]
add("snp_div_next", [("q0", "in"), ("q1", "in"), ("q2", "in"), ("zq", "in"), ("b", "in"),
    ("n0", "in"), ("n1", "in"), ("n2", "in"), ("n3", "in"),
    ("d0", "out"), ("d1", "out"), ("d2", "out"), ("dl", "out"),
    ("dz", "out"), ("dout", "out")], nxt)

latch = [
    ("N1", "n", 1, "d", "ckb", "m", "input gate, open while ck low"),
    ("N2", "p", 1, "d", "ck", "m", "input gate, open while ck low"),
    ("N3", "p", 2, "vdd", "m", "qb", "drives a gate of the prescaler or output path"),
    ("N4", "n", 2, "qb", "m", "vss", "matched to the pull-up"),
    ("N5", "p", 1, "vdd", "qb", "qf", "keeper, unit"),
    ("N6", "n", 1, "qf", "qb", "vss", "keeper, unit"),
    ("N7", "n", 1, "qf", "ck", "m", "keeper gate, closed while ck low"),
    ("N8", "p", 1, "qf", "ckb", "m", "keeper gate, closed while ck low"),
]
add("snp_div_latch", [("d", "in"), ("ck", "in"), ("ckb", "in"), ("qb", "out")], latch)


# dummies: the clock input pair, loaded by the clock gates it drives in the block
def dummy(name, pfins, nfins, what, wire):
    devs = buf[:] + [
        ("N5", "p", pfins, "vdd", "out", "vdd", f"gate load, pmos clock fins of {what}"),
        ("N6", "n", nfins, "vss", "out", "vss", f"gate load, nmos clock fins of {what}"),
    ]
    devs = [tuple(d[:3]) + tuple("clk" if x == "in" else x for x in d[3:6]) + (d[6],) for d in devs]
    add(name, [("clk", "in")], devs,
        extra_caps=[f"Cw_clock out vss {{{wire}*cscale*wscale}}"])


dummy("snp_div_dummy", 12, 16, "four flops", "0.9f")
dummy("snp_div_rtdummy", 3, 4, "one flop", "0.45f")

# replica of clk -> fb_div for the race's reference side: input pair, the output flop's
# rising path with its data input held at the value that makes fb_div rise, output pair
rep = [
    ("N1", "p", 1, "vdd", "in", "inb", "as the divider clock input"),
    ("N2", "n", 1, "inb", "in", "vss", "as the divider clock input"),
    ("N3", "p", 3, "vdd", "inb", "ck", "as the divider clock input"),
    ("N4", "n", 3, "ck", "inb", "vss", "as the divider clock input"),
    ("N5", "p", 9, "vdd", "ck", "vdd", "gate load, the other flops' pmos clock fins"),
    ("N6", "n", 12, "vss", "ck", "vss", "gate load, the other flops' nmos clock fins"),
    ("N7", "p", 2, "vdd", "vss", "n1", "as the output flop, data low"),
    ("N8", "p", 2, "n1", "ck", "x", "as the output flop"),
    ("N9", "n", 1, "x", "vss", "vss", "as the output flop, data low"),
    ("N10", "p", 1, "vdd", "ck", "y", "as the output flop"),
    ("N11", "n", 2, "y", "x", "n2", "as the output flop"),
    ("N12", "n", 2, "n2", "ck", "vss", "as the output flop"),
    ("N13", "p", 2, "vdd", "y", "qn", "as the output flop"),
    ("N14", "n", 2, "qn", "vdd", "n3", "held on so qn also falls, rise path unchanged"),
    ("N15", "n", 2, "n3", "y", "vss", "as the output flop"),
    ("N16", "p", 1, "vdd", "qn", "qb", "as the output pair"),
    ("N17", "n", 1, "qb", "qn", "vss", "as the output pair"),
    ("N18", "p", 3, "vdd", "qb", "out", "as the output pair"),
    ("N19", "n", 3, "out", "qb", "vss", "as the output pair"),
]
add("snp_div_outrep", [("in", "in"), ("out", "out")], rep,
    extra_caps=["Cw_clock ck vss {0.9f*cscale*wscale}", "Cw_flop qn vss {0.45f*cscale*wscale}"])


def cells():
    return list(CELLS)


if __name__ == "__main__":
    print(" ".join(generate(cells(), sys.argv, ROOT)))
