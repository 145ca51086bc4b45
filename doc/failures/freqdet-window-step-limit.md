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
