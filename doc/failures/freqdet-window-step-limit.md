# Window bench at step limits above 4 ps

**What happened.** The window bench spends most of its steps at its 4 ps limit (6036 accepted steps for the first 23.4 ns at tt, against 5850 at the limit), 480 s of CPU at tt (commit 085d7fd). The architecture's 200 steps a cycle allow 16 ps at 312.5 MHz, but no larger limit gave the same figures in runs that finished (schematic runs at tt):

| Run | Result |
|---|---|
| 8 ps or 16 ps limit, as the bench is | stopped at 8.8 ps on a 2e-23 s step in the ref buffer, as the buffers start from zero |
| 16 ps, supply ramped over 100 ps | stopped at 81 ps in the mode buffer |
| 16 ps, 50 Ω source resistors | stopped at 8.8 ps |
| 16 ps, trtol 0.1 until 0.2 ns, then the default | ran the first 23.4 ns in 35 s, but the whole bench stopped at 23.5 ns, on a ref edge |
| 16 ps, gear, trtol 0.1 until 0.2 ns, then the default | whole bench (35 placements) in 195 s, no window error, edges −39.3 and +41.9 ps |
| 8 ps and 16 ps with either method, first 23.4 ns | placements at the pins off the 4 ps run by up to 0.6 ps |

**Cause.** Under `uic` every buffer node starts at zero with the supply at 0.7 V, and the first steps grow to the limit while the buffers' extracted RC nodes are still charging; trap does not damp those fast modes, the same mechanism that stopped the ff run at 4 ps before the damped setting. Gear gets through, but with steps of 6 to 12 ps across the buffers' output edges the crossings that place fb at the pins move by up to 0.6 ps (at 4 ps every placement is the source offset less 1.73 ± 0.07 ps), a third of the 2 ps sweep step, and the gear settings have not been run at ss and ff.

**Fix.** The 4 ps limit and damped trap stay. The sweeps now take 2 ps steps only over 32 to 48 ps, the limits of both edges, and 4 ps steps out to 24 and 60 ps, so the bench places 33 offsets in 35 cycles in place of 45 in 47. At commit 33b3b91 it took 279 s at tt (window_errors 0, edges 38.73 and 41.27 ps against 38.73 and 41.30 ps), and the fault that swaps the window taps still gives window_errors = 3 there. An edge inside the limits is found at the same 2 ps resolution between the same sweep points, and one outside them still fails.

## Attempt 2: step control at a 16 ps limit

**What happened.** Runs of the sign-off decks of the clean-clone run of b2b461f (schematic; the bench is unchanged up to 1cfaa65), each alone under ngspice with only the method line and the step limit changed, against that run's placements at the pins and judgements. The first 12 ns hold placements 0 and +28.4 ps at tt; "steps" are accepted and rejected time points, and Newton iterations follow them.

| Run (tt unless named) | Result |
|---|---|
| gear, trtol 0.3, 16 ps and 8 ps | stopped at 1.13 ns and 39.5 ns on a 2e-23 s step in the ref buffer (`xbref.n_m0_g`) |
| gear, trtol 0.3, reltol 1e-4, KLU (the tdc bench's setting), 16 ps and 8 ps | whole bench, 33 judgements as before, but placements off by up to 0.58 and 0.60 ps, each moved away from zero, and edges 39.03 and 41.71 ps against 38.73 and 41.27 |
| the same at 4 ps, first 12 ns | ref crossing 0.20 ps early and fb 0.22 ps late at steps of 1.5 to 2 ps across the edges: gear's own error, not the limit |
| trap, xmu 0.45, 1 ps, and the tdc bench's gear setting at 1 ps, first 22 ns | within 0.1 ps of the 4 ps run and 0.01 ps of each other |
| trap, xmu 0.45, 8 ps, first 12 ns | crossings 0.3 to 0.5 ps early; with trtol 1 stopped at 10.7 ns |
| trap, xmu 0.45, 16 ps, with or without trtol 1 | stopped at 17 and 30 ps; without `uic` the operating point failed on the same node |
| trap, xmu 0.45, chgtol 1e-17, 16 ps | see below |
| the same with chgtol 3e-17 | 42,939 iterations, placements off by up to 0.50 ps |
| the same with xmu 0.3 | first 12 ns: both crossings 0.25 to 0.5 ps early |

The default chgtol of 1e-14 C is far above the charge on any node of these cells (a few 1e-17 C), so the truncation test never cuts the step at an edge: at 4 ps every step sits at the limit, and at larger limits the edges go through on limit-sized steps. With chgtol 1e-17 the test cuts the step on every edge and the quiet parts run at the limit:

| Corner | Iterations | Accepted, rejected steps | CPU (s) | Largest placement change (ps) | Edges (ps) | Judgements against b2b461f |
|---|---|---|---|---|---|---|
| tt, 4 ps as the bench is | 68,116 | 29,216, 0 | 196 | | 38.73, 41.27 | the same |
| tt | 51,571 | 14,304, 3,163 | 141 | 0.20 | 38.77, 41.445 | the same |
| ss | 45,056 | 12,749, 2,600 | 136 | 0.17 | 43.51, 42.71 | the same |
| ff, 4 ps as the bench is | 67,734 | 29,216, 0 | 187 | | 36.13, 39.87 | the same |
| ff | 57,373 | 15,591, 3,801 | 180 | 0.27 | 36.255, 37.91 | fb at +38.9 ps reads outside |
| ff, the bench at a 1 ps limit | 245,053 | 114,252, 0 | 866 | 0.14 | 36.21, 37.79 | fb at +38.8 ps reads outside |
| tt, window taps swapped | 51,559 | 14,311, 3,152 | 178 | | | window_errors 3 |
| tt, window taps swapped, 4 ps | 68,118 | 29,216, 0 | 212 | | | window_errors 3 |

CPU is from runs on the shared machine, two at a time, and moves with its load; the iterations are the firmer measure. Run side by side at tt, the 4 ps and 16 ps decks took 256 and 184 s.

**Cause.** At ff the late window edge lies within about 0.1 ps of the placement at +38.87 ps. The 4 ps run of b2b461f reads that placement as inside and puts the late edge at 39.87 ps, while the same deck at a 1 ps limit reads it as outside and puts the edge at 37.79 ps, so the figure of b2b461f there is the 4 ps step's, one sweep step off the converged one. The chgtol 1e-17 run agrees with the 1 ps run in all 33 judgements at ff, with placements within 0.20 ps of it. Gear's error at the edges and trap's at limit-sized steps above 4 ps are larger than the placements' spread of ±0.07 ps.

**Fix.** The bench runs damped trap with chgtol 1e-17 at a 16 ps limit, the architecture's 200 steps a cycle. At tt and ss every judgement and the valid count are those of b2b461f and the edges move by 0.04 to 0.175 ps; at ff the late edge moves from 39.87 to 37.91 ps, next to the 1 ps run's 37.79 ps, and the early edge by 0.125 ps. The bench takes 24% fewer Newton iterations at tt and 15% fewer at ff. The fault that swaps the window taps takes 24% fewer at tt and still gives window_errors = 3 there. With the charge floor the 8 and 16 ps runs no longer stop at the start, since the step control holds the first steps short while the buffers charge. At ss the 4 ps bench was not rerun with its counts; its 29,215 time points of b2b461f are the same at every corner.
