# Loop bench chain over its CPU share

The loop bench's longest chain of runs is held to 25 minutes of CPU at its slowest corner. On the machine of this revision ngspice runs about 2.4 times slower than on the one that ran the CI of commit 946767f: the four block fits took 168, 116, 154 and 22 s here against 188 s for all four there.

Attempts, each with its figure at tt:
1. One transistor run of 24 cycles after the settling run, its word taken from the settling run (CI of commit 946767f): 188 + 725 + 1666 s = 43 minutes on the faster machine, about 100 minutes here.
2. Block fits side by side, then the settling run beside a restart fit of the whole transistor deck (2 cycles) and two transistor runs of 11 cycles side by side. In the clean-clone CI run of commit 8d8845c, with the whole sign-off sharing the cores, the bench printed `cpu_chain_s` 3109 s at tt, 2365 s at ss and 3671 s at ff (52, 39 and 61 minutes): 317 s for the two DCO fits in a row at tt, 654 s for the restart fit and 2137 s for the longer transistor run.

Cause: one transistor run of ten compared cycles, the shortest that the two-run form allows, is 39 ns of a 1603-device deck at 2.5 ps steps with the 7 ns preamble. At about 40 s of CPU a nanosecond here, that alone is 26 minutes. The chain can only go under 25 minutes here with a cheaper transistor deck (fewer steps a cycle or a shorter preamble), which the timing figures of the run do not allow yet.

Fix, open: the loop's runs take a raised priority and the sign-off runs twelve benches at once, so that its three corners start first and CI stays inside its limit. The miss stands until the preamble and the step limit have been revisited.

## Against the budget of the architecture, Run time

The budget is 4500 s a corner with a longest chain of 2400 s. The baseline, the bench of commit 085d7fd at tt on this machine with every bench started at once, took 6004 s of user time.

Attempt 3 (commit 25344e7): the transistor runs and both restart fits at 4 ps steps (80 a DCO period, was 3.2 ps), each run stopped once its figures are read (the step run and the restart fits at the compared fb edge, the plain run at its TDC reading), harnesses built once for each set of register values, and a settling start for a 5 ps start spread. Alone on a lightly loaded machine at tt it took 4938 s, chain 1998 s; in the clean-clone `.ci/run` of 25344e7, with the pool holding eight runs on the eight cores, 5849 s at tt (settling 1418 s, transistor runs 1656 and 1590 s, chain 2437 s) and 4999 s at ss. The same decks took 18 to 22% more CPU with every core busy than alone. Figures at tt: locked 1, DJ 1.56 ps (1.72 before), agreement 1.7% (3.7%), start error -0.22 ps (-0.11), drift 0.288 ps a cycle (0.367); at ss: locked 1, DJ 2.69 ps (2.37), agreement 9.7% (12.8%), settled mean -5.45 ps (-4.65). The moves come from the step limit. At ff the transistor restart fit now stops on a collapsed time step at 10.17 ns, so the bench gives no ff figure; at 3.2 ps the restart fit ran and the transistor run stopped at 16.85 ns (see the note on the ff transistor run, whose fix, trtol on the transistor decks, is still open).

Fix, open: the budget is missed at tt by 30%. KLU on the loop decks (about 15% less CPU in a development run at tt) and the settling run's length are the next levers; the ff stop comes first.

Attempts 4 to 8 are development runs of one restart fit each with the block fits of the clean-clone run of 25344e7 (transistors, with the model oscillator and divider in the model restart fit), several side by side on a machine shared with other benches, so a CPU figure is compared only with runs of the same batch.

4. `trtol=0.3` on the transistor decks, as the settling decks have it, so that the ff restart fit runs (note on the ff transistor run): the tt restart fit (sparse solver, 4 ps) took 31% more time points (6218 against 4743) and 538 s against 435 s of CPU. Its word moved from 62.179 to 62.251 (period 319.957 to 319.940 ps) and its offset from 347.7 to 347.3 ps. Kept: without it the bench gives no ff figure.
5. KLU on every loop deck, with `trtol=0.3`: restart fit 463 s against 538 s at tt (-14%) and 580 s against 689 s at ff (-16%), model restart fit 124 s against 149 s at tt (-17%). Word and offset moved by 0.006 LSB and 0.04 ps at tt and by less than 0.001 LSB and 0.01 ps at ff, and the model restart fit's word, period and offset are the same to seven digits. Kept.
6. Step limit 5 ps on the transistor restart fit (tt, KLU, `trtol=0.3`): 441 s against 463 s (-5%), since the truncation-error control already sets most steps, but the word fell by 0.28 LSB (61.973 against 62.257, period 320.006 against 319.939 ps) and the offset rose by 0.9 ps. At 6 ps the tt restart fit stopped at 2.54 ns on a collapsed time step. Not kept.
7. Step limit 5 and 6 ps on the settling decks (model restart fit, KLU): at tt 125 s and 100 s against 124 s at 4 ps (not all in one batch), word -0.014 and +0.001 LSB, offset +2.7 and +1.1 ps; at ff the 6 ps model restart fit stopped at 1.97 ns on a collapsed time step with a singular matrix at a node of freqdet's divider flop. Not kept; the settling run at 6 ps was not run.
8. The settling run's length was not changed: it follows the loop model's worst count for its start (30 cycles at tt, so 36 compared cycles), and a start with a lower worst count was not tried.

Whole bench with attempts 4 and 5 (commit 2420355, `signoff sim` at each corner, the three corners side by side on a machine shared with other benches): `cpu_s` 5365 s at tt (5849 s in the run of 25344e7), 4631 s at ss (4999 s) and 6631 s at ff (no figure before); `cpu_chain_s` 2316, 1933 and 2912 s (transistor runs 2015 and 1942 s at ff). Settling run 1123 s at tt (1418 s), transistor runs 1551 and 1603 s (1656 and 1590 s): KLU's saving goes to the settling decks and the fits, and on the transistor decks `trtol=0.3` takes it back. The figures are in Loop bench: earlier runs, Bench runs of commit 2420355.

