# Operating point of the DCO fit deck did not converge

The fit deck (dco, eight phbuf with lane loads, divider, retime and the matching dummies, codes from kit buffers) failed its operating point at tt: dynamic and true gmin stepping, source stepping and the transient op all failed, with singular-matrix warnings on internal nodes of the dummy loads and node voltages near 1e13 V in the last iteration. No transient ran (run `fit_bands`, transistors, tt).

Cause: a ring held by its hold pair, TSPC flops with floating dynamic nodes and hundreds of fully-on or fully-off devices leave the DC problem without a well-conditioned solution, and the stepping methods do not find one.

Fix: every loop deck starts with `uic`. The supplies are ideal sources, so the circuit powers up in the first picoseconds, and the hold and restart inputs are held for the first 300 ps so the ring and the divider start from a known state. The same `uic` start is used in the settling and transistor runs, where freqdet restarts the ring before any figure is taken.
