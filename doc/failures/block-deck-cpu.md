# tdc and divider decks over their share of the run time

**What happened.** In the clean-clone CI run of fca3ffa the own block benches took about 2700 s of CPU a corner, against the 1800 s a corner that the architecture (Run time) gives them on the slower machine, about 1390 s on this one. The tdc deck took 1534, 1465 and 1634 s at tt, ss and ff, and the divider deck 828, 859 and 874 s. The aims were 750 s for the tdc deck and 450 s for the divider, with every figure that a row reads unchanged within its tolerance and every row's verdict that of fca3ffa.

## tdc deck

**Cause.** The CPU is in the Newton iterations of the edges, not in the idle time. Matrix load (the 492 devices of the block and the kit buffers) takes 89% of the run, at 5.4 ms an iteration. Each reference cycle takes about 640 accepted and 240 rejected steps, and 400 of the accepted steps fall in the 550 ps after the ref edge, while the start edge runs down the line, the flops resolve, the PFD resets and the line flushes. The 130 steps a cycle at the 20 ps limit between edges take few iterations each. The step control (gear, trtol 0.3) is itself about 0.3 ps from a tighter run. A code edge lies within 0.1 ps of a sweep point often enough that a shift of that size in the margin between a tap and the sample clock moves a reading somewhere in the 85 cycles.

**Short deck.** Six cycles, offsets −100 to +100 ps in 40 ps steps, tt, schematic, through the run pool. The margin shift is the largest change over the taps of a cycle of a tap's crossing time less the sample clock's.

| Setting | Accepted / rejected steps | Newton iterations | CPU (s) | Margin shift against the bench | Against trtol 0.1 |
|---|---|---|---|---|---|
| bench (gear, trtol 0.3, 3.2 ns, PWL sources) | 4289 / 1614 | 19452 | 118 | – | 0.31 ps |
| trtol 0.1 | 5921 / 1957 | 24577 | 122 | 0.31 ps | – |
| 1.6 ns reference from pulse sources | 3710 / 1618 | 18240 | 111 | 0.09 ps | 0.24 ps |
| 1.6 ns, pulse sources, trtol 0.6 | 2959 / 1223 | 14954 | 72 | 0.81 ps | 1.07 ps |

**Attempts.** Each was run through `signoff sim` at tt (schematic) and compared, cycle by cycle, with the bench of 847c6f4 run the same way on the same day (1370 s, every figure that of fca3ffa):

| Attempt | CPU at tt (s) | Readings against 847c6f4 | Figures at tt | Kept |
|---|---|---|---|---|
| 1. Reference at 625 MHz (1.6 ns) from pulse sources, commit 636ede0 | 1338 | one reading moved (6 to 7 taps at +39.2 ps), pin offsets within 0.29 ps | step 5.624, step_min 5.426, range 88.84 ps, DNL 1, one missing code, offset 1.512 ps | no, 2.4% less CPU |
| 2. trtol 0.6 at 312.5 MHz, commit b8e5d04 | 1247 | four readings moved (one tap each, at −84.4, −66.5, +72.4 and +90.3 ps), pin offsets within 0.39 ps | step 5.635, step_min 5.629 (was 5.426), range 88.94 ps, DNL 1, one missing code, offset 1.55 ps | no, step_min moved by 0.2 ps |
| 3. 6 ps sweep (43 or 42 offsets), every other reading of the fca3ffa waveforms, not simulated | about half | – | tt: 5 missing codes (odd offsets), or the line's end not reached (even); ss: 2 or 3 missing codes, bubbles 1 or 0, settle errors 5 or 1; ff: 8 missing codes, or the end not reached | no, verdicts change |

The shorter period is the lever that keeps the readings closest, and it saves almost nothing, since the idle steps that it removes are cheap. A looser step control saves about a tenth at trtol 0.6 and moves readings, so a half would need several times that shift. The sweep needs its 85 offsets. The range reaches the last code edge at ss (115.6 ps), and the 3 ps spacing sets the missing-code, bubble and settle counts.

**Fix.** None. The tdc deck stays as in 847c6f4, about 1400 to 1650 s a corner on this machine against the 750 s aim. The own block benches stay over their share by the tdc deck alone.

## divider deck