Fix, open: the bench is still 19% over its 4500 s at tt and 47% over at ff, where its chain is over 2400 s as well. The transistor runs and their restart fit at 4 ps with `trtol=0.3` are two thirds of it, and neither the solver nor the step limit brings them down without moving the word; a cheaper transistor deck, such as a shorter preamble before the release, is the lever left, and it was not tried.

Where the transistor runs' time goes, read from the written waveforms of the clean-clone `.ci/run` of commit b2b461f (time points, which follow the CPU at a fixed step limit; no run was made for this): the plain and step runs end at 40.8 and 39.9 ns with 18,888 and 18,406 points at tt (15,860 and 15,476 at ss, 22,391 and 21,901 at ff). Of these, 2833 at tt, 2362 at ss and 3617 at ff, 15 to 16.5% of each run, fall before the release at 6.8 ns, where both runs are the same deck with the same register values, and 7.3 to 8.7% before 3.5 ns, in the 0.5 ns preamble of reset and register writes. A shorter preamble is the next lever on the transistor runs; it was not tried.

9. Preamble at 0.25 ns a reference edge in place of 0.5 ns (reset and register writes, 2 ns shorter), development runs at tt of the tree of commit f9201c5 with the block fits, header and cells of the clean-clone run of b2b461f, on a machine otherwise idle. Restart fit: 313 s against 373 s for the unchanged deck run beside it (whose word and offset equal the CI run's to the last digit), word 62.317 against 62.257 and offset 347.80 against 347.35 ps, since the sigma-delta and clk_sd reach the park in another state. Transistor runs from that word and offset: 4.6 and 4.4% fewer time points than in the CI run (18,020 and 17,589), 1093 and 1077 s of CPU; start error -0.10 ps (-0.23), drift 0.343 ps a cycle (0.211), DJ 1.80 ps (1.86), agreement 5.3% (6.3). Not taken: it would save about 200 s a corner, about 11 CPU-minutes over the three corners, and moves the transistor figures as much as `trtol=0.3` did; the budget needs more than that from the loop.

Attempts 10 to 15 are numerical settings and the preamble on the transistor decks only (restart fit and both transistor runs; the settling decks kept theirs), at every corner alike. Development runs of the transistor restart fit with the block fits, header and cells of the clean-clone run of b2b461f (tree of commit 1cfaa65, KLU, 4 ps), several side by side on a machine shared with other benches; the decks differ from the CI run's only in their `.options` line (or in the preamble, attempt 15). Time points (written rows) are the measure; CPU is only indicative, since the runs were not all in one batch. The CI run's restart fit: ff 7584 points, word 72.854, offset 297.7 ps; tt 6211 points, 547 s, word 62.257, offset 347.4 ps.

| Attempt | Setting | ff restart fit | tt restart fit: points, CPU, word, offset |
|---|---|---|---|
| 10 | trap, `trtol=1` (what the decks had before attempt 4) | stopped at 13.36 ns of 14 ns, time step too small (singular matrix in a TDC flop of the PFD), 4971 points to there | 4749 (-24%), 288 s, 62.181, 347.7 ps |
| 11 | trap, `trtol=0.5` | stopped at 10.17 ns, time step too small (singular matrix at the divider's dummy load on ph5), 4592 points | 5425 (-13%), 379 s, 62.215, 347.6 ps |
| 12 | gear, `trtol=0.3` | ran to its end, 10,370 points (+37%), 747 s, word 72.078, offset 293.9 ps | 8324 (+34%), 569 s, 60.992, 350.8 ps |
| 13 | gear, `trtol=1` | ran to its end, 6973 points (-8%), but word 69.53 is more than 3 LSB from the fitted code 72.80, which the bench refuses | 5831 (-6%), 453 s, 59.862, 353.9 ps |
| 14 | trap, `trtol=1`, `xmu=0.45` | stopped at 11.36 ns, time step too small (singular matrix in the PFD's sign flop), 4151 points | 4107 points, word 65.38, refused by the same check |

None kept. Trap runs the ff restart fit to its end at `trtol=0.3` and stops at 0.5 and at 1, each time at another flop; 0.4 is attempt 16. Gear and trap damping (`xmu`) move the transistor DCO's period: at tt gear lengthened the restart period by 0.30 ps at `trtol=0.3` and 0.57 ps at 1 (1.3 and 2.4 LSB in the word), and `xmu=0.45` moved the word by +3.1 LSB, against the 0.08 LSB that `trtol=0.3` moved it.

15. Attempt 9's preamble (0.25 ns between edges) on the transistor decks only, trap with `trtol=0.3` (attempts 10 to 14 gave nothing to combine it with). Development restart fit at ff: ran to its end, 6410 points (-15%), 470 s, word 72.958 (+0.10 LSB), offset 295.2 ps (-2.5 ps). Whole bench (the tree of 1cfaa65 with that change) through `signoff sim` at tt, ss and ff side by side: at tt the restart fit took 5369 points (-14%) and 448 s and gave attempt 9's word and offset (62.317, 347.8 ps); at ss the restart fit's word came out 116.31 against the fitted code 106.68 and the bench stopped there (4577 points against 5217). Cause: after the release the ss ring runs at the reset code 64 (302.6 ps) for 13 periods, against 10 with the 0.5 ns preamble, the preset reaching the DCO later through the sigma-delta on clk_sd (Closed loop, Restart offset), so the compared fb interval still holds two or three periods at that code and gives a mean period of 316.2 ps against 320.1 ps. The tt and ff runs were stopped once ss had failed, before their transistor runs ended, so they gave no figure. Not kept.

16. Trap, `trtol=0.4` on the transistor decks only, the settling decks at 0.3. Development restart fits first (same form as attempts 10 to 14): ff ran to its end. Then the whole bench (the tree of commit eed920b with that change) through `signoff sim` at tt, ss and ff side by side on a machine shared with other benches. Every run ran to its end, the settling runs gave the CI run's figures to the printed digits, and the transistor decks took 6 to 10% fewer points:

| Figure | tt, b2b461f | tt, `trtol=0.4` | ss, b2b461f | ss, `trtol=0.4` | ff, b2b461f | ff, `trtol=0.4` |
|---|---|---|---|---|---|---|
| restart fit: word, offset | 62.257, 347.4 ps | 62.200, 347.6 ps | 106.749, 229.4 ps | 106.714, 229.6 ps | 72.854, 297.7 ps | 72.878, 297.5 ps |
| points: restart fit, transistor, step | 6211, 18,888, 18,406 | 5753, 17,244, 16,894 | 5217, 15,860, 15,476 | 4899, 14,648, 14,345 | 7584, 22,391, 21,901 | 6817, 20,053, 19,604 |
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `start_error_ps`, `drift_ps_per_cycle` | -0.23, 0.211 | -0.29, 0.271 | -0.32, 0.370 | -0.30, 0.207 | -0.83, 0.205 | -0.69, 0.237 |
| `dj_pp_ps`, `agreement_pct` | 1.86, 6.3 | 1.35, 4.5 | 2.41, 13.4 | 2.18, 12.1 | 0.64, 4.3 | 0.83, 4.5 |
| settling: cycles, `settle_mean_ps`, `settle_drift_lsb` | 36, 1.28, -0.0293 | same | 36, -5.45, 0.0293 | same | 44, 0.98, -0.0352 | same |
| CPU: restart fit, transistor, step | 547, 1585, 1552 s | 446, 1488, 1444 s | 451, 1301, 1231 s | 337, 1249, 1227 s | 677, 1897, 1919 s | 561, 1578, 1685 s |
| `cpu_chain_s`, `cpu_s` | 2418, 5491 | 2164, 5103 | 1979, 4635 | 1769, 4413 | 2956, 6650 | 2524, 5904 |

By the points, the transistor decks' CPU falls by about 1000 s over the three corners (some 17 CPU-minutes); the CPU of the two batches is not compared. Not kept: at tt `dj_pp_ps` fell by 0.51 ps, and at ss the drift by 0.163 ps a cycle, more than `trtol=0.3` had moved them at tt (0.30 ps and 0.077 ps a cycle); every other figure moved by less, and each stays inside its limit.

Fix, open: trap at `trtol=0.3` is the largest of those tried that holds the transistor figures to the moves of attempt 4; 0.4 saves 6 to 10% of the transistor decks' points with larger moves, 0.5 and 1 stop at ff, gear and `xmu` move the word by more than an LSB, and the shorter preamble breaks the ss restart fit. The transistor decks keep trap, `trtol=0.3` and the 0.5 ns preamble.

## Against the budget for the slower machine

The budget is now 4000 s a corner and a 2400 s chain as the slower machine counts them, about 3100 s and 1850 s on a machine like the one of the runs below (SNIPE architecture, Run time). The clean-clone CI run of cf2c148 gave 4644, 3881 and 5764 s at tt, ss and ff, chains 2090, 1656 and 2592 s.

17. The settled test of DR22 (both reading signs, error trend, word, bound) and the model's preset and length chosen with it: 52 cycles at tt and ff and 56 at ss, against 36, 36 and 44 before, and a second run twice as long when the first has not settled. `signoff sim` of commit 3c0dd05 at ss, alone, three runs at a time on a machine shared with other benches: settling run 1777 s (1046 s for 36 cycles in the runs of 2420355), chain 2156 s, now set by the block fits, the model restart fit and the settling run, `cpu_s` 5651 s. The settling run settled in its first run, so no second run was made. At tt and ff the loop model puts the run at 52 cycles; scaled from their 36- and 44-cycle runs that is about 1600 and 1700 s, about 470 and 250 s more. Then the transistor restart fit over three cycles (commit d9e413c, DJ note): 630 s against 442 s, chain 2457 s, `cpu_s` 6475 s, with the same decks taking 12 to 16% more CPU than in the first run. Kept, since a settling run that stops before its limit cycle gives `locked` without the lock, and the restart fit's word set the DJ row at ss.

Fix, open: at ss the bench is about 80 to 110% over its 3100 s and its chain 17 to 33% over 1850 s here. The settling run's length is set by the test; the cheaper levers left are the ones of attempts 9 to 16 on the transistor decks and a settling deck at a coarser step, which moved the word at ff (attempt 7), and the two-run form itself: one transistor run carrying the held lock and the step (DR25).

In the clean-clone `.ci/run` of commit 17bb103 (the settled test of attempt 17, the transistor restart fit over three cycles) the bench took 7173, 6254 and 8313 s at tt, ss and ff, chains 3014, 2385 and 3602 s. The settling runs took 1886, 1880 and 1971 s (52, 56 and 52 cycles; none needed the second, longer run), the transistor restart fits 711 s at tt and 557 s at ss, and the transistor runs 1988 and 1821 s at tt, 1579 and 1551 s at ss, 2333 and 2337 s at ff. The transistor decks are those of cf2c148 but for the restart fit, so most of the rise against that run's 4644, 3881 and 5764 s is the machine: the dco, detector and deck benches, unchanged since e4aef0a, took 3 to 27% more CPU at tt than in the run of e4aef0a on the slower machine (README, Run time). The bench is 56 to 108% over its 4000 s a corner, and its chain is over 2400 s at tt and ff (3014 and 3602 s).

## The chip's words and one transistor run

18. The runs run the pair in lock (DR15): LOCKGAIN at its reset value, written into GAIN as well, in place of the pair that the loop model fitted at each corner. With 0xB719 (Kp 11/2^7, Ki 1/2^9) the loop from the settling run's 40 ps start runs at its linear bandwidth, about 5.5 MHz at tt, 6.9 at ss and 4.1 MHz at ff, so the loop model's worst count to the settled test rises from 43, 45 and 43 cycles to 69, 57 and 120, and the settling run from 52, 56 and 52 cycles to 80, 68 and 128. `signoff sim` of commit 480b917 at tt: settling run 2843 s for 80 cycles, against 1886 s for 52 in the clean-clone run of 17bb103. Kept, since a chip has one pair of words at every corner; ss and ff were not run, and at ff the settling run is expected near 4900 s, with its chain near the bench's 115-minute time-out in a crowded sign-off.
19. One transistor run carrying the held lock and the step (DR25): 10 held cycles, then the 40 ps step from cycle 11 and 10 cycles of response, compared with the loop model from the state of cycle 10. Same run at tt: 3360 s and 33,511 time points, against 1988 + 1821 s (37,294 points in the two runs of b2b461f), so the start paid once saves about 12% of the transistor decks. The run is the two runs end to end, so it lengthens the chain: 4316 s against 3014 s, set by the block fits, the transistor restart fit (673 s) and this run. `locked` 1, DJ 2.29 ps on the reference grid (1.50 fitted), drift 0.167 ps a cycle, `agreement_pct` 4.6 (6.0 read the two-run way, with the held cycles' straight line as the baseline), all inside their limits. `cpu_s` 7544 s against 7173 s: the settling run's 957 s more (attempt 18) outweigh the 449 s saved.
20. The preamble and park before the release were not shortened in this round. In the run of attempt 19 they hold 2833 of the transistor run's 33,511 time points (8.5%) and 2833 of the restart fit's 7725 (37%), so removing 2 ns of the 6.8 ns would save about 3% of the transistor run and 12% of the restart fit, about 200 s at tt. Attempt 15's cause still stands: a shorter preamble reaches the park with clk_sd in another phase, the preset reaches the DCO later, and at ss the restart fit's second interval still holds periods at code 64. A shorter start needs the preset on the DCO before the ring is held, which is a change of the logic's restart, not of the bench.
21. The restart fit keeps three compared cycles, the fewest that give the period from the second fb interval. The settling run keeps its margin of one debug frame: in the run of attempt 18 the settled test fails on every window up to the one ending at cycle 68 and passes from the one ending at cycle 72, against the model's worst count of 69, so a run without the margin (76 cycles) would have passed by one window, saving about 140 s, while a miss costs a second run twice as long.

22. The reset words chosen later, GAIN 0x963A and LOCKGAIN 0x141A (Kp 1/2^4, Ki 1/2^10), in a development run at tt of commit 480b917 with the fits and restart fits of attempt 18's run read back (loop page, Results): the loop model's worst count rises to 95 cycles and the settling run to 104, 3557 s; the transistor run took 3276 s. `locked` 1, DJ 2.14 ps, drift 0.159 ps a cycle, `agreement_pct` 2.2, settled mean +0.50 ps. With the fits' CPU of attempt 18 the bench would take about 8100 s and its chain about 4230 s at tt. The counts at ss and ff from the loop model with the fits of 17bb103 are 76 and 138 (84 and 148 cycles).

23. The settling run with GAIN's reset word (0x347A, Kp 3/2^4, Ki 7/2^10) in both registers, in place of LOCKGAIN's 0x141A. The run starts 40 ps off, outside lock, where the TDC reads several taps and the loop runs near its linear bandwidth, so the pair in lock is the slow one there. Loop model (`settling_start`, N = 10, 40 ps, start errors within ±10 ps), worst count to the settled test: 111 cycles at tt (t_fine 238.3 fs, TDC step 5.69 ps), 148 with an ff-like fit (141 fs, 4.5 ps) and 104 with a slow fit (300 fs, 7.2 ps) for 0x141A; 48, 83 and 47 for 0x347A; 80, 116 and 73 for 0xB719. At about 35 s a cycle on this machine the ff settling run with 0x141A would take about 5200 s alone, beyond the loop's whole budget. The bench now takes GAIN's reset word for the settling run and LOCKGAIN's for the transistor run, which starts in lock; the figures are those of the CI run that follows it (loop page).

24. Attempt 23 in the clean-clone `.ci/run` of commit fca3ffa (transistors, the settling run on the model oscillator). At tt the settling run with 0x347A settled at its first length, 52 cycles, and the bench took 6095 s with a chain of 4015 s (`locked` 1, DJ 2.14 ps, agreement 2.2%). At ss the loop model found no excess that settles within its horizon with 0x347A on the ss fit (t_fine 406.4 fs, TDC step 7.78 ps, first reading −33): its best worst count is 183 cycles at the bottom of its excess grid, so the settling run was 187 cycles (649 ns) and ran about 100 minutes of CPU alone. With 0x141A the same model gives 88 cycles at ss. At ff the settling run stopped on a collapsed time step at 227.9 ns (failure note on the ff settling abort), so `locked` was 0 there, though the transistor run held lock (DJ 1.65 ps, agreement 1.8%, 7587 s, chain 4930 s). So neither reset word is short at every corner from a 40 ps start: LOCKGAIN is slow at ff (148 cycles in the model) and GAIN does not settle in the model at ss within 200 cycles; the cause in the model was not traced.

Fix, open: at tt the bench was 89% over its 4000 s and its chain 80% over 2400 s before attempt 23, and is 52% and 67% over in the run of attempt 24. With the pair in lock the settling run is the largest share, and its length follows the pair's linear bandwidth from the 40 ps start. The lever left in the bench is a settled test whose window ends at the run's last update (the word's move taken from the readings, which the logic integrates exactly for shifts up to 11, with the debug frames as a check), about 8 cycles of the settling run; it was not tried.

25. A coarser step on the settling decks, which hold only the TDC, retime and freqdet on transistors: in the settling run at tt of fca3ffa 45,745 points over 175 ns, 3.8 ps apart on average, so the 4 ps limit sets nearly every step. The model restart fit of that run's deck, run alone with one change: an 8 ps limit with an 8 ps first step stopped on a collapsed step at 1.40 ns at tt (singular matrix at the reference driver's kit buffer), and a 12 ps limit at 2.10 ns; an 8 ps limit with a 4 ps first step ran to its end at tt with 2650 points against 4633, but stopped at 1.08 ns at ff (singular matrix in the freqdet), as did 6 and 7 ps there (1.36 and 1.96 ns); 5 ps ran on at ff. The whole settling run at tt with the 8 ps limit from a 4 ps first step then stopped on a singular matrix inside the pfd_tdc. Not kept: the step that a coarser limit saves is lost where the reset and the first edges meet, at ff first, and 5 ps would save at most a fifth of the settling run's points.

26. Both runs on the pair in lock, LOCKGAIN's reset word 0x141A written into both registers for the settling run too, with `trtol=0.2` on the settling decks. Loop model with the fits of fca3ffa, worst count 95, 76 and 138 cycles at tt, ss and ff, so runs of 104, 84 and 148 cycles (342, 278 and 480 ns). Development runs of the settling run alone (`benches/loop.py --only settle`, commit 'Loop settling decks: trtol 0.2 and the pair in lock', three corners side by side with other benches), stopped part way once their rate was known: 81 ns in 14 minutes at tt, 115 ns in 19 at ss and 67 ns in 13 at ff, so about 3550, 2750 and 5600 s for the whole runs. Not kept: at ff the settling run alone would take about 93 minutes of CPU, and its chain with the block fits and the model restart fit about 105, near the bench's 115-minute time-out and beyond the 100 minutes of the whole sign-off.

27. The settling run on the logic's reset words as they are: the harness writes no gain, so the logic runs GAIN (0x347A) from the 40 ps start until its lock rule holds (at most two taps for 64 updates in a row, LOCKCFG's reset) and LOCKGAIN (0x141A) from the next update, as after a closing restart. The loop model switches at the same rule (`transient` with `lock_gains`). With the fits of fca3ffa its worst count is 41, 78 and 90 cycles at tt, ss and ff (the rule holds at cycles 75, 71 and 77 at the nominal start), so runs of 52, 88 and 100 cycles, against 104, 84 and 148 with LOCKGAIN alone (attempt 26) and 52, 196 and 96 with GAIN alone (attempt 24). Development runs of the settling run alone (`benches/loop.py --only settle`, commit 'Loop settling run on the reset words', `trtol=0.2`, the three corners side by side with other benches) settled at their first lengths: 52 cycles at tt, before the lock rule held (last 16 errors −0.7 to +2.0 ps, mean +0.77 ps, word moved 0.027 LSB); 88 at ss, `locked` from cycle 72 against the model's 71 (mean +0.21 ps, move 0.014 LSB); 100 at ff, `locked` from cycle 79 against 78 (mean +0.73 ps, move 0.006 LSB). The ff settling run took about 66 minutes beside the others, against about 93 estimated for LOCKGAIN alone. Kept: the chip's own reset words, no gain written, and the shortest worst run of the three choices. Its chain at ff is still near 4600 s with the block fits and the model restart fit, against the 2400 s of the budget.

In the clean-clone `.ci/run` of commit 544e465, with attempt 27 in the tree, the bench took 6263, 6590 and 8358 s at tt, ss and ff, chains 4037, 3349 and 4610 s; the settling runs took 1816, 2819 and 3295 s for 52, 88 and 100 cycles and settled at their first length. The bench is 57 to 109% over its 4000 s a corner, and its chain 40 to 92% over 2400 s.

28. The transistor restart fit starts as soon as the DCO fit is done, since it reads only the band, the fine code and t_fine, beside the TDC and release fits, and `cpu_chain_s` counts the transistor run from the later of the block fits and the DCO fit plus the restart fit (commit 6ae5340). The transistor branch of the chain shortens by the shorter of the restart fit (410, 322 and 506 s at tt, ss and ff in the clean-clone run of 8a4eb11) and the time by which the longest block fit outlasts the DCO fit, so by nothing where the DCO fit is the longest; the settling branch, now the first length from the lock cycle (failure note on the settling run's length), is unchanged by it. In the clean-clone `.ci/run` of commit cdb994f the DCO fit was the longest block fit at every corner (306, 255 and 385 s against the TDC fit's 153, 159 and 150 s at tt, ss and ff), so it saved nothing there; the loop's chains were 4476, 3416 and 5304 s on that machine (README, Run time).

## Against the floor of the present decks

Attempts 29 and 30 are development runs of the decks of the clean-clone `.ci/run` of commit cdb994f, with that run's words, offsets and cells, each changed only in its `.options` line or its `tran` line, run outside the sign-off on a machine holding three to eight other ngspice runs. Each run's `rusage` gave its points, iterations and CPU.

29. The settling decks at an 8 ps step limit, first step 4 ps, in place of 4 ps. At tt (trap, `trtol=0.2`) the settling run stopped at 74.4 ns of its 341.8 ns on a collapsed step, cause unrecorded: 12,110 points, with 2668 more rejected (18%), in 571 s, 47 ms a point against 34 ms at 4 ps, so about what the 4 ps deck takes for the same span once the crowd is counted. At ff it stopped in the preamble at 4.11 ns, after six singular-matrix warnings on an inner node of the retime clock buffer. The ff variants:

| Variant at 8 ps, ff | Result |
|---|---|
| `rshunt=1e10` | stopped at 4.60 ns, singular matrix in the reference driver's kit buffer |
| `gmin=1e-10` | stopped at 4.11 ns |
| default abstol | stopped at 4.60 ns |
| first step 1 ps | stopped at 4.11 ns |
| 6 ps limit | stopped at 7.21 ns, singular matrix in freqdet's replica of the divider output stage |
| gear, `trtol=0.2` | ran past the preamble; stopped after 3099 s of CPU, before its end |
| trap, `trtol=0.1` | ran past the preamble; stopped after 3102 s of CPU, before its end |

The same gear and `trtol=0.1` decks at tt were stopped after 2660 s, before their end. In the CI run the whole 4 ps settling run took 3238 s at ff and 3127 s at tt, so neither saves CPU. Not kept: a coarser limit costs as much in rejected points and Newton iterations as it saves in steps.

Attempt 29 again on the settling deck with the static pins (the deck of the clean-clone run of b8bed6b, cut to its first 64 ns, one change each, several runs side by side): at tt an 8 ps limit ran the 64 ns in 498 s, and a 16 ps limit stopped at 3.66 ns; at ff 8 ps stopped at 4.11 ns again, 6 and 16 ps at 1.37 ns (singular matrix at an inner node of the mode pin's kit buffer), `minbreak` 1e-14 and 1e-13 s stopped at the same instants, a 1 ps first step at 4.11 ns, and gear at 8 ps at 40.7 ns. Not kept, for the same reason.

30. Newton tolerances, on the model restart fit deck at tt (the settling deck, 17.2 ns), four runs side by side:

| Setting | CPU (s) | Points | Iterations | Rejected points |
|---|---|---|---|---|
| as in the bench | 151 | 4711 | 16,388 | 158 |
| `vntol=1e-4` | 145 | 4707 | 15,765 | 140 |
| `vntol=1e-5` | 153 | 4711 | 16,186 | 158 |
| `reltol=2e-3` | 143 | 4579 | 15,352 | 49 |

Not kept: 4 to 6% at most, and each loosens every figure of the deck.

31. Not run: the kit buffers on the pins that do not change after the register writes (`rst_n`, band and ratio) are 12 of the transistor deck's 23 BUFx4, 120 of its 1620 devices (7.4%), and one of the settling deck's five (10 of its 913 devices). Driving them from the bridges would save at most 7% of the transistor run and its restart fit, about 300 s a corner on the machine of cdb994f and 2% of the sign-off, and it moves every transistor figure by the solver's own noise (attempt 16). It was not made.

The floor, from the run of cdb994f at tt. Device evaluation is about 90% of every run's CPU (in the run of attempt 29, 514 s of 571 s loading the matrix), at about 10 µs a device and Newton iteration on that machine and 3.4 iterations a point. The transistor deck holds 1620 devices and takes 88 ms a point; its run of 20 cycles has 38,183 points, 1.9 ps apart on average, set by the truncation error at `trtol=0.2` (4 ps is the limit). The settling deck holds 913 devices and takes 34 ms a point; its run of 104 cycles has 90,803 points, set by the 4 ps limit. The transistor branch alone (DCO fit 306 s, restart fit 790 s, transistor run 3379 s) took 4475 s, 3605 s in the slower machine's seconds, and the settling branch 3309 s (model restart fit 182 s, settling run 3127 s). Neither run can shorten without leaving a figure out: the transistor run's 10 held cycles give the count, the signs and DJ and its 10 cycles after the step the agreement row; the settling run's length is the lock rule's 64 updates after the pull-in from the 40 ps start, the switch, the code latency, the window of 16 updates and one debug frame. So at tt the loop takes at least about 7000 s on that machine, about 5650 s in the slower machine's seconds, against its 4000 s a corner and the 0.65 of 6211 s (4037 s) that the run-time issue asks for. That target is out of reach with the present decks; a loop of 5650 s would leave 3110 s at tt for the dco, detector and own block benches together to reach 0.75 for the benches of e4aef0a, against 4212 s in that run.

## The settling run's lock count and start, and the transistor run in two parts

Attempts 32 and 33 are the loop model's own runs (`loop_model.settling_start` and `lock_settling`, with the bench's start spread of 5 ps and excess spread of 0.04 LSB), on the block fits of the clean-clone `.ci/run` of commit 7dbe534 (tt 238.3 fs and 5.69 ps, ss 406.4 fs and 7.78 ps, ff 140.6 fs and 4.60 ps a fine LSB and TDC step), with no ngspice run. They ask how long the settling run would be with a lock count that a user writes into LOCKCFG, the same at every corner, and with a smaller start error.

32. The lock count, at the 40 ps start and the first reading of -33 that the model restart fits gave. The planned length (cycles) at each corner:

| Lock count | tt | ss | ff |
|---|---|---|---|
| 64 (reset) | 104 | 100 | 104 |
| 32 | 72 | 68 | not settled within 200 |
| 16 | 56 | 52 | not settled within 200 |
| 8 | 100 | 72 | not run (12 and 16 do not settle) |

At ff the loop's gain is the lowest (the smallest fine step), and an early switch to LOCKGAIN leaves the integrator off by most of the preset's excess, which LOCKGAIN's Ki then walks back at 1/1024 LSB an update (DR22). With a 25 ps start and a count of 32 the plan is 64 to 68 cycles at tt and ss, but 68 to 108 at ff over its first reading (the error's own or -33) and a fine step 5% either side of the fit, and a count of 28 gives 64 to 128 there. A count the same at every corner therefore saves little at ff, the corner whose settling run is the longest, and risks a second run there. Not made.

33. The transistor run as two runs side by side from the same restart fit: the 10 held cycles alone, and a run that steps the reference after one held cycle and answers over 10, with its held line taken from the first run, whose cycles it repeats up to the step. The longer of the two is 11 compared cycles against 20, so the transistor branch's chain would fall to about 0.6 of today's, but the two runs together simulate 82 ns against 71 ns, 15% more CPU. On the machine of the run of 7dbe534 the spec stage was bound by the CPU over the cores (52,300 s, 6540 s over eight cores) and not by the longest chain (ff, 5628 s), so the split would lengthen the stage. Not made.

34. A lower lock count, chosen against the false-lock case of the model bench's lock runs (SNIPE model bench, Lock time). The longest run of updates with taps ≤ 2 that ends before a lock time was 15 at tt (the model bench at commit 17d1675, count 64, its lock decks read again with the TDC staircase on the held error, whose tap rule set `locked` where the logic did in all 14 phases; 17 in the lock runs alone at commit 806da0f, count 64), 32 at ss and 7 at ff (the lock runs alone, `model/lock_time.py --jobs 1` at commit 33e9036 with the count at 61 and the race offsets of the model bench, −2.29 and +2.29 ps: no false lock, lock times 0.422 and 0.253 µs at ss, 0.474 and 0.358 µs at ff, 1119 and 1299 s of CPU, 31.9 and 37.0 yardstick units). With twice that run as the margin the lowest count is 64 at ss. The settling run does not follow the count down either (loop model alone, fits of attempt 32, first reading −33, the bench's start spread; planned cycles at tt, ss and ff): 104, 100, 104 at 64; 100, 96, 104 at 61; 100, 96, 100 at 60, but 108 at ff with the fine step 5% below the fit; 96, 92, 120 at 56; 88, 84, 188 at 48; 80, 76, 204 at 40; 72, 68 and no settled window within 200 cycles at ff at 32. At ff GAIN's pull-in leaves the error inside the first tap (about −4.5 ps against a 4.6 ps step) with the integrator some 0.3 LSB off until about cycle 74, and a switch to LOCKGAIN before that walks it back at 1/1024 LSB an update (attempt 32, DR22), so 61 is the lowest count that keeps the ff run at its length. Not made: the count stays at 64, and the 60% of each settling run that DR39 puts on the count is not to be had from it.

## The acquisition gear

35. GAIN's reset word and the lock count designed together (SNIPE design review, DR42), in place of a count alone (attempt 34): the loop model over twelve GAIN words and four counts (`scripts/gain_grid.py`, 352 s of CPU, on the same fits as attempts 32 and 33, no ngspice run; SNIPE registers, Acquisition gear) gave GAIN 0x1216 (Kp 1/2^2, Ki 1/2^6) at a count of 40, with planned settling runs of 76, 72 and 76 cycles at tt, ss and ff against 100, 100 and 104 for 0x347A at 64 (69, 67 and 69 against 95, 93 and 98 once the window ends at the run's last update, attempt 36), a worst pull-in of 52 cycles against 80 and a linear phase margin of 42.2° against 53.9° (model). The lock-time model alone on commit ce7d51c (`model/lock_time.py`, the model bench's race offsets) gave worst search locks of 0.355, 0.352 and 0.378 µs, worst reloads of 0.182, 0.163 and 0.234 µs, no false lock and longest pre-lock runs of 5, 12 and 3 updates, in 546, 523 and 657 s of CPU; the model bench at tt, ss and ff (commits b6b22a6 and f760150) gave 0.352, 0.346 and 0.384 µs and 0.182, 0.163 and 0.230 µs, no false lock and GAIN's phase margin 45.7°, 41.3° and 48.5° (1201, 1141 and 1260 s of CPU). Made: the RTL, the loop and lock-time models and the benches run these reset words. The loop bench did not run on it here, so its settling runs, `locked` cycles and CPU on these words are still to be measured.

## The levers of DR42 on the loop's decks

Attempts 36 to 39 are the levers of a reading of every deck (SNIPE design review, DR42), tried in this order as development runs of the tree of commit 4fec337 with each lever added, on one machine shared with other benches (up to eight ngspice runs at once, no yardstick run), so CPU seconds are compared only within a pair and points and Newton iterations are the firmer measure. The block fits, the model restart fit and the restart fits were taken from `benches/loop.py --only fit` at tt and ff of that tree; a deck changed by a lever was run alone through the run pool, and the transistor runs and the settling run through the bench's own functions with those fits.

36. The settled window ending at the run's last update. Up to now the window was the 16 updates between the last whole debug frame and the one 16 cycles before it, so the run was planned to 4 · ceil(m / 4) + 4 cycles for a window ending at cycle m: up to three cycles to reach a multiple of four, where the harness's frames fall, and four more to read the last frame out, since a frame takes four cycles. The debug frames alone forced those cycles. Now the window is the run's last 16 updates and the run ends at m: the word's move over it is Ki times each reading, on GAIN up to the run's lock cycle and on LOCKGAIN after it, cut as snipe_pi cuts each term, and the three or four whole frames inside the window must move by exactly what the readings give, or the run gives no settled test. A development run of 40 cycles at tt (fits of 4fec337) checked that reading against the eight frames from cycle 8 to 36, through the pull-in on GAIN (readings 15 down to ±1): every frame's word matched to the word's LSB, and the d of every frame from cycle 4 on matched the bench's reading (667 s). The plan at the fits of the clean-clone run of b8bed6b (locks at 73, 71 and 76) falls from 100, 100 and 104 cycles to 95, 93 and 98 at tt, ss and ff, 5 to 7% of each settling run; at about 30 s a settling cycle in the run of b8bed6b that is some 560 s over the three corners there (an estimate from the plan). The tt settling run so planned (fits of the fit run of 4fec337, model lock at cycle 73, 95 cycles against 100) settled at its first length in 1563 s: `locked` from cycle 74, window cycles 80 to 95, readings 8 late and 8 early, trend 0.034 ps a cycle, word moved 0.0000 LSB (the frames inside the window agreeing), worst error 1.05 ps, mean of the last 16 errors +0.64 ps, against 100 cycles, window 81 to 96, 8 and 8, 0.022 ps a cycle, 0.000 LSB and +0.79 ps at tt in the clean-clone run of 76b0554. At ss (fits of the sparse-solver fit pair, attempt 37) the run of 93 cycles against 100 settled at its first length in 1291 s: lock at cycle 71 (model 71), window 78 to 93, readings 9 late and 7 early, trend −0.007 ps a cycle, word moved −0.0020 LSB, worst error 1.91 ps, mean +0.72 ps (76b0554: 81 to 96, 9 and 7, −0.031, −0.002, +0.63 ps). At ff the run of 98 cycles against 104 settled at its first length in 1491 s: lock at cycle 76 (model 76), window 83 to 98, readings 5 late and 11 early, trend 0.022 ps a cycle, word moved 0.0059 LSB, worst error 1.09 ps, mean +0.63 ps (76b0554: 104 cycles, window 85 to 100, 5 and 11, 0.022 ps a cycle, +0.66 ps). Kept.
37. The block fits (DCO, TDC and release decks) on KLU, as the model bench's decks and the loop's other decks are. Each corner's three fits ran with the sparse solver and with KLU one after the other in one slot: the same accepted points and Newton iterations at every corner (for example 4176 and 16,398 on the ff band sweep, 8038 and 20,770 to 22,075 on the TDC fits), and every fitted figure equal to eight digits or better (the fine code 62.18662054 against 62.18662068 at tt, 72.80349525 against 72.80349523 at ff; TDC taps equal). The fits took 202.0 and 178.6 s at tt, 239.4 and 181.2 s at ss and 238.0 and 219.5 s at ff, but most of that gap is the machine's load, since the device load time moved either way between the pair; the matrix factor and solve time, which the solver sets, fell from 12.2 to 5.5 s on the ff band sweep and from 5.0 to 3.2 s on the TDC fit, about 16 s a corner, under 10% of the DCO fit and 3% of the TDC fit. Kept: the figures are unchanged and the DCO fit is on the bench's chain. The model bench takes the same release fit, so its release deck runs on KLU too.
38. The toggling pins of the transistor decks (the seven fine pins, `arm`, `mode` and `enable`) from the bridge through 500 Ω, as the band and ratio pins are, in place of ten kit buffers: 1410 devices against 1510. No bench judges those edges: the fine code's steps reach the ring at any phase of it through the sigma-delta, and the other three change once a restart, before the compared cycles. Into fine6's 32 fins and wires, about 5 fF, the edge is the bridge's own 12 ps. The restart fit, the bench's deck with only those lines changed: at tt, the two decks run side by side, 346 s against 393 s (12% less), 8674 against 8677 accepted points and 39,607 against 39,648 iterations, word 62.2251 against 62.2437 and offset 346.76 against 347.16 ps; at ff 413 s against 420 s, 10,486 against 10,491 points and 48,348 against 48,321 iterations, word 73.1014 against 72.9709 and offset 292.21 against 292.14 ps. It ran to its end at ff. The ff pair was not run side by side. The saving is more than the 6.6% of the devices, since the buffers' extracted nets go too. The transistor run from each new word and offset, with the block fits of the fit run and no settling run, ran to its end at both corners: at tt 1651 s, 38,135 points, 179,492 iterations, start error −0.03 ps, drift 0.117 ps a cycle, DJ 1.57 ps (1.38 on a fitted grid), `agreement_pct` 3.0 (raw 3.5), `agreement_python_pct` 4.6; at ff 1858 s, 44,451 points, 208,741 iterations, start error −0.14 ps, drift 0.163 ps a cycle, DJ 1.31 ps (0.60), `agreement_pct` 2.8 (raw 4.5), `agreement_python_pct` 2.8. The clean-clone run of 76b0554 gave −0.09 and −0.26 ps, 0.10 and 0.08 ps a cycle, DJ 1.53 and 0.75 ps (1.44 and 0.96), agreement 3.7 and 1.9% (raw 5.2 and 1.2) at tt and ff. Every held cycle stayed within ±1 ps with the count right and no wrong sign, and every figure is inside its limit (start ±4 ps, drift 0.5 ps a cycle, DJ 5 ps, agreement 20%). At ff the drift doubles and DJ on the reference's grid rises by 0.56 ps: the new word sits 0.116 LSB from the run's mean code, against about 0.06 before, the restart fit's scatter in the word at ff's small fine step (0.13 LSB is 0.018 ps of period), while DJ on a fitted grid falls. At ss (restart fit 269 s, word 106.7231, offset 231.43 ps; no run of the old deck beside it) the transistor run took 1093 s and gave start error −0.34 ps, drift 0.153 ps a cycle, DJ 2.61 ps (1.98), `agreement_pct` 3.8 (raw 3.1) and `agreement_python_pct` 5.8, against −0.26, 0.15, 2.65 (2.02), 3.9 (3.0) and 5.7 in the run of 76b0554. Kept: every row holds at every corner.
39. The preamble and park that the restart fit and the transistor run both pay: the first reference edge at 0.5 ns in place of 0.8 ns, and the two restart and park edges 0.7 ns apart in place of 1 ns, 0.9 ns less before the release (of 6.8 ns). The nine preamble edges stay, since the harness writes one register an edge from the fourth edge after reset, and attempts 9 and 15 showed that faster preamble edges move the preset's arrival at ss. Restart fits alone on the deck of attempt 38, with the block fits of the fit runs: at ff 10,169 points against 10,486 (−3.0%) and 47,079 iterations against 48,348, 351 s against 413 s (not side by side), word 72.9625 against 73.1014 and offset 291.80 against 292.21 ps; at ss 6816 points against 7089 (−3.9%), 211 s against 269 s, word 106.7343 against 106.7231, but offset 215.98 against 231.43 ps. So at ss the first fb edge after the release comes 15.5 ps earlier, where the chip's own restart, whose park lasts a reference period, is the one to represent; which of the two changes moves it (a park too short for the slow ring to settle is the likely one) was not run apart. Not kept; the saving would have been about 3% of the restart fit and about 1% of the transistor run. The transistor runs were not made with it.

## The gear and the levers together

40. Attempts 35 to 38 together, with the model bench's TDC sweep in place of the tdc bench, in the clean-clone `.ci/run` of commit ea43293 (yardstick 19.4 s): the loop took 2953, 2427 and 3290 s at tt, ss and ff (448 units against 540), settling runs of 69, 67 and 69 cycles all at their first length, chains 1758, 1314 and 2061 s, the ff chain 106.5 units against 100. Then the loop bench of ea43293 at tt through `signoff sim` beside the loop bench of 4fec337 on one machine with nothing else running: 2659 s against 3254 s, 0.82 of it against the 0.80 that the run-time plan asks for (restart fit 299 against 331 s, settling run 902 against 1284 s, transistor run 1162 against 1338 s, the other fits and the script about 297 against 301 s). The settling run costs about 13 s a cycle at tt in both. What is left there: the settled window's margin of one debug frame (SETTLE_MARGIN, 4 cycles, about 39 s at tt at 1 cycle; the runs of ea43293 locked at or before the model's latest cycle at every corner), and a preamble and park that keeps the ss restart (attempt 39). Neither is tried yet.
