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

**Fix.** The staircase runs 32 offsets, the DCO segments are 4.5 slow periods on KLU, and the staircase run ends 50 ps after its last reading (Model bench, Runs and fits). At tt on commit e995d2c (standalone, `--jobs 2`, load 9 to 10) the fits took 1301 s: `dco_bands` 255, `dco_n15_0` 43, `dco_fine0` 423, `tdc_staircase` 559 and `fit_release` 21 s. Every fit stayed within its resolution (below). The staircase has 17075 accepted time points against 34789, and the DCO runs 10% fewer. Scaled by time points to the first run's load, the fits come to about 1070 s and the staircase to about 475 s.

## Open

The aim of about 1000 s for the fits and 450 s for the staircase is missed at tt. With the 20 offsets of the lock region and the two that place the second and third edges, it cannot go much below 24 cycles. Six or fewer points beyond them spread the mean step by 1% rms or more over the stretches above. The tdc bench's 50 ps step limit shifted that bench's margins by 0.09 ps for 5 to 6% fewer Newton iterations (failure note on the tdc bench's CPU). It was not tried here. Other levers not tried: a shorter settle for the band run alone, whose table needs less precision than the fine runs (about 25 s). Segments sized by the corner's own periods from the band run would also help, by about a quarter of the fine runs at tt and more at ff. There the same commit took 1548 s for the fits, with 657 s in `dco_fine0`, since a slow period at the ff bands holds about 2.7 of the ring's periods.

## The fits, 8cb83f6 and e995d2c

Two standalone runs at tt, `benches/model.py --corner tt --jobs 2`, on commit 8cb83f6 (64 staircase offsets, DCO segments of 5 slow periods) and on commit e995d2c (32 offsets, 4.5 slow periods on KLU), schematic (transistors). On e995d2c the chain's race fit was left out, since no run `fit_race` exists on that commit. Both ran with other benches on the machine, at a load of about 8 and 9 to 10 on 8 cores. The accepted time points are the firmer measure, since the CPU moves with the load.

| Run at tt | CPU (s), 8cb83f6 | CPU (s), e995d2c | Time points, 8cb83f6 | Time points, e995d2c |
|---|---|---|---|---|
| `dco_bands` | 273 | 255 | 6847 | 6179 |
| `dco_n15_0` | 49 | 43 | 1051 | 959 |
| `dco_fine0` | 458 | 423 | 11371 | 10256 |
| `tdc_staircase` | 965 | 559 | 34789 | 17075 |
| `fit_release` | 20 | 21 | | |
| the five fits | 1765 | 1301 | | |
| `period`, `tdc_noise`, `tdc_edge`, `isf`, `noise`, `noise_cap` | 51, 0, 3, 538, 4, 22 | 58, 0, 3, 528, 4, 25 | | |
| `lock_n8`, `lock_n10`, `lock_n15` | 151, 153, 151 | 140, 153, 145 | | |
| model, proposal | 140, 1 | 121, 1 | | |
| total (`cpu_total_s`) | 2980 | 2480 | | |
| longest chain (`cpu_chain_s`) | 1118 (staircase, then `lock_n10`) | 1038 (band run, N = 15 fine run, noise decks, then the model) | | |

The five fits took 26% less CPU, 1301 s against 1765 s. Per accepted time point the run of e995d2c took 18% more CPU in the staircase (32.7 against 27.7 ms) and 2% more in `dco_fine0`, where KLU alone saved 18% in a check run under equal load (failure note on the fits' CPU). Scaled by time points to the load of 8cb83f6, with KLU's 18%, the fits would take about 1070 s and the staircase about 475 s. Both stay above the aim of about 1000 s and 450 s (see that note). The staircase is no longer in the longest chain. On e995d2c the lock times, bandwidth, peaking, jitter and σ moved by at most 35 ns, 0.11 MHz (bw_max), 0.03 dB, 0.009 ps and 0.01 ps from the run of 8cb83f6. GAIN stayed Kp 9/2^6, Ki 3/2^10.

Every printed fit moved by less than its resolution:

| Fit at tt | 8cb83f6 | e995d2c |
|---|---|---|
| c0 at N = 8 ... 15 | 74.40, 59.64, 61.85, 70.25, 74.61, 75.54, 87.01, 110.12 | 74.44, 59.66, 61.86, 70.27, 74.62, 75.54, 87.00, 110.13 |
| t_fine at N = 8 ... 15 (fs) | 237.9, 239.9, 240.1, 242.0, 243.0, 245.5, 247.8, 248.4 | 238.4, 240.3, 240.2, 242.1, 243.1, 245.6, 248.1, 248.3 |
| bands at N = 8 ... 15 | 64, 56, 49, 43, 38, 34, 30, 26 | the same |
| N = 10 band: fine ends, first edge, divider, retime | 305.18 and 335.44 ps, 0.024 T, 77.9 ps, 69.2 ps | 305.18 and 335.45 ps, 0.024 T, 77.8 ps, 69.0 ps |
| TDC mean step, sign threshold | 5.56 ps (5.564), +0.00 ps | 5.54 ps (5.544), +0.00 ps |
| first three edges, fb late and fb early | +7.0, +16.0, +16.0 ps; −5.0, −11.8, −16.0 ps | the same |
| edges measured | 16 late, 16 early | 15 late, 15 early |

The c0 moved by at most 0.04 codes and t_fine by at most 0.21% (N = 8). The mean step moved by −0.35%. Every reading of the 32 offsets is the reading of that offset in the 64-offset run. Beyond the third edge the edges now come from the coarser grid (late +28, +28, +28, +50 ... +83.5 ps, against +24, +28, +36, +40 ... +88 ps).

At ff the same commit e995d2c (standalone, `--jobs 2`) printed every fit and the noise budget's sources, which come from the schematic (transistors). Against the ff fits of commit a3adaf9 (Results at ff, 64 offsets and 5 slow periods), c0 moved by at most 0.07 codes (N = 14, 62.50 to 62.57) and t_fine by at most 0.1 fs. The mean step went from 4.50 to 4.52 ps. The threshold, the first three edges on each side (+5.0, +11.8, +11.8 and −4.0, −9.0, −11.8 ps), the N = 10 band's ends, first edge, divider delay and release, GAIN (Kp 13/2^6, Ki 9/2^11) and the noise sources stayed the same to the digits printed; the retime delay went from 50.2 to 50.3 ps. The fits took 1548 s of CPU: `dco_bands` 258, `dco_n15_0` 62, `dco_fine0` 657, `tdc_staircase` 553 and `fit_release` 18 s. At ff the fine runs' bands are high (88 at N = 10), where a slow period holds about 2.7 of the ring's periods, so the DCO segments there are long. The noise decks took 60, 0, 3, 581, 6 and 11 s and the lock runs 152, 159 and 148 s. The model part then stopped as before (failure note "Model at ff: sigma and the transfer did not settle"), so the run printed no total, chain or figures.

## The chain, 3b7026d

**What happened.** In the clean-clone run of 8a4eb11 the bench took 1111, 1017 and 1285 s at tt, ss and ff (chains 414, 409 and 484 s) on a machine that counts about 0.42 of the slowest machine's seconds, so it sits at or a little over its 2400 s and its 1000 s chain (the architecture, Run time). The chain was the band run, the N = 15 fine run, the noise decks and then the model's four runs in lock and its noise runs, all in one thread one after the other.

**Attempts.** At tt, `signoff sim signoff/snipe.toml model --corner tt` with `SNIPE_MODEL_JOBS=2`, load 8 to 9 on 8 cores from four other workers. The machine counted 2.5 times the CPU of the run of 8a4eb11, so each change is judged by the same run's per-run CPU.

| Change | Run CPU (s) | Chain (s) | Figures | Kept |
|---|---|---|---|---|
| none (the runs of 3b7026d added up as the chain of 8a4eb11 had them) | 2782 | 1127 | | |
| the five model runs in lock (`model_lock`, `model_halved`, `model_doubled`, `model_probe8`, `model_noise`) each in a process of its own, side by side | 42, 43, 44, 33, 40 | 969 | the same | yes |
| and `noise` beside `noise_cap` | 14, 64 | 955 | the same | yes |
| the clk_sd schedule of the model once a ratio and phase, not once a lane (offline, 896 lanes, 3072 cycles) | 2.8 against 2.9 | | bit for bit the same | no: 3 to 4% of one model run |

The run of 3b7026d printed every figure, fit, noise source and lock case of the tt column of the run of 8a4eb11 (Model bench, Results) to its last digit. Its total is 2782 s and its chain 955 s; the chain is 34% of the total, against 37% in the run of 8a4eb11, which at that run's machine would be about 380 s of its 1111 s (an estimate by the ratio, not a run). The model processes' CPU includes their start, about 1 s each.

Levers looked at and not tried, with the reason:

| Lever | CPU it would take off | Why not |
|---|---|---|
| the DCO noise halved and doubled at N = 10 only, the figure's ratio | about a quarter of the model runs' CPU | the per-N sensitivity in Model bench, Loop in lock at tt, goes |
| lock decks at a longer step limit than 2.5 ps | a part of the 610 s of lock runs | the race is resolved to one time step, so the searches move |
| a phase ending nearer 300 ns after the lock | about a fifth of the lock runs | the set is stored at another cycle, so the reloads move |
| the kick run split over two decks side by side | about 250 s of the chain | the kicks' one least-squares fit changes, and c with it |
| 32 bias points in place of 64 | about 40 s | the convergence from 32 to 64 points is no longer shown |
| one harness build for every N | about 40 s, not in `cpu_total_s` | the ratio is a build parameter of the harness |

**Still open.** The chain is 15% shorter; the total is not lower, and at about 0.42 of the slowest machine's seconds it stays at or a little over 2400 s at ff. No run that the figures need was found that could be cut without moving a figure.

## One TDC sweep (DR42)

**What happened.** In the clean-clone CI run of 76b0554 the model bench took 235 yardstick units over three corners (78, 70 and 88) and the tdc bench 156, against 320 units for the model bench with the TDC rows and a chain of 30 units (the architecture, Run time). The TDC was swept twice a corner outside the loop: the tdc bench's 85 offsets on its own deck and the model bench's 32-offset staircase on the loop bench's TDC deck.

**Attempts.** `signoff sim signoff/snipe.toml model --corner tt` with `SNIPE_MODEL_JOBS=3`, schematic, on a machine shared with three other workers (yardstick 20.9 s, `make yardstick` in the same hour, load about 6.5).

| Change | Run CPU (s) | cpu_s, cpu_chain_s (s) | Figures | Kept |
|---|---|---|---|---|
| the staircase from the tdc bench's deck: its 85 offsets in three parts and a part of 17 offsets 1 ps apart from −8 to +8 ps, every reading of the four parts in the staircase (commit ba6e309) | `sweep0` 216, `sweep1` 198, `sweep2` 229, `sweep_zero` 126 | 1759, 408 | every TDC row that of the tdc bench of 64d2df5 to the digit; threshold −0.50 ps against 0.00, mean step 5.601 ps against 5.544; σ at N = 10 1.037 ps against 0.906, `bw_mhz` 9.82 against 10.32, `jitter_rms_ps` 0.917 against 0.884 | no |
| the 1 ps part at the half picosecond, −9.5 to +9.5 ps (20 offsets), and inside ±9.5 ps the staircase from it alone (commit acbfe9d) | `sweep0` 249, `sweep1` 216, `sweep2` 237, `sweep_zero` 148 | 1875, 409 (89.8 and 19.6 units) | every TDC row the same; threshold 0.00 ps and first edges +7.0 and −5.0 ps as before, mean step 5.601 ps; σ, `bw_mhz`, `bw_max_mhz`, `peaking_db`, `jitter_rms_ps` and the probe check as before to the digit, `lock_search_us` 0.435 against 0.432 µs (Model bench, Results) | yes |

On a grid through zero the threshold falls between the readings at −1 and 0 ps, half a step from the one on the half picosecond; both are within the grid's resolution of the threshold, which lies between −0.5 and 0 ps (the reading at 0 ps is fb late). The model's σ is the rms of the PFD error about zero, so it counts the error's mean, which sits at the threshold: √(0.906² + 0.5²) = 1.035 ps. The probe is σ/4, and a larger probe lowers the gain that it measures (DR14), so the bandwidth moved by 5% with no change in the circuit. The staircase therefore keeps its grid within ±9.5 ps.

Levers looked at and not tried, with the reason:

| Lever | CPU it would take off | Why not |
|---|---|---|
| reltol 3e-4 after the start in the sweep's deck, as the staircase had it at 1e-4 | about 19% of the sweep | six of the 85 readings and step_min_ps moved (failure note on the tdc bench's CPU, A looser reltol) |
| the N = 15 code's period read again on the kick deck (`period`) | 24 s at tt | not a repeat: the kick deck has the dco bench's load, not the fit deck's, so its period is not the fit's (Model bench, Runs and fits) |
| the N = 10 band's fine 0, 64 and 127 in place of N = 10's own two codes in `dco_fine0` | 2 of 17 segments, about 20 s | the end-to-end step is not the local one, so c0 and t_fine at N = 10 move and the bandwidth with them |
| no warm-up cycle before the 1 ps part | one of 21 cycles | the first counted cycle, at −9.5 ps, would take the sample flops' first clock from their start-up state, which moves the margins by about 0.14 ps, 0.5 ps from an early code edge at ff (−9.0 ps) |

At ss and ff the same commit's runs (one corner at a time, the same machine) took `sweep0` to `sweep_zero` 253, 254, 238 and 169 s and 235, 208, 206 and 133 s, `cpu_s` 1919 and 1957 s (91.9 and 93.7 units) and chains of 431 and 498 s (20.6 and 23.9 units), with every TDC row that of 64d2df5; the staircase's changes there and the figures that moved with them are in Model bench, Results.

**Status.** Kept (commit acbfe9d). On this machine the bench with the TDC rows takes 275.3 units over the three corners and a chain of at most 23.9 units (ff), against 320 and 30; the tdc bench's 156 units and the staircase's run are gone, and the 1 ps part adds about 150 s a corner. CI's table has not run it. Units move by about a fifth between machines, and this machine counts fewer: the bench's runs other than the sweep take 49 units at tt here, where the CI run of 76b0554 counted the bench with its 32-offset staircase at 78. No other lever inside the bench that keeps its figures was found (table above).
