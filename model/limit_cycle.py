"""DCO-edge model of the SNIPE loop in lock, noiseless: the ph0 edges of its settled limit cycle
and the share of its deterministic jitter that a short window sees.

Times are in seconds and codes in fine LSB; m counts DCO periods (ph0 edges) from fb edge 0 and
k reference cycles. With c0 the fine code whose period is T_REF / N (fraction phi = c0 - 64):

    T(m)   = T_REF / N + t_fine * (f(m) - c0)      ring period at the applied fine code
    tie(m) = t(m) - m T_REF / N                    time-interval error of ph0 edge m
    e[k]   = tie(k N)                              fb is the N-th ph0 edge
    d[k]   = sign(e[k]) * (2 * min(floor(|e[k]| / t_tdc), 16) + 1)
    I[k]   = clamp(I[k-1] - Ki * d[k])             on the falling reference edge, 15 fraction bits
    c[k]   = clamp(I[k] - Kp * d[k])
    w[k]   = floor(32 * c[k]) / 32                 word to the sigma-delta
    clk_sd edges at m = 4 j + s0; w[k] loads at j = floor((k N + N/2 - s0) / 4) + 3
    f      = floor(w) + carry(residue + frac(w))    at each clk_sd edge, residue kept mod 1

A clk_sd edge inside a DCO period splits it between the two codes. s0 is the phase of clk_sd
against fb edge 0, which this model does not take from a deck, so every phase that gives a
distinct run is run (SNIPE model bench, Model).
"""

import math
from collections import deque

import numpy as np

import loop_model
from lock_model import CODE_MAX, FRAC, SD_FRAC, SD_PER_DCO, gain_units, phases

T_REF = loop_model.T_REF
BASE = 64
# From the lock code the integrator walks by Ki an update into its limit cycle; over 40
# fractions at the tt, ss and ff fits every run had settled by 2048 cycles, with limit cycles of
# 32 to 512 reference cycles.
WARMUP = 2048
SETTLED = 1024
# 40 settled fractions, as in DR45
FRACTIONS = (np.arange(40) + 0.5) / 40


def edges(t_fine, t_tdc, n, gains, fraction, s0, cycles):
    """tie(m) of ph0 edges 0 to cycles * N, and the errors and readings of the cycles.

    gains are register fields, scaled by 10/N as the logic scales them; the terms must be
    whole integrator units, where the RTL's cut toward zero is exact.
    """
    loop_model._check(t_fine, t_tdc, n)
    if not (isinstance(fraction, (int, float)) and 0 <= fraction < 1):
        raise ValueError(f"fraction must be in [0, 1), got {fraction!r}")
    if not (0 < s0 < SD_PER_DCO and s0 != int(s0)):
        raise ValueError(f"clk_sd phase s0 must lie between DCO edges in 0..4, got {s0!r}")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ValueError(f"cycles must be a whole number of one or more, got {cycles!r}")
    scale = loop_model.SCALE[n]
    kp = gain_units(gains["kp_m"], gains["kp_s"], scale)
    ki = gain_units(gains["ki_m"], gains["ki_s"], scale)
    c0 = BASE + fraction
    first, share = int(s0), s0 - int(s0)

    integ = round(c0 * 2 ** FRAC)
    word = integ >> (FRAC - SD_FRAC)
    fine, residue = word >> SD_FRAC, 0
    loads = deque()
    tie = np.empty(cycles * n + 1)
    tie[0] = 0.0
    errors, readings = np.empty(cycles), np.empty(cycles, dtype=np.int64)
    for k in range(cycles):
        # TDC on the rising edge, PI update on the falling one
        error = tie[k * n]
        d = loop_model.tdc_reading(error, t_tdc)
        errors[k], readings[k] = error, d
        integ = min(max(integ - ki * d, 0), CODE_MAX)
        code = min(max(integ - kp * d, 0), CODE_MAX)
        loads.append((math.floor((k * n + n / 2 - s0) / SD_PER_DCO) + 3,
                      code >> (FRAC - SD_FRAC)))
        for m in range(k * n, (k + 1) * n):
            area = fine - c0
            if (m - first) % SD_PER_DCO == 0:
                # clk_sd edge at m + share: load, then the modulator
                j = (m - first) // SD_PER_DCO
                if loads and loads[0][0] == j:
                    word = loads.popleft()[1]
                whole = word >> SD_FRAC
                total = residue + (word & 31)
                fine = whole + (total >> SD_FRAC if whole != 127 else 0)
                residue = total & 31
                area = share * area + (1 - share) * (fine - c0)
            tie[m + 1] = tie[m] + t_fine * area
    return tie, errors, readings


def window_pp(tie, n, window):
    """Peak-to-peak TIE of every window of `window` reference periods (window * N edges from a
    fb edge), one a start cycle; the mean that the bench removes does not change it."""
    width = window * n
    starts = range(0, tie.size - width + 1, n)
    return np.array([np.ptp(tie[start:start + width]) for start in starts])


def settled(t_fine, t_tdc, n, gains, fraction, window, warmup=WARMUP, cycles=SETTLED):
    """Settled peak-to-peak TIE, and the least share of it that a window of `window` reference
    periods shows, at worst over the clk_sd phases: the largest settled figure and the smallest
    share. The settled figure is over `cycles` reference cycles after `warmup`."""
    if not (isinstance(window, int) and 1 <= window < cycles):
        raise ValueError(f"window must be 1 to {cycles - 1} reference periods, got {window!r}")
    worst, share = 0.0, 1.0
    for s0 in phases(n):
        tie = edges(t_fine, t_tdc, n, gains, fraction, s0, warmup + cycles)[0][warmup * n:]
        pp = float(np.ptp(tie))
        worst = max(worst, pp)
        if pp > 0:
            share = min(share, float(np.min(window_pp(tie, n, window)) / pp))
    return worst, share


def settled_sweep(t_fine, t_tdc, n, gains, window, fractions=FRACTIONS):
    """settled() over the fractions: the largest settled figure and the smallest share."""
    figures = [settled(t_fine, t_tdc, n, gains, float(f), window) for f in fractions]
    return max(pp for pp, _ in figures), min(share for _, share in figures)
