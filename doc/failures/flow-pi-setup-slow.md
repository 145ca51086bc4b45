# Flow: the PI update misses setup by about 3 ns at the slow Liberty

**What happened.** The first run of the stock ORFS asap7 flow on `snipe_ctrl` (flow bench, `--cores 4`, commit ab680ae, RTL of 510f4b0) routed the block, but its worst setup slack after the detailed route is −3001.3 ps at the slow Liberty and −698.7 ps at the fast one (the specification's slack rows ask for no negative slack). Every failing endpoint is a register of the PI update on the falling reference edge: the code and integrator words and both halves of the ping-pong buffer, reached from `tdc[*]`, `tdc_sign` and the gain registers.

**Cause.** The update computes, in half a reference cycle, the thermometer popcount, the products of the magnitude with the gain mantissas and 10/N, the shifts and two subtract-and-clamp steps (SNIPE design review, DR31). Routed, the worst path runs from `tdc[1]` to `u_pi.word_odd[3]` and arrives at 4699 ps against 1698 ps required at the slow Liberty (2433 against 1665 ps at the fast one), with the TDC valid 300 ps after the rising edge.

**Attempts.** The flow's own repair at each stage, at the slow and fast Liberty with a 5% derate:

| Stage | Repair | Worst setup slack (ps) | CPU (s) |
|---|---|---|---|
| floorplan, 45% utilisation | sizing, swaps, unbuffering, all 700 violating endpoints | −3214.7 | 219 |
| after the tree | every endpoint (53), last gasp | −3055.2 | 471 |
| after the global route | every endpoint | −3247.2 | 844 |
| the same at 35% (ab680ae) | worst 5% of the endpoints, no last gasp | −3074.0 after the tree, −3001.3 routed | 138, 152, 313 |

The repair cannot win back a path that is three times too long, and its effort is only CPU.

**Fix.** In the RTL and the flow. The PI update was rebuilt with the gain units registered beside their words and the sums side by side, with no added latency (commit 75b3ede; failure note on the PI's half-cycle timing). The flow was then run again on it:

| Run | Cells, adders | Worst setup slack (ps) |
|---|---|---|
| tree of e79bb7f, `ADDER_MAP_FILE` empty | RVT, ABC | −229.2 after the tree, −366.0 after the global route; stopped there |
| tree of e79bb7f, `ADDER_MAP_FILE` empty, `ASAP7_USE_VT = LVT` | LVT, ABC | +127.0 after the tree, +0.5 after the global route, routed +29.6 at the slow and +112.5 at the fast Liberty, hold +42.5 and +19.2, 0 violations |
| the same with `SETUP_SLACK_MARGIN = 50` | LVT, ABC | +29.7 after the global route; stopped in the detailed route for time |

Commit b0d4211 sets LVT cells and the adders left to ABC in `flow/config.mk`, the second run's settings. The flow bench is outside the sign-off for its CPU (failure note on the flow's CPU), so the rows stay pending with these figures.
