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

