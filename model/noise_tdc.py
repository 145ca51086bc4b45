"""TDC noise for the noise budget: one tap's output noise at its switching point, and the slope
of an edge through the taps into the sample flop."""

import re

from snipe_bench import BUFFER, EDGE

# TDC: timing noise of one tap at its switching point, once for each stage that switches on the
# way to a decision: 9 from ref to the sampled tap near lock (two buffers, the PFD flop as two,
# the up pair, the start gate, two taps), 8 from fb to the flop's clock, and the flop
TDC_STAGES = 18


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