**Cause.** The run is held at its step limit (200 steps a clock cycle, no rejected step), and its 280 clock periods hold 184 counted periods, two parks of 3.2 ns (the ring's park of one reference cycle), six short parks, and four clock periods after each restart.

**Attempts.** Through the run pool at tt (schematic):

| Setting | Result |
|---|---|
| 100 steps a cycle, trap, the deck of 847c6f4 | stopped at 46.57 ns on a 2.7e-24 s step at node ck_src, at the first rising edge of the retime clock after the release from a low park. Up to there the delays and margins were within 0.19 ps |
| 100 steps a cycle, gear, shorter schedule | stopped at 14.15 ns at the same kind of edge |
| 100 steps a cycle, trap, pulse clocks, shorter schedule | stopped at 14.15 ns at the same kind of edge (node xdiv.xpb.x) |
| 110 steps a cycle, trap, pulse clocks, shorter schedule | 116250 iterations, 515 s. Delays and margins within 0.16 ps |
| 120 steps a cycle, trap, pulse clocks, shorter schedule (kept) | 120187 iterations, 37491 steps, 511 s. Delays and margins within 0.11 ps |

Below 120 steps a cycle the step limit saves little: the 8 breakpoints of the two clock sources each cycle start a run of short steps, so 120 steps a cycle gave 145 and 110 gave 139.

**Fix.** 120 steps a clock cycle, the two clocks as pulse sources (commit ead6b49), two clock periods (low park) or two and a half (high park) of running clock after each restart where there were four, and short parks of 1.75 periods where there were 2.75. The ratios, the 3.2 ns parks, both counted edges of each ratio and the windows stay, and the run is 258 periods long. Through `signoff sim` (schematic) against the clean-clone run of fca3ffa:

| Corner | cpu_s, fca3ffa | cpu_s, this deck | Largest change of a delay or margin (ps) | retime setup / hold (ps) | replica_error_ps | divider power (µW) |
|---|---|---|---|---|---|---|
| tt | 828 | 580 (511 in a second run through the pool) | 0.11 | 114.91 / 93.19 to 114.83 / 93.23 | 0.35 to 0.35 | 38.105 to 38.107 |
| ss | 859 | 506 | 0.06 | 79.49 / 125.52 to 79.45 / 125.55 | 0.55 to 0.54 | 35.348 to 35.518 |
| ff | 874 | 555 | 0.14 | 137.64 / 72.28 to 137.54 / 72.34 | 0.53 to 0.53 | 41.805 to 41.811 |

The count, clk_sd and retime error counts stay 0 at every corner. The tolerance held is 0.15 ps on the delays and margins, under a tenth of the smallest margin to a limit (the 2 ps replica row). Not met: 506 to 580 s a corner against the 450 s aim. The divider power at ss is 0.5% higher, and no row reads it.

4. The tdc deck at the default `reltol=1e-3` in place of 1e-4, the rest as in 847c6f4, `signoff sim` at tt (schematic): the transient stopped at 0.079 ns, before the first reference edge, with "Timestep too small" at node enable, so the looser tolerance gives no run to compare. Not kept.

## divider deck in parts

**What happened.** The divider deck is one run of 258 clock periods, 506 to 580 s a corner here at ead6b49, and its chain is the whole run.

**Attempt.** The schedule's eight segments run as three transients of the same deck side by side through the run pool: segments 0 to 2 (N = 10, 8, 15), 3 to 5 (9, 14, 11) and 6 to 7 (13, 12), each with the sources shifted to its start (`td` of the PWL sources; the clocks move by whole periods), its own restart, and its windows and the power read as in the whole deck. The whole deck was run beside it at tt (552 s, every figure that of the page's ead6b49 run). `signoff sim` at tt, schematic, the machine shared:

| Run | Start of the second and third runs (clock periods) | Runs' CPU (s) | cpu_s / cpu_chain_s (s) | clk_to_out_ps (min) | Other figures against the whole deck |
|---|---|---|---|---|---|
| whole deck | – | 552 | 552 / 552 | 67.9742 (67.67) | – |
| 1 | 95, 193, a period before each run's first segment | 225, 226, 153 | 603 / 226 | 68.034 (67.668) | every one to the printed digit |
| 2 (as commit 82f0c7f) | 95, 190 | 220, 225, 156 | 601 / 225 | 67.9732 (67.66) | every one to the printed digit |

The clk edge delay takes one of two values, 67.67 and 68.16 ps at tt, by the phase of the clk_sd flops, which restart does not clear, so a run must start where the whole schedule has passed a multiple of four clk edges. Before period 95 it has passed 76, before period 193 155, so the third run of the first attempt saw the other phase at all four of its edges and moved the mean by 0.06 ps. From period 190 (152 edges) every edge is in the whole deck's phase, and the delays of the second and third runs differ from the whole deck's by up to 0.01 ps (68.156 against 68.16 ps), the step grid's share at the edges, which the whole deck shows too from one segment to the next. That moves clk_to_out_ps from 67.9742 to 67.9732 ps and clk_to_out_min_ps from 67.67 to 67.66 ps, neither judged; count, clk_sd and retime errors (0), retime setup and hold (114.829 and 93.23 ps), retime_delay_ps (56.75), replica_error_ps (0.35) and the power (38.107 and 4.5485 µW) are the whole deck's to the printed digit.

The chain is 0.41 of the whole deck; with the whole deck at 802 to 1064 s on the slowest machine (the deck of e4aef0a, SNIPE design review DR25) that is 330 to 440 s, inside the 600 s chain. The total is 9% higher: the runs hold 269 clock periods against 258, and the rest is the machine's load.

At ss (commit 82f0c7f, the whole deck beside it, 514 s) the runs took 210, 213 and 147 s (cpu_s 570, cpu_chain_s 213, 0.41 of the whole deck), every edge was in the whole deck's clk_sd phase, and the error counts (0), retime setup and hold (79.448 and 125.549 ps), replica_error_ps (0.54) and the power (35.5176 and 4.18761 µW) were the whole deck's to the printed digit. Three figures that no row judges moved by the step grid's share: clk_to_out_ps from 101.66 to 101.658 ps, clk_to_out_min_ps from 101.28 to 101.27 ps and retime_delay_ps from 83.88 to 83.89 ps.

**Status.** The divider bench runs in three parts (commit 82f0c7f). Every judged figure holds at tt and ss; the mean and least clk edge delay and the retime delay move by up to 0.01 ps, so the lever misses "every figure to its printed digit" by that much. Not run: ff.
