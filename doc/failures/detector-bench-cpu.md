# Detector and release benches over their CPU budget

The architecture (Run time) gives the detector bench 1200 s of CPU a corner with a longest chain of 600 s, and the release bench 300 s or less of the own block benches' 1800 s. At commit 085d7fd, through `signoff sim` at tt (schematic) on this machine with other benches' runs beside it, the detector bench took 2104 s (chain 848 s): 42 free runs of 4 or 6.5 ns and 5 races of 10.7 ns, each case searching on its own from bands 0 and 127. The release bench took 833 s: 8 free runs and 4 releases, one at a time.

Attempts, each with its figure at tt (schematic, `signoff sim`, four runs at once; attempts 1 and 3 were runs of the working tree, not committed):

1. Free runs shared by the four cases, each code run once, in rounds; each search starts from a short table of tt periods at fine 64 scaled by the bands already run, and asks for the two codes either side of the expected one; free runs as before (2 ns settle and 2 ns span, 3.5 and 3 ns above band 64). The same codes were raced, with the same figures: 24 free runs, 1508 s, chain 707 s. Missed.
2. The floor of that form at tt is 19 free runs: 7 bands at fine 64, two fine codes for each of the four first races, and four for the second race of N = 15 fast, whose raced DCO came out at +0.894%, 0.006% short of the window and whose next search found no code in the window in band 28 or 29. With the 5 races at 608 to 632 s, that is about 1330 s with free runs of their old length, so the free runs had to be shorter.
3. Free runs of a 2 ns settle and a 1.5 ns span at every band, one fine code a step: 20 free runs, 1194 s, chain 510 s, with the same five races at 608 s. Inside, but with no margin: the same race decks took 632 s in the run of 085d7fd.

