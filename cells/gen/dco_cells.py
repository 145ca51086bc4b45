#!/usr/bin/env python3
"""DCO and phase-buffer leaf cells: python3 cells/gen/dco_cells.py [folder]."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
from xschem_cell import Cell, generate  # noqa: E402

GEN = Path(__file__).resolve().relative_to(ROOT).as_posix()

# ring stage
NM, NX = 40, 14
# banks: bottom-plate switched, sizes predistorted for the plate parasitic
COARSE = [(1.411, 1), (2.697, 2), (5.262, 4), (10.36, 7), (20.57, 14), (41.00, 28), (81.83, 55)]
FINE = [(0.1311, 1), (0.2066, 1), (0.3380, 1), (0.5780, 1), (1.0343, 1), (1.9517, 2), (3.7765, 4)]
# hold pair
NH = 56
# phase buffer taper
TAPER = [3, 10, 30, 90]


def stage():
    c = Cell("snp_dco_stage", ["ip", "in"], ["op", "on"], generator=GEN)
    why_m = "main drive, sets fmax at ss with wire loads"
    why_x = "latch at 0.35x main, holds phases 45 deg apart"
    c.fet("N1", "p", NM, "op", "ip", "vdd", why_m)
    c.fet("N2", "n", NM, "op", "ip", "vss", why_m)
    c.fet("N3", "p", NM, "on", "in", "vdd", why_m)
    c.fet("N4", "n", NM, "on", "in", "vss", why_m)
    c.fet("N5", "p", NX, "on", "op", "vdd", why_x)
    c.fet("N6", "n", NX, "on", "op", "vss", why_x)
    c.fet("N7", "p", NX, "op", "on", "vdd", why_x)
    c.fet("N8", "n", NX, "op", "on", "vss", why_x)
    return c


def bank(name, bits, prefix, unit, why_n):
    c = Cell(name, [f"{prefix}{k}" for k in range(7)], inouts=["x"], generator=GEN)
    for k, (cap, nf) in enumerate(bits):
        c.cap(f"C{k + 1}", f"{cap}f", "x", f"plate{k}",
              f"delta {unit * 2 ** k:.4g} fF, plate parasitic added")
        c.fet(f"N{k + 1}", "n", nf, f"plate{k}", f"{prefix}{k}", "vss", why_n)
    return c


def hold():
    c = Cell("snp_dco_hold", ["hold", "hold_b"], inouts=["p", "n"], generator=GEN)
    c.fet("N1", "n", NH, "p", "hold", "vss", "beats 40-fin main pmos, p under 0.15 V")
    c.fet("N2", "p", NH, "n", "hold_b", "vdd", "same fins as N1, matched node loads")
    return c


def holdinv():
    c = Cell("snp_dco_holdinv", ["hold"], ["hold_b"], generator=GEN)
    c.fet("N1", "p", 8, "hold_b", "hold", "vdd", "drives 56-fin hold pmos in 6 ps")
    c.fet("N2", "n", 8, "hold_b", "hold", "vss", "matched to N1")
    return c


def buf_chain():
    c = Cell("snp_buf_chain", ["in"], ["out"], generator=GEN)
    nets = ["in", "mid1", "mid2", "mid3", "out"]
    whys = ["small ring load", "taper 3.3", "taper 3", "taper 3, 200 fF edge near 30 ps"]
    for k, nf in enumerate(TAPER):
        c.fet(f"N{2 * k + 1}", "p", nf, nets[k + 1], nets[k], "vdd", whys[k])
        c.fet(f"N{2 * k + 2}", "n", nf, nets[k + 1], nets[k], "vss", "matched to pmos")
    return c


def cells():
    return [stage(),
            bank("snp_dco_coarse", COARSE, "b", 1.25, "ron*C near 9 ps"),
            bank("snp_dco_fine", FINE, "f", 0.055, "ron*C under 16 ps"),
            hold(), holdinv(), buf_chain()]


if __name__ == "__main__":
    print(" ".join(generate(cells(), sys.argv, ROOT)))
