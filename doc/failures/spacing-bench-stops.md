# Spacing bench stopped on the dummies' inner nodes

The first development runs of the spacing bench (`make spacing`, commit 775be72, and two trial sizings of the phase buffer) stopped in the code table with "Timestep too small" after "singular matrix" warnings on an inner node (`#di` or `#t`) of a MOS capacitor in the divider or retime dummies (`n.xtr5.n5#di`, `n.xtd7.n5#di`, `n.xtr3.n6#t`), or at a code edge with "trouble with node band0". tt and ss at wscale 1 ran to their ends; ff at both wire settings and the trial sizings at tt and ss did not. The dco bench holds the same DCO, phase buffers and dummies and runs at every corner.

Cause: the inner drain and thermal nodes of a MOS capacitor whose drain, source and bulk are one net carry almost no conductance of their own, so the matrix there is near singular whenever a large step meets a fast edge. Which step fails depends on the pivot order and the step sequence, so a deck that orders its elements differently, or whose table switches codes at other times, can stop where the dco bench does not.

Attempts, each on a stopped table deck, one change at a time:
1. The dco bench's kit buffers on every code bit, a 2 kΩ source, `rshunt` of 1e8 or 1e9, `gmin` of 1e-10 or 1e-11, the DUT hierarchical in place of flattened: each stopped at the same 73.7 ps of the ff supply ramp.
2. The sparse solver in place of KLU: the ff table ran past the ramp and the hold release; ff at wscale 2 then stopped in its ramp too.
3. The supply at its value from time 0 (no ramp): both ramp stops ran on; a trial sizing then stopped at a code edge of its table at 19.1 ns.
4. A 5 ps step limit in the table in place of 20 ps: that table ran to its end with either solver.

Fix: the sparse solver, the supply and codes at their values from time 0 with `uic` (hold still parks the ring from the first 100 ps to its fall at 400 ps), and a 5 ps step limit in the table (commits 4b8f8fa, 07ed5c3 and 1b83baa). The spacing runs keep their limit of a period over 200.

Result: the run of `make spacing` on commit 1b83baa ran to its end at every corner and both wire settings (DCO page, Phase spacing), and so did the trial sizings of the phase buffer at tt and ss.
