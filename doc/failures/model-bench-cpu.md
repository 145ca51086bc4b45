# Model bench: the transistor fits over their CPU share

**What happened.** The model bench's five fit runs took 1765 s of CPU at tt (commit 8cb83f6, standalone, `--jobs 2`, machine load about 8 on 8 cores): `dco_bands` 273, `dco_n15_0` 49, `dco_fine0` 458, `tdc_staircase` 965 and `fit_release` 20 s. The bench has 2400 s a corner and a longest chain of 1000 s (the architecture, Run time). The noise decks (about 620 s) and the lock runs (about 150 s each) come on top, and more runs are to be added, so the fits were to come down to about 1000 s with the staircase under about 450 s.

**Cause.** The staircase is one cycle of 1.6 ns a fb offset, and every cycle costs about the same: 515 to 570 accepted steps in each of the 64 cycles of 8cb83f6, near zero as far out. The DCO segments were 5 slow periods long (2 of settling, 3 read), which is 8.5 periods of the ring at tt.

**Attempts.** DCO decks at tt on transistors, four segments (band 26 at fine 55 and 87, band 49 at fine 46 and 78), run two at a time under the same load:

| Setting | CPU (s) | Periods (ps) | Kept |
|---|---|---|---|
| trap, 4 ps step limit (as before) | 113.5 | 199.6442, 207.5918, 316.2157, 323.8952 | |
| and KLU | 92.8 | the same to 0.1 fs | yes |
| KLU, 6 ps step limit | 71.8 | 200.1027, 208.0201, 316.5093, 324.1836 (0.23% long at band 26) | no |
| KLU, 8 ps step limit | | stopped on a singular matrix (n.xdd5.n5#di) | no |

Six segments with two band switches (bands 64, 56 and 49, two codes each, KLU):

| Settle, window (slow periods) | CPU (s) | Band 56 codes 44 and 76 against 2 and 3 | N = 9 c0, t_fine against 2 and 3 | Kept |
|---|---|---|---|---|
| 2, 3 | 201.6 | | | |
| 1.5, 3 | 182.4 | −29.8, −10.5 fs | +0.085 code, +0.25% | yes |
| 1.25, 2.75 | 165.3 | −61.0, −13.7 fs | +0.157 code, +0.62% | no: half the t_fine tolerance, and a window of 2.75 slow periods holds only about 3.0 periods at ss |

The staircase's offsets were chosen from the 64 readings of 8cb83f6. A reading depends only on its own offset, so any subset of them gives that subset's fit. Every subset below keeps the threshold (0.00 ps) and the first three edges on each side (+7.0, +16.0, +16.0 and −5.0, −11.8, −16.0 ps). The mean step weights the readings by their tap count, so the few points far out set it. The spread is that of each subset against the 64 offsets, on the tt staircase stretched by 0.75 to 1.35 to stand for the other corners.

| Offsets beyond ±9.5 ps (each side) | Cycles | Mean step at tt against 5.564 ps | Spread over stretches, rms and worst |
|---|---|---|---|
| 14, 18, 38, 62, 86 | 30 | −0.70% | 1.24%, 3.15% |
| 14, 18, 62, 74, 82 | 30 | −0.69% | 0.97%, 1.93% |
| 14, 18, 34, 54, 74, 98 | 32 | −0.24% | 1.13%, 4.07% |
| 14, 18, 38, 62, 86, 98 | 32 | −0.70% | 1.09%, 3.15% |
| 14, 18, 38, 62, 70, 86 (kept) | 32 | −0.35% | 0.90%, 2.19% |
| 14, 18, 26, 38, 54, 74, 98 | 34 | +0.47% | 0.99%, 2.55% |

**Fix.** The staircase runs 32 offsets, the DCO segments are 4.5 slow periods on KLU, and the staircase run ends 50 ps after its last reading (Model bench, Runs and fits). At tt on commit e995d2c (standalone, `--jobs 2`, load 9 to 10) the fits took 1301 s: `dco_bands` 255, `dco_n15_0` 43, `dco_fine0` 423, `tdc_staircase` 559 and `fit_release` 21 s. Every fit stayed within its resolution (Model bench, Run time). The staircase has 17075 accepted time points against 34789, and the DCO runs 10% fewer. Scaled by time points to the first run's load, the fits come to about 1070 s and the staircase to about 475 s.

## Open

The aim of about 1000 s for the fits and 450 s for the staircase is missed at tt. With the 20 offsets of the lock region and the two that place the second and third edges, it cannot go much below 24 cycles. Six or fewer points beyond them spread the mean step by 1% rms or more over the stretches above. The tdc bench's 50 ps step limit shifted that bench's margins by 0.09 ps for 5 to 6% fewer Newton iterations (failure note on the tdc bench's CPU). It was not tried here. Other levers not tried: a shorter settle for the band run alone, whose table needs less precision than the fine runs (about 25 s). Segments sized by the corner's own periods from the band run would also help, by about a quarter of the fine runs at tt and more at ff. There the same commit took 1548 s for the fits, with 657 s in `dco_fine0`, since a slow period at the ff bands holds about 2.7 of the ring's periods.
