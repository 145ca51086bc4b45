# Settling run at ff aborted 162 ps after a reference edge

The settling run at ff (N = 10, 4 ps maximum step, trap) stops with "Timestep too small, timestep = 5e-24: cause unrecorded". In the sign-off run of commit 8d8845c it stopped at 13.7 ns, and in a development run of the bench's settling run alone at 13.6667 ns, both 162 ps after the second compared reference edge (model oscillator with the schematic pfd_tdc, retime and freqdet, ff).

At the last accepted point the step is at its 4 ps limit, no bridge carries an event between 19.94 and 20.07 ns (event print of the bridges' digital nodes), and the nodes that move are the last taps of the TDC line (t15 to t17), the sample flop on tap 16, the sign clock and the model's ph5 and ph1. Every run stops at that same point of the reference cycle, 162 ps after the edge, which is where the line's last taps and the sign clock switch in every cycle.

Attempts at ff, each a development run of the settling run alone with one change, with its figure:
1. Reference from a B source (`pwl(time, ...)`, the same wave through the same 50 ohm and kit buffer), which sets no breakpoints: stopped at 20.0664 ns, again 162 ps after a compared edge, so the reference's breakpoints are not the cause.
2. As 1 with `itl4=40`, with `minbreak=1e-15` (ngspice with XSPICE otherwise merges breakpoints only within 10 times its minimum step, 4e-22 s here) and with `abstol=1e-9`: each stopped at exactly 20.0664 ns after exactly the same 5115 time points, so neither the Newton limit, the breakpoint spacing nor the current tolerance moves a single step.
3. An 8 ps maximum step, with either reference source: stopped at 0.068 ns at ff and 0.131 ns at tt, before the reset.

Every input of the logic's bridges (the TDC taps, sign, fast, in_window, valid, clk_sd, ref and rst_n) sits within 0.1 mV of a rail at the last four time points, so no bridge input hovers at its threshold either.

4. KLU in place of SPARSE (`.options klu`): stopped at 13.6667 ns after the same 3655 output points as SPARSE, so the linear solver is not the cause either.
5. The same deck with every node saved from 13.3 ns: the last accepted point, at the 4 ps limit, has tap 17 of the TDC line falling by 0.41 V and tap 16 rising by 0.31 V within that one step, with the retime flop's clock inverter and the sign clock switching beside them.
6. Gear with the tdc bench's settings (`trtol=0.3 reltol=1e-4`): about 3.6 times slower than trap (5.4 ns in 180 s), stopped unfinished.
7. Gear at the default settings: ran past 13.67 and 20.07 ns to 24 ns, but its compared fb edges lie 0.2 to 0.4 ps from trap's over the cycles both reached.
8. Trap with `trtol=0.3`: ran to 24 ns, with its compared fb edges within 0.013 ps of trap's at the default trtol. Between 13.60 and 13.67 ns it took 2.1 to 2.6 ps steps where trap took 4 ps, and over the run 5% more time points (266 against 254 a nanosecond).

Cause: the reported step, 5e-24 s, is an eighth of ngspice's minimum step (1e-11 of the 4 ps maximum), so Newton failed at every step from 4 ps down to the minimum after that last accepted point. Trap's truncation-error control, at the trtol of 1 that ngspice sets with XSPICE devices, had let a whole edge of the TDC line's last taps into one 4 ps step, and from that point no smaller step converged. The taps switch at that point of every cycle, and the run stops where another fast edge (here the retime clock from the model's ph5) falls into the same step.

Fix: the decks with the model oscillator (the settling run and its restart fit) set `trtol=0.3`, so that the step shrinks across the taps' edges and nowhere else. The circuit is unchanged.

Result: the ff settling run of the present bench (56 compared cycles, 188 ns, development run of commit ddd6dfd) ran to its end in 1590 s of CPU and settled, its integrator still over its last 16 cycles and its errors within -1.1 to -2.2 ps (Loop bench: earlier runs, Settling runs with the earlier settled test).

## Again at 227.9 ns, with GAIN's word in the settling run

In the clean-clone `.ci/run` of commit fca3ffa the ff settling run (GAIN's reset word 0x347A in both registers, 40 ps start, 329 ns planned, `trtol=0.3`, 4 ps steps) stopped with "Timestep too small; time = 2.27871e-07, timestep = 5e-24: cause unrecorded". The bench caught it, printed no settling figures and reported `locked` 0, although its transistor run held lock. The change of gains moved the run's trajectory, and another pair of fast edges met in one step, as in the cause above.

Attempts, each the same deck from that CI run, run outside the bench with one change:
1. `trtol=0.2`: ran to its end at 329 ns (89,855 output points) and passed the bench's settled test over its last 16 updates (readings 8 late and 8 early, trend 0.03 ps a cycle, integrator move 0, worst error 1.5 ps).
2. a 3.5 ps step limit with `trtol=0.3`: ran to its end (98,764 output points) and settled (readings 7 late and 9 early, move 0.014 LSB, worst error 0.96 ps).

Each took about 50 minutes of CPU beside the CI run; the CI run's deck had 60,679 points when it stopped at 227.9 ns. The settled test was applied to each run's whole stretch of compared edges, read from its waveforms outside the bench.

Fix: `trtol=0.2` on the settling decks (the settling run and its model restart fit), the cheaper of the two; the transistor decks keep 0.3. With it, and the settling run on the logic's reset words (failure note on the loop bench's CPU, attempt 27), development runs of the settling run alone at tt, ss and ff ran to their ends and settled at their first lengths (52, 88 and 100 cycles). At tt the model restart fit's word moved from 62.2398 to 62.1831 against `trtol=0.3` in the run of fca3ffa, and its period from 319.943 to 319.956 ps.