Fix: attempt 3 with a 1.2 ns span and a fine step scaled by the fine codes already run. A free run's period comes from one period at least, and a run whose span shows fewer than two rising edges is run again with a 2.4 ns span: in the search's first round at ss, bands 64 and 65 run at about 640 ps (their tt periods 1.6 times, as band 35 runs at 396 ps there), and a 1.2 ns span then holds a single edge in about one run in eight. The bench printed `cpu_s` 959 and `cpu_chain_s` 414 at tt (commit 01f8c6d, before the bench moved onto the shared module), with 19 free runs and 5 races (524 s for the races, against 632 s for the same decks in the run of 085d7fd, so about 1150 s at that run's load).

What the shorter free runs change: ngspice gives the same waveform up to the earlier stop (one free run stopped at 4.0 and at 4.4 ns agreed at every point before 4.0 ns), so the tt runs of 085d7fd show what a shorter run reads. A 1.2 ns span after the 2 ns settle reads −0.0018 to −0.0073% off the old free runs at bands up to 64 and −0.009 to −0.013% at bands 65 and 66, against each run's own drift from its first to its last period of +0.002 to +0.043% at the bands near the targets. At tt the same codes are raced and every race figure is unchanged; the free-run column moves by up to 0.011%. At ss and ff, which were not run, a code whose free-running error lies within about 0.01% of a window edge may be raced one fine code over.

Release bench: its band search now starts from the same short table, with the end bands and the table's bands in one round, and its four releases run side by side: 6 free runs, 747 s, chain 259 s, every figure unchanged (commit 22e0574). It misses the 300 s aim, because its four releases alone took 521 s (95 to 169 s each): a release is 8.6 to 15.2 ns of the whole rig, and the 6.9 ns before it, one reference period running and one parked, is freqdet's own sequence.

Not taken: the release rows printed by the detector bench. The detector's races release the ring only at bands near the N = 8 and 15 rates and at fine codes other than 64, never at band 0 with N = 15 or band 127 with N = 8, so its own releases do not try every release condition of the release bench. Running the release bench's four releases inside the detector would save only the release bench's band search (about 140 s at tt) and bring the detector to about 1560 s.

## Release rows in the detector bench

Taken at commit c3ebdf5, as the architecture (Run time) and DR21 ask for a bench's own rows from the bench that already runs their circuit. The detector bench makes the release checks on every race, whose decks now also write the eight phases, and on two releases of its own at fine 64, band 0 with N = 15 and band 127 with N = 8, which run beside its rounds from the second on. The release bench and its band search are gone. The releases at the bands nearest 2.5 and 4.6875 GHz gave way to the races, which release the ring at codes within 1% of N = 8 and 15, in the same bands or the next ones.

A release must be read over N + 3.5 periods after edge k+2, and the release bench took that length from a free run of the band. The detector bench runs each end release N + 3.5 periods of a bound on the period (the start table scaled by the nearest band run at fine 64, 20% over at band 0 and 10% over at band 127) and reads it up to N + 3.5 of its own last periods. At every corner the waveform agreed with the release bench's run of b2b461f at every time point before that run's stop, so both end-band release lines and both figures are unchanged: `start_errors` 0, 0 and 1, `tap_error_ps` 22.802, 33.766 and 14.014 at tt, ss and ff (`signoff sim` of c3ebdf5, schematic). Every race line is unchanged too.

The bench printed `cpu_s` 1160, 1374 and 1196 s at tt, ss and ff on a busier machine than the sign-off run of b2b461f, where the detector and release benches took 1361, 1525 and 1349 s together. At that run's CPU for each of its runs it takes about 940, 1120 and 910 s, about 21 CPU-minutes less over the three corners. The end releases run 1 to 8% more time points than the release bench's, since they run to their bounds.

A first form ran the end releases first in the round of the first races, with the same figures. At ss that round holds a single race, so the chain grew by the band 127 release less that race: `cpu_chain_s` 646 s at ss (working tree before c3ebdf5, the three corners side by side) against the 600 s of the architecture. Beside the rounds, the releases leave the chain to the rounds, 498 s at ss in the sign-off run of b2b461f; on this busier machine the bench printed 570 and 618 s at ss in two runs of the same bench (the second that of c3ebdf5).


## Step limit and solver

In the clean-clone sign-off run of b8bed6b the bench took 1145, 1396 and 1211 s of CPU at tt, ss and ff, 87 yardstick units over the three corners against the architecture's 65. Every step of its decks sits at the 4 ps limit: a 3.2 ns free run has 828 time points with one rejected, a 10.7 ns race 2739, at 3.3 to 3.7 Newton iterations a point, and the device load is 85% of the CPU.

Attempts on the decks of that run (schematic, tt), each run alone under ngspice with one setting changed, two at a time. The iterations and time points are the firm measure; CPU moves with the machine's load.

| Free run at band 64, fine 58 | Time points (rejected) | Iterations | Period (ps) | Free-running error at N = 8 |
|---|---|---|---|---|
| 2 ps limit | 1626 (1) | 5247 | 395.954 | +1.022% |
| 3 ps | 1094 (1) | 3894 | 396.013 | +1.007% |
| 4 ps, the bench | 828 (1) | 3074 | 396.098 | +0.985% |
| 5 ps | 669 (2) | 2608 | 396.203 | +0.958% |
| 8 ps | stopped at 1.76 ns on a 1e-23 s step at `xbone.n_m0_g` | | | |
| 8 ps, `xmu=0.45` | 435 (4) | 1953 | 394.910 | +1.289% |
| 8 ps, `xmu=0.45 chgtol=1e-17` | 2075 (844) | 9036 | 395.515 | +1.134% |
| 8 ps, `trtol=1` | 836 (343) | 4394 | 396.501 | +0.882% |

- Step limit: the period grows with the square of the limit, 0.012 ps per ps² at this band, so a 4.5 ps limit already moves the free-running error by its 0.013% tolerance, and the race figures, which have none, move with it. At 8 ps the code-bit buffer's extracted nodes stop undamped trap, as they stop the window bench (the race of N = 8 fast stopped at 7.007 ns on the same node), and damping or a charge floor moves the period by 0.15 to 0.30%, more than the raced codes' distance from their window edges.
- trtol: with the default chgtol the truncation test never cuts a step at 4 ps, so a looser trtol changes nothing, and a tighter one only adds rejected steps.
- Print step: the 1 ps print step sets only the first step; `wrdata` writes the computed points.
- Race stop: `valid` rises at up to 10.63 ns at ss, so the 10.7 ns stop cannot come in.
- Free-run settle: read to an earlier stop, the free runs of that run move by up to 0.015% with a 1.8 ns settle and 0.028% with 1.6 ns (ss). With the 1.8 ns settle, the bench's own search driven on those periods takes band 12, fine 69 of N = 15 fast at ss from +0.995% to +1.003%, out of its window, so that case would race another code. It would have saved 6% of the free runs.

Fix (commit d59ee43): each rig deck keeps only the vectors it writes (`save`) and solves on KLU in place of Sparse 1.3. Both keep the time points and Newton iterations. In the race of N = 8 fast, `save` takes the deck from 93 to 33 MB and KLU its factor and solve time from 11.5 to 5.0 s. The detector bench, run one run at a time with the header, cells netlist and ngspice setup of the clean-clone run of b8bed6b, on a run pool of its own since the machine's pool held it behind the loop's runs:

| Detector bench (schematic) | tt, 34276b7 | tt, d329ed3 | ss, d329ed3 | ff, d329ed3 |
|---|---|---|---|---|
| `cpu_s` (s) | 1287 | 1170 | 1479 | 1192 |
| `cpu_chain_s` (s) | 452 | 409 | 682 | 374 |
| free runs, races, end releases (s) | 473, 568, 247 | 437, 513, 221 | 574, 597, 305 | 473, 512, 209 |

The two tt runs ran side by side, and the ss and ff runs side by side after them, with no bench of 34276b7 beside them, so their CPU is not a comparison; at ss two free runs were run again with the longer span, as in the clean-clone run. Every printed line but the CPU lines and the runs at once (one here, `DETECTOR_JOBS=1`) is that of the clean-clone run at each corner: the same runs and rounds, periods, raced codes and errors, start offsets, arbiter margins and release lines, so `wrong_signs` 0, 0 and 0, `start_offset_ps` 6.011, 6.489 and 6.743, `start_errors` 0, 0 and 1 and `tap_error_ps` 22.802, 33.766 and 14.014 at tt, ss and ff. The bench of d329ed3 took 9% less CPU at tt (8% in the free runs, 10% in the races and end releases), about 79 units over the three corners at the CPU of the clean-clone run, still over the 65. Not fixed: the 4 ps limit holds the decks' time points, and no setting of the step tried keeps the figures.
