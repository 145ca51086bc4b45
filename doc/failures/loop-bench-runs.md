# Loop bench: earlier runs

The loop bench's runs before the sign-off run that the loop page (Closed loop, Results) reports, newest first, with the settings of each. The failure notes on the loop bench cite them. Figures are transistors unless a run says that the model oscillator and divider stand in.

## Commit f1bc8fb at tt

The loop bench of commit f1bc8fb (the judged agreement of DR44 and the settled DJ figure of DR45) through `signoff sim` at tt on a shared machine, with no yardstick run; transistors, with the model oscillator in the settling run and the lock-time models in the behavioural runs, and the DCO-edge model for the settled figures. Its fits, settling run, transistor run and behavioural run give the tt figures of the clean-clone run of 76b0554 below to the printed digit.

| Figure, tt | Value |
|---|---|
| `agreement_pct`: Kp scale fitted to the transistor and behavioural step cycles (rms residual) | 5.9: 1.012 (0.28 ps) and 1.072 (0.21 ps) |
| `agreement_step_pct`; `agreement_change_pct` (change of each less its line); `agreement_raw_pct`; `agreement_python_pct` | 3.7; 9.6 (15.43 and 16.33 ps); 5.2; 1.4 |
| `dj_pp_ps` (fitted grid) | 1.53 (1.44) |
| `dj_settled_fraction`, `dj_settled_model_pp_ps`, `dj_window_share_min` | 0.2438, 1.63 ps, 0.47 |
| `dj_settled_model_worst_pp_ps` over 40 fractions | 1.89 ps |
| `cpu_s`, `cpu_chain_s` | 4278, 2310 |

DJ over the 10 held cycles is 94% of the model's settled figure at the run's fraction, and a held window could show as little as 47% of it. ss and ff have not been run with these figures.

## Clean-clone run of commit 76b0554

The loop bench in the clean-clone `.ci/run` of commit 76b0554 (the first update after a restart held, DR36) at tt, ss and ff, beside every other bench; transistors, as below. Its fits equal those of the run of b8bed6b.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run: cycles, all at the first length; `locked` from cycle (rule held at, run and model's latest) | 100; 74 (73, 73) | 100; 72 (71, 71) | 104; 77 (76, 76) |
| settling run: last 16 errors (ps), mean (ps) | +0.4 to +1.2, +0.79 | -0.1 to +1.2, +0.63 | +0.3 to +1.1, +0.66 |
| settled test: window's compared cycles; readings late and early, trend (ps a cycle), move (LSB) | 81 to 96; 8 and 8, 0.022, 0.0000 | 81 to 96; 9 and 7, -0.031, -0.0020 | 85 to 100; 5 and 11, 0.022, 0.0059 |
| transistor run: start error (ps), drift (ps a cycle) | -0.09, 0.098 | -0.26, 0.154 | -0.26, 0.075 |
| `locked`, `dj_pp_ps` (fitted grid) | 1, 1.53 (1.44) | 1, 2.65 (2.02) | 1, 0.75 (0.96) |
| `agreement_pct`; raw; `agreement_python_pct` | 3.7; 5.2; 1.4 | 3.9; 3.0; 5.7 | 1.9; 1.2; 3.0 |
| CPU: restart fit, settling run, transistor run (s) | 533, 2641, 2716 | 413, 2572, 2042 | 684, 2955, 3361 |
| `cpu_s`, `cpu_chain_s` (s); in yardstick units (26.9 s) | 6505, 3501; 241.6, 130.1 | 5612, 2917; 208.5, 108.4 | 7660, 4338; 284.6, 161.2 |

## Clean-clone run of commit b8bed6b

The loop bench in the clean-clone `.ci/run` of commit b8bed6b at tt, ss and ff, beside every other bench. Transistors, with the model oscillator and divider in the settling run and its model restart fit, and the lock-time models in the behavioural restart fit and step run. The settling run wrote no gain (GAIN 0x347A to the logic's lock, LOCKGAIN 0x141A from it), the transistor run and the behavioural step run 0x141A in both words, the restart fits 0x0000.

| Figure | tt | ss | ff |
|---|---|---|---|
| fit: band, fine code, t_fine, t_tdc | 49, 62.19, 238.3 fs, 5.69 ps | 24, 106.68, 406.4 fs, 7.78 ps | 88, 72.80, 140.6 fs, 4.60 ps |
| settling run: cycles, all at the first length; `locked` from cycle (rule held at, run and model's latest) | 104; 75 (74, 75) | 100; 72 (71, 72) | 104; 79 (78, 78) |
| settling run: last 16 errors (ps), mean (ps) | +0.3 to +1.1, +0.72 | -0.4 to +1.0, +0.32 | +0.1 to +1.1, +0.57 |
| settled test: window's compared cycles; readings late and early, trend (ps a cycle), move (LSB) | 85 to 100; 10 and 6, 0.028, -0.0039 | 81 to 96; 5 and 11, -0.041, 0.0059 | 85 to 100; 3 and 13, 0.053, 0.0098 |
| transistor restart fit: word, offset | 62.244, 347.2 ps | 106.722, 229.3 ps | 72.971, 292.1 ps |
| behavioural restart fit: word, offset | 62.187, 342.8 ps | 106.683, 257.5 ps | 72.803, 298.5 ps |
| transistor run: start error (ps), drift (ps a cycle) | -0.09, 0.117 | -0.26, 0.164 | -0.26, 0.062 |
| transistor run: step cycles 11 to 20 (ps) | 40.3 to 25.3 | 41.4 to 19.5 | 40.0 to 28.3 |
| behavioural step run: held cycles; step cycles (ps) | -0.9 to +0.3; 40.3 to 24.0 | -1.9 to +0.6; 39.9 to 20.6 | -0.6 to -0.0; 40.0 to 28.4 |
| `locked`, `dj_pp_ps` (fitted grid) | 1, 2.15 (1.39) | 1, 3.18 (1.88) | 1, 0.75 (0.75) |
| `agreement_pct`; raw; `agreement_python_pct` | 4.1; 5.6; 2.3 | 4.0; 4.7; 8.0 | 1.7; 1.2; 3.0 |
| devices, transistor deck | 1510 | 1510 | 1510 |
| CPU: restart fit, settling run, transistor run, behavioural runs (s) | 635, 3286, 3074, 3 | 483, 2987, 2407, 4 | 776, 3420, 3616, 4 |
| `cpu_s`, `cpu_chain_s` (s); in yardstick units | 7664, 3964; 177.7, 91.9 | 6497, 3352; 150.6, 77.7 | 8533, 4728; 197.9, 109.6 |

The loop locks on transistors at every corner, and every loop row is met: DJ within 0.75 to 3.18 ps against 5 ps, and the transistors' step response within 1.7 to 4.1% of the behavioural model's against 20%. Every settling run settled at its first length, with its window wholly after the logic's switch to LOCKGAIN. The deck drives its band and ratio pins through 500 Ω from the logic's bridge (110 devices fewer than with kit buffers), which moves the transistor figures within their limits; the settling runs, whose deck is unchanged, give the figures of the earlier runs to the printed digit. The run's yardstick took 43.1 s (README, Run time). The lock transient plot is that of the tt run:

## Commit 89c1fc9 at tt

The loop bench of commit 89c1fc9, where the logic takes no reading at the first compared edge after a restart (SNIPE design review, DR36), through `signoff sim` at tt on a shared machine with no yardstick run, beside the tt figures of the clean-clone run of b8bed6b (equal to those of b2e5d47). The fits and both restart fits give the same figures, since their gains are zero.

| Figure, tt | b8bed6b | 89c1fc9 |
|---|---|---|
| settling run: cycles, all at the first length; `locked` from cycle (rule held at, run and model's latest) | 104; 75 (74, 75) | 100; 74 (73, 73) |
| settling run: last 16 errors (ps), mean (ps) | +0.3 to +1.1, +0.72 | +0.4 to +1.2, +0.79 |
| settled test: window's compared cycles; readings late and early, trend (ps a cycle), move (LSB) | 85 to 100; 10 and 6, 0.028, -0.0039 | 81 to 96; 8 and 8, 0.022, 0.0000 |
| transistor run: start error (ps), drift (ps a cycle) | -0.09, 0.117 | -0.09, 0.098 |
| transistor run: step cycles 11 to 20 (ps) | 40.3 to 25.3 | 40.4 to 25.7 |
| behavioural step run: held cycles; step cycles (ps) | -0.9 to +0.3; 40.3 to 24.0 | -0.5 to +0.3; 39.7 to 24.0 |
| `locked`, `dj_pp_ps` (fitted grid) | 1, 2.15 (1.39) | 1, 1.53 (1.44) |
| `agreement_pct`; raw; `agreement_python_pct` | 4.1; 5.6; 2.3 | 3.7; 5.2; 1.4 |
| CPU: restart fit, settling run, transistor run (s); `cpu_s`, `cpu_chain_s` | 635, 3286, 3074; 7664, 3964 | 576, 2420, 2289; 5794, 3057 |

The model's lock cycle falls from 75 to 73 with the saturated early first reading no longer taken, so the settling run is four cycles shorter. The CPU figures are of different machines and are not compared. ss and ff have not been run on 89c1fc9.

## Development runs of commits 3021693 and b004d54

The loop bench through `signoff sim` at one corner each, with freqdet's arbiter and loaded replica, and the behavioural step run from its own restart fit. ss ran on 3021693 (`trtol=0.3` on the transistor decks), tt and ff on b004d54 (`trtol=0.2`); the tt run of 3021693 stopped in its transistor run at 67.9 ns (failure note on the tt transistor abort).

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run: cycles; `locked` from cycle | 52; none | 88 not settled (trend 0.197 ps a cycle), then 180; 72 | 100; 79 |
| settling run: mean of the last 16 errors (ps) | +0.55 | +0.52 | +0.50 |
| transistor restart fit: word, offset | 62.272, 347.1 ps | 106.705, 229.4 ps | 72.925, 297.4 ps |
| behavioural restart fit: word, offset | 62.187, 342.8 ps | 106.683, 257.5 ps | 72.803, 298.5 ps |
| transistor run: start error (ps), drift (ps a cycle) | -0.03, 0.194 | -0.31, 0.177 | -0.81, -0.030 |
| `locked`, `dj_pp_ps` | 1, 2.27 | 1, 3.00 | 1, 0.59 |
| `agreement_pct`, raw, Python | 2.6, 5.5, 3.2 | 3.8, 4.3, 10.2 | 1.4, 4.5, 1.4 |
| CPU: transistor run; `cpu_s`, `cpu_chain_s` (s) | 1585; 2889, 2019 | 1165; 5273, 3714 | 1872; 3979, 2428 |

## Scratch runs of the behavioural step at tt, ss and ff

The behavioural step run then started from the transistor run's restart offset (failure note on the behavioural step run).

Development runs of the behavioural step deck of commit 90b07c8 with the fits, restart fits and transistor runs of the clean-clone run of commit 544e465, read from its waveforms (the same fits and words as that run, so no fit was run again). The behavioural step run is the lock-time models; the transistor errors and `agreement_python_pct` are that run's, on transistors (schematic). Errors in ps, fb late positive.

| Figure | tt | ss | ff |
|---|---|---|---|
| transistor run: first error, held cycles 1 to 10 | -0.23; -0.7 to +1.1 | -0.32; -1.3 to +1.2 | -0.83; -0.8 to +0.8 |
| behavioural run: first error, held cycles 1 to 10 | -4.53; -5.0 to -2.9 | +27.03; +27.5 falling to +15.0 | +0.21; +0.2 to +1.6 |
| transistor run, step cycles 11 to 20 | 41.2 to 25.6 | 40.9 to 19.4 | 40.9 to 30.2 |
| behavioural run, step cycles 11 to 20 | 36.7 to 23.3 | 53.9 to 27.3 | 41.3 to 30.9 |
| `agreement_pct` (each less its held line), worst cycle | 3.5, 19 | 28.7, 20 | 2.2, 13 |
| `agreement_raw_pct`, worst cycle | 11.2, 11 | 32.6, 11 | 2.0, 18 |
| `agreement_python_pct` | 2.2 | 11.8 | 1.8 |
| CPU, behavioural step run | 3.4 s | 3.9 s | 3.8 s |

At tt and ff the behavioural run follows the transistors' step response within 1.4 and 0.9 ps once each run's held line is off. At ss it starts 27.4 ps late, because the preset fine code reaches the model DCO about 1.5 DCO periods sooner than it reaches the transistor DCO, and pulls in over the held cycles, so `agreement_pct` is over the model_agreement limit there (failure note on the behavioural step run). At tt the held cycles of the two runs have the same shape, 4.3 ps apart, and the raw gap is that start gap.

## Clean-clone run of commit 544e465

The loop bench in the clean-clone `.ci/run` of commit 544e465 at tt, ss and ff, beside every other bench. Transistors, with the model oscillator and divider in the settling run and its model restart fit. The settling run wrote no gain (GAIN 0x347A to the logic's lock, LOCKGAIN 0x141A from it), the transistor run 0x141A in both words, the restart fits 0x0000.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run: cycles; `locked` from cycle (model's nominal) | 52; none (75) | 88; 72 (71) | 100; 79 (78) |
| settling run: last 16 errors (ps), mean (ps) | -0.7 to +2.0, +0.77 | -0.7 to +1.1, +0.21 | +0.4 to +1.2, +0.73 |
| settled test: readings late and early, trend (ps a cycle), move (LSB) | 6 and 10, -0.015, 0.027 | 4 and 12, -0.005, 0.014 | 5 and 11, -0.005, 0.006 |
| transistor run: start error (ps), drift (ps a cycle) | -0.23, 0.159 | -0.32, 0.240 | -0.83, 0.169 |
| `locked`, `dj_pp_ps` (fitted grid) | 1, 2.14 (1.39) | 1, 3.20 (2.10) | 1, 1.65 (0.10) |
| `agreement_pct`; step cycles less the held line against the model from rest | 2.2; 3.8 | 11.8; 15.1 | 1.8; 2.4 |
| CPU: settling run, restart fit, transistor run (s) | 1816, 742, 3002 | 2819, 574, 2529 | 3295, 910, 3341 |
| `cpu_s`, `cpu_chain_s` | 6263, 4037 | 6590, 3349 | 8358, 4610 |

The transistor runs are those of the clean-clone run of fca3ffa, and gave its figures to the printed digit. The settling runs now take `trtol=0.2` and the logic's own switch of words, and all three settled at their first length; at ff the run of fca3ffa had stopped on a collapsed step (failure notes on the ff settling abort and on the loop bench's CPU, attempt 27).

## Bench run of commit 480b917 at tt

The loop bench of commit 480b917 through `signoff sim signoff/snipe.toml loop --corner tt`, alone on a machine shared with other benches. Transistors (schematic), with the model oscillator and divider in the settling run and its model restart fit. The runs ran LOCKGAIN at its reset value of that commit, 0xB719 (Kp 11/2^7, Ki 1/2^9), written into GAIN as well; both restart fits ran 0x0000 in both words. ss and ff were not run with this bench.

| Figure | tt |
|---|---|
| register words run | GAIN and LOCKGAIN 0xB719 (Kp 11/2^7, Ki 1/2^9); restart fits 0x0000 |
| fit: band, fine code, t_fine, t_tdc | 49, 62.19, 238.3 fs, 5.69 ps |
| model restart fit: word, offset, first reading | 62.240, 324.8 ps, -33 |
| settling start: excess, model count (worst), cycles | 0.46 LSB, 69, 80 |
| settling run (behavioural oscillator and divider): start error, last 16 errors | 41.3 ps, -0.2 to +0.9 ps |
| settled test over cycles 60 to 76: readings late and early, trend, word move | 4 and 12, -0.010 ps a cycle, +0.016 LSB |
| first window that passes, by its last update | cycle 72 |
| `settle_mean_ps` | +0.43 |
| transistor restart fit: period, word, offset | 319.949 ps at 62, 62.216, 347.4 ps |
| held cycles 1 to 10: errors, count, wrong signs | -0.7 to +1.1 ps, right, 0 |
| `start_error_ps`, `drift_ps_per_cycle` | -0.23, 0.167 |
| `locked` | 1 |
| `dj_pp_ps` (reference grid), `dj_fit_pp_ps` | 2.29, 1.50 |
| step cycles 11 to 20, transistors | 41.3, 40.9, 39.6, 36.7, 33.1, 30.2, 27.2, 24.3, 22.4, 19.6 ps |
| model from the state of cycle 10 (0.74 ps, reading +1, mean code +0.070 LSB) | 40.9, 41.0, 39.5, 36.4, 33.6, 30.8, 28.3, 25.8, 23.6, 21.5 ps |
| `agreement_pct`; step cycles less the held line against the model from rest | 4.6; 6.0 |
| CPU: block fits (bands, fine, tdc, release) | 175, 109, 144, 21 s |
| CPU: model restart fit, settling, transistor restart fit, transistor | 150, 2843, 673, 3360 s |
| `cpu_chain_s`, `cpu_s` | 4316, 7544 |

The settling run settles at its first length: the windows ending at cycles 20 to 68 fail (every reading late to cycle 59, the trend still -0.12 ps a cycle at cycle 68), and the windows ending at cycles 72 and 76 pass, against the model's worst count of 69 and nominal 62. The transistor run holds lock over its ten held cycles and follows the model's response from the state of cycle 10 within 1.9 ps (4.6% of the step). Read as the two-run form read it, the step cycles less the held cycles' straight line against the model's response from rest, the gap is 6.0%; the straight line carries the held drift of 0.17 ps a cycle ten cycles on, while the loop corrects it, which is why the model from the state is the figure. The clean-clone CI run of 17bb103, with the pair fitted at the corner (9/2^6, 3/2^10) and two transistor runs, gave 6.6% at tt, so the figure moved by -2.0 points with both the words and the form changed; the two changes were not run apart.

Against that CI run at tt, the one transistor run took 3360 s against 1988 + 1821 s for the two runs (33,511 time points against 37,294 in the two runs of b2b461f, 8.5% of them before the release), and the settling run 2843 s against 1886 s, for 80 cycles against 52 with the pair in lock. The bench took 7544 s against 7173 s, and its chain, now the block fits, the transistor restart fit and the transistor run, 4316 s against 3014 s, over the 4000 s and 2400 s of the budget (failure note on the loop bench's CPU, attempts 18 and 19).

## Development run at tt with the words 0x963A and 0x141A

The same bench (commit 480b917) with the reset words chosen later, GAIN 0x963A (Kp 9/2^6, Ki 3/2^10) and LOCKGAIN 0x141A (Kp 1/2^4, Ki 1/2^10), copied into `loop_model` for this run only. It is a development run: the block fits, the model restart fit and the transistor restart fit, whose decks write zero gains or none, were read from the waveforms of the bench run above, and only the settling run and the transistor run were run anew. Transistors (schematic), with the model oscillator and divider in the settling run. The runs ran 0x141A in both words.

| Figure | tt |
|---|---|
| settling start: excess, model count (worst), cycles | 0.30 LSB, 95, 104 |
| settling run (behavioural oscillator and divider): start error, last 16 errors | 41.1 ps, -0.2 to +1.1 ps |
| settled test over cycles 84 to 100: readings late and early, trend, word move | 6 and 10, +0.015 ps a cycle, +0.004 LSB |
| `settle_mean_ps` | +0.50 |
| held cycles 1 to 10: errors, count, wrong signs | -0.7 to +1.1 ps, right, 0 |
| `start_error_ps`, `drift_ps_per_cycle` | -0.23, 0.159 |
| `locked` | 1 |
| `dj_pp_ps` (reference grid), `dj_fit_pp_ps` | 2.14, 1.39 |
| step cycles 11 to 20, transistors | 41.2, 40.9, 40.4, 37.6, 35.9, 33.7, 31.3, 29.3, 27.4, 25.6 ps |
| model from the state of cycle 10 (0.71 ps, reading +1, mean code +0.067 LSB) | 40.9, 41.0, 39.9, 37.8, 35.6, 33.6, 31.6, 29.8, 28.1, 26.4 ps |
| `agreement_pct`; step cycles less the held line against the model from rest | 2.2; 3.8 |
| CPU: settling, transistor | 3557, 3276 s |

With the fits' and restart fits' CPU of the bench run above (1272 s, chain 284 s), the bench would take about 8100 s at tt and its chain about 4230 s, now set by the transistor restart fit and run (673 + 3276 s) and close to the settling chain (150 + 3557 s).

## Clean-clone CI run of commit 17bb103

The loop bench of commit d9e413c in the clean-clone `.ci/run` of commit 17bb103, at every corner through `signoff run` (README, Results). Transistors, with the model oscillator and divider in the settling run and its restart fit. The ss figures are those of the `signoff sim` run of d9e413c below to the printed digit.

| Figure | tt | ss | ff |
|---|---|---|---|
| fit: band, fine code, t_fine, t_tdc; gains | 49, 62.19, 238.3 fs, 5.69 ps; 9/2^6, 3/2^10 | 24, 106.68, 406.4 fs, 7.78 ps; 15/2^7, 5/2^11 | 88, 72.80, 140.6 fs, 4.60 ps; 13/2^6, 9/2^11 |
| model restart fit: word, offset, first reading | 62.240, 324.8 ps, -33 | 106.683, 239.8 ps, -33 | 72.841, 278.6 ps, -33 |
| settling start: excess, model count, cycles | 0.34 LSB, 43, 52 | 0.18 LSB, 45, 56 | 0.64 LSB, 43, 52 |
| settling run: start error, last 16 errors | 41.1 ps, -0.2 to +1.3 ps | 38.9 ps, -0.6 to +1.4 ps | 39.9 ps, -0.1 to +1.7 ps |
| settled test over cycles 32 to 48 (ss 36 to 52): readings late and early, trend, word move | 7 and 9, -0.050 ps a cycle, +0.006 LSB | 5 and 11, +0.041 ps a cycle, +0.015 LSB | 6 and 10, +0.031 ps a cycle, +0.018 LSB |
| integrator at the last frame, `settle_mean_ps` | 62.191, +0.45 | 106.664, +0.22 | 72.793, +0.65 |
| transistor restart fit: period, word, offset | 319.949 ps at 62, 62.216, 347.4 ps | 320.115 ps at 107, 106.717, 229.4 ps | 320.008 ps at 73, 72.942, 297.7 ps |
| `start_error_ps`, `drift_ps_per_cycle` | -0.23, 0.261 | -0.32, 0.280 | -0.83, 0.284 |
| `locked` | 1 | 1 | 1 |
| `dj_pp_ps` (reference grid), `dj_fit_pp_ps` | 2.97, 1.49 | 3.84, 2.10 | 2.66, 0.76 |
| `agreement_pct` | 6.6 | 16.1 | 5.1 |
| CPU: settling, transistor, step | 1886, 1988, 1821 s | 1880, 1579, 1551 s | 1971, 2333, 2337 s |
| `cpu_chain_s`, `cpu_s` | 3014, 7173 | 2385, 6254 | 3602, 8313 |

Every settling run passed the settled test at its first length, and the transistor runs locked at every corner. Against the CI run of cf2c148, the restart fit's period from the second interval lowered the ss drift (0.37 to 0.28 ps a cycle) and the tt and ff drift rose (0.21 to 0.26 and 0.28 ps a cycle). The word moved by -0.041 LSB at tt and +0.088 LSB at ff (62.257 and 72.854 before); at tt a lower word alone would lower the drift, so the rise there is not the word's, and its cause was not looked for. The reference-grid DJ is 2.97 and 2.66 ps at tt and ff, against 2.72 and 2.04 ps for the runs of e4aef0a read that way, and 3.84 ps at ss against 5.03. The drift that is left is still on the late side at every corner (the failure note on DJ against the reference grid).

## Bench runs of commits 3c0dd05 and d9e413c at ss

The loop bench through `signoff sim` at ss alone, first on commit 3c0dd05 (the settled test of DR22, the model restart fit at the skew, the preset and length from the loop model with the new test, DJ against the reference's grid), then on commit d9e413c (the transistor restart fit over three cycles, the period from the second fb interval), each with the bench's three runs at a time on a machine shared with other benches. They are set against the ss column of the clean-clone CI run of cf2c148, which had the same transistor decks as 3c0dd05; its reference-grid DJ is the one that the clean-clone run of e4aef0a gave when read that way (DR22). Transistors, with the model oscillator and divider in the settling run and its restart fit. tt and ff were not run with this bench; the CI run gives them.

| Figure | ss, cf2c148 | ss, 3c0dd05 | ss, d9e413c |
|---|---|---|---|
| model restart fit: word, offset, first reading | 106.697, 222.3 ps, – | 106.683, 239.8 ps (279.8 ps with the skew), -33 | same |
| settling start: excess, model count, cycles | 0.06 LSB, 30, 36 | 0.18 LSB, 45, 56 | same |
| settling run: start error, last 16 errors | 56.5 ps (7a63caa), -2.3 to -8.3 ps | 38.9 ps, -0.6 to +1.4 ps | same |
| settled test over the last window: readings late and early, trend, word | every error on one side, about -0.4 ps a cycle (-2.3 to -8.3 ps), +0.029 LSB | 5 and 11, +0.041 ps a cycle, +0.015 LSB | same |
| first window that passes, by its last update | – | cycle 40 | same |
| `settle_mean_ps`, `locked` | -5.45, 1 | +0.22, 1 | same |
| transistor restart fit: period, word, offset | 320.102 ps, 106.749, 229.4 ps | same | 320.115 ps, 106.717, 229.4 ps |
| `start_error_ps`, `drift_ps_per_cycle` | -0.32, 0.370 | -0.32, 0.370 | -0.32, 0.280 |
| transistor run, errors over cycles 1 to 10 | -1.3 to +2.4 ps | same | -1.3 to +1.9 ps |
| `dj_pp_ps` (reference grid), `dj_fit_pp_ps` | 5.03, 2.41 | 5.03, 2.41 | 3.84, 2.10 |
| `agreement_pct` | 13.4 | 13.4 | 16.1 |
| CPU: model restart fit, settling, transistor restart fit, transistor, step | – | 172, 1777, 442, 1416, 1418 s | 158, 2057, 630, 1584, 1569 s |
| `cpu_chain_s`, `cpu_s` | 1656, 3881 (CI run) | 2156, 5651 | 2457, 6475 |

The settling run now starts at 38.9 ps rather than 56.5 ps, and settles: the new test fails on the windows ending at cycles 20 to 36, where the readings are all late to cycle 26 and the trend is still -0.21 ps a cycle at cycle 36, and passes from the window ending at cycle 40 on, against the model's 39 at the nominal start. Its word at cycle 52, 106.664, is within 0.005 LSB of the 106.669 at which the 100-cycle run of the earlier start settles (DR22), and its mean error over the last 16 cycles is +0.22 ps against -5.45 ps. The two runs of the settling deck gave the same figures to every printed digit.

The transistor runs of 3c0dd05 give the CI run's figures to the printed digit, since they start from the transistor restart fit's word and offset, not from the settling run. Against the reference's grid their DJ is 5.03 ps, over the 5 ps row, where the fitted grid gives 2.41 ps. The restart fit's first interval holds periods of 320.08 ps rising to 320.12 ps, so the word it gives was 0.032 LSB high and the transistor run walked late by 0.37 ps a cycle. With the period from the second interval (d9e413c) the word is 106.717, the drift 0.28 ps a cycle and the reference-grid DJ 3.84 ps, while the gap to the model's step response rose from 13.4 to 16.1%, inside its 20% (failure note on DJ against the reference grid). The same decks took 12 to 16% more CPU in the second run than in the first, so the CPU of the two runs is compared only where a deck changed. The bench is over its budget of 4000 s a corner and 2400 s a chain on the slower machine, about 3100 s and 1850 s here (failure note on the loop bench's CPU, attempt 17).

## Bench runs of commit 2420355

The loop bench of commit 2420355 (every loop deck with `trtol=0.3` and KLU, 4 ps steps) through `signoff sim` at one corner each, run on the same bench before it was rebased onto the frequency detector's changes, which touch none of the loop's files, the three corners side by side on a machine shared with other benches, against the loop bench in the clean-clone run of `.ci/run` on commit 25344e7 (the default trtol and the sparse solver on the transistor decks). Transistors, with the model oscillator and divider in the settling run and its restart fit.

| Figure | tt, 25344e7 | tt, 2420355 | ss, 25344e7 | ss, 2420355 | ff, 25344e7 | ff, 2420355 |
|---|---|---|---|---|---|---|
| model restart fit: word, offset | 62.246, 329.1 ps | same | 106.697, 222.3 ps | same | – | 72.808, 283.3 ps |
| transistor restart fit: word, offset | 62.179, 347.7 ps | 62.257, 347.4 ps | 106.570, 230.5 ps | 106.749, 229.4 ps | stopped at 10.17 ns | 72.854, 297.7 ps |
| settling run: cycles, last 8 errors | 36, -0.4 to +0.8 ps | same | 36, -8.3 to -5.6 ps | same | – | 44, +0.1 to +1.1 ps |
| `settle_drift_lsb`, `settle_mean_ps` | -0.029, +1.28 | same | +0.029, -5.45 | same | – | -0.035, +0.98 |
| transistor run, errors over cycles 1 to 10 | -0.7 to +2.1 ps | -0.7 to +1.9 ps | -1.6 to +1.0 ps | -1.3 to +2.4 ps | – | -0.8 to +1.1 ps |
| `start_error_ps`, `drift_ps_per_cycle` | -0.22, 0.288 | -0.23, 0.211 | -0.34, 0.095 | -0.32, 0.370 | – | -0.83, 0.205 |
| count, wrong signs | right, 0 | right, 0 | right, 0 | right, 0 | – | right, 0 |
| `locked` | 1 | 1 | 1 | 1 | – | 1 |
| `dj_pp_ps`, `agreement_pct` | 1.56, 1.7 | 1.86, 6.3 | 2.69, 9.7 | 2.41, 13.4 | – | 0.64, 4.3 |
| CPU: model restart fit, settling, transistor restart fit, transistor, step | 195, 1418, 533, 1656, 1590 s | 176, 1123, 470, 1551, 1603 s | 166, 1363, 409, 1315, 1295 s | 166, 1046, 380, 1343, 1293 s | –, –, stopped, –, – | 154, 1448, 568, 2015, 1942 s |
| `cpu_chain_s`, `cpu_s` | 2437, 5849 | 2316, 5365 | 1927, 4999 | 1933, 4631 | – | 2912, 6631 |

The settling runs give the same figures to the printed digits, and the restart fits' words move by the 0.08 and 0.18 LSB that `trtol=0.3` moves them at tt and ss (KLU moves them by less than 0.01 LSB, see the note on the loop bench's CPU). The transistor runs start from those words, so their drift, DJ and step response moved: at ss the drift rose from 0.10 to 0.37 ps a cycle and the gap to the model from 9.7 to 13.4%, and at tt the gap rose from 1.7 to 6.3%, each inside its limit. The step limit's change from 3.2 to 4 ps (see Sign-off run of commit 7a63caa) had moved the drift by 0.08 and 0.09 ps a cycle and the gap by 2.0 and 3.1 points; the ss drift and the tt gap moved by more this time, by 0.28 ps a cycle and 4.6 points. At ff the loop now gives every figure, and locks. The clean-clone `.ci/run` of commit b2b461f, with the same loop bench, printed the same figures at all three corners, at 5491, 4635 and 6650 s of CPU (chains 2418, 1979 and 2956 s). The decks' CPU fell by 14 to 17% with KLU and rose by about as much on the transistor decks with `trtol=0.3`, so the transistor runs take what they took before and the bench is still above the 4500 s a corner of the architecture, Run time, at tt and ff; at ff its chain, 2912 s, is over the 2400 s too.

## Settling runs with the earlier settled test

Development runs of `scripts/loop.py` with the fits of the same day (`--reuse-fit`, an option since removed, since it read an earlier run's fit from the run folder; `--only settle` runs the settling run alone), model oscillator and divider with the transistor pfd_tdc, retime and freqdet. The first tt run (commit 1246904) was a whole bench run, with a model that did not yet take the early first reading; the tt and ff settling runs of commit ddd6dfd are the present bench.

| Item | tt, first run (1246904) | tt (ddd6dfd) | ff (ddd6dfd) |
|---|---|---|---|
| band, fitted fine code, t_fine, t_tdc | 49, 62.19, 238 fs, 5.69 ps | same fit | 88, 72.80, 141 fs, 4.60 ps |
| model restart fit at the integer code: period, word, offset | 319.951 ps, 62.204, 334.3 ps | same fit | 320.028 ps at 73, 72.799, 286.4 ps |
| preset excess, cycles (model count) | 0.22 LSB, 34 (28) | 0.22 LSB, 36 (31) | 0.68 LSB, 56 (49) |
| start error | 36.0 ps | 36.0 ps | 35.8 ps |
| errors, last 16 cycles | +1.0 to -4.2 ps | +0.2 to -4.2 ps | -1.1 to -2.2 ps |
| `settle_mean_ps` | -2.39 | -2.96 | -1.60 |
| integrator at the last frame, `settle_drift_lsb` | 62.100 at cycle 28, -0.070 over cycles 12 to 28 | 62.112 at cycle 32, -0.012 over cycles 16 to 32 | 72.818 at cycle 52, 0.000 over cycles 36 to 52 (the word holds from cycle 28 on) |
| settled | no | yes | yes |
| CPU: model restart fit, settling run | 172 s, 1071 s | 172 s (that run's fit), 969 s | 150 s, 1590 s |

The first tt run failed the settled test honestly: at cycle 28 its integrator was still coming down from the pull-in, which the first, saturated reading had made 8 ps larger than the model expected. With that reading in the model, the excess stays at 0.22 LSB and the count rises to 31 cycles.

The transistor runs of the first tt run (same deck as before, 3.2 ps steps): errors -0.0 to -1.5 ps over 10 cycles (drift -0.18 ps a cycle), count right, no wrong sign, `dj_pp_ps` 0.72, step response within 2.9% of the model (`agreement_pct`), 1603 devices, CPU 1306 and 1118 s. With the block fits (230 s for the band and fine sweeps) and the restart fit (511 s) of the same day, the longest chain at tt is 230 + max(172 + 969, 511 + 1306) = 2047 s, set by the transistor runs as before (the settling run of 110 ns took 1076 s in the check below, so the model restart fit and the longer run do not lengthen it). The bench printed `cpu_chain_s = 1306` in that run, since a reused fit carries no CPU time. At ff the transistor runs were not run again; in the sign-off run below they took 794 s (restart fit) and 2460 s, against 1740 s for the model restart fit and the settling run here.

`locked` was 0 in the first tt run because its settling run had not settled; the transistor runs met every other condition, and with the settled tt run of ddd6dfd every condition of `locked` is met at tt. The settling runs rest at -3.6 to -4.2 ps (tt) and -1.1 to -2.2 ps (ff) at the PFD pins, where the PFD's decision flips with its real drivers. ss was not run with the present bench.

An earlier lock transient plot showed the tt settling run of ddd6dfd (model oscillator and divider, schematic pfd_tdc, retime and freqdet) and the two transistor runs of the first tt run (1246904, whole transistor deck, same fit).


## Sign-off run of commit 7a63caa

The loop bench in the clean-clone run of `.ci/run` on commit 7a63caa, through `signoff run`: settling run from the model deck's restart fit until settled, retime output pair `snp_div_fbbuf` (transistors, with the model oscillator and divider in the settling run only).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, model fine code | 49, 62.19 | 24, 106.68 | 88, 72.80 |
| Kp, Ki | 9/2^6, 3/2^10 | 15/2^7, 5/2^11 | 13/2^6, 9/2^11 |
| model restart fit: word, offset | 62.246, 329.1 ps | 106.697, 222.3 ps | 72.808, 283.3 ps |
| transistor restart fit: word, offset | 62.508, 346.5 ps | 106.559, 230.4 ps | 73.390, 296.6 ps |
| settling run: cycles, start error, last 8 errors | 36, 36.0 ps, -0.5 to +1.3 ps | 36, 56.5 ps, -6.6 to -5.1 ps | 56, 35.7 ps, -0.0 to +1.0 ps |
| `settle_drift_lsb`, `settle_mean_ps` | -0.041, +1.80 | +0.020, -4.65 | +0.009, +0.76 |
| transistor run, errors over cycles 1 to 10 | -0.4 to +2.4 ps | -1.5 to +1.2 ps | stopped at 16.85 ns, time step too small |
| start error, drift | -0.11 ps, +0.37 ps a cycle | -0.33 ps, +0.19 ps a cycle | – |
| count, wrong signs | right, 0 | right, 0 | – |
| `locked` | 1 | 1 | – |
| `dj_pp_ps`, `agreement_pct` | 1.72, 3.7 | 2.37, 12.8 | – |
| CPU: model restart fit, settling, transistor restart fit, transistor, step | 156, 974, 434, 1109, 1119 s | 145, 952, 368, 910, 903 s | 171, 1474, 519 s, – |
| `cpu_chain_s` | 1790 | 1473 | – |

The settled mean at ss, -4.65 ps, is outside the ±3 ps that the PFD's matched inputs should give: the ss errors still walk down by about 0.4 ps a cycle over the last 16 cycles while the integrator holds within 0.02 LSB, so the run ends inside its settled test but before its phase has come to rest. At ff the transistor run stopped on a collapsed time step, which it did not do with the earlier output pair (see the note on the ff transistor run).

## Sign-off run at every corner

This run, and the two below, used the earlier settling run: 110 ns (32 cycles), reference moved by the predicted restart offset, preset at the fitted code, and the last 8 errors judged.

The loop bench in the clean-clone run of `.ci/run` on commit 8d8845c, through `signoff run` (transistors, with the model oscillator and divider in the settling run only).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, model fine code | 49, 62.19 | 24, 106.68 | 88, 72.80 |
| t_fine, t_tdc | 238 fs, 5.69 ps | 406 fs, 7.78 ps | 141 fs, 4.60 ps |
| Kp, Ki | 9/2^6, 3/2^10 | 15/2^7, 5/2^11 | 13/2^6, 9/2^11 |
| transistor word (restart fit) | 62.77 | 106.63 | 73.83 |
| restart offset, measured and model | 351.1, 342.7 ps | 239.1, 402.7 ps | 298.8, 304.3 ps |
| settling run, start and last 8 errors | 27.5; -7.4 to -6.5 ps | -115.1; +10.2 to +11.6 ps | aborted at 13.7 ns, time step too small |
| transistor run, errors over cycles 1 to 11 | -0.0 to -1.3 ps | -0.5 to -4.8 ps | -0.3 to -1.9 ps |
| start error, drift | -0.00 ps, -0.12 ps a cycle | -0.50 ps, -0.43 ps a cycle | -0.30 ps, -0.18 ps a cycle |
| count, wrong signs | right, 0 | right, 5 | right, 0 |
| `locked` | 1 | 0 | 0 |
| `dj_pp_ps` | 0.98 | 1.66 | 1.19 |
| `agreement_pct` | 5.5 | 5.2 | 4.5 |
| CPU: restart fit, settling, transistor, step | 654, 1885, 2065, 2137 s | 517, 1796, 1528, 1591 s | 794, –, 2460, 2443 s |
| `cpu_chain_s` | 3109 | 2365 | 3671 |

The transistor runs start in lock at every corner and stay within 5 ps of it. `locked` is 0 at ss and ff for the settling run. At ss it rests 10 to 12 ps late at the PFD pins, while the transistor run drifts the other way and its TDC reads late in five cycles whose pin error is 3.7 to 4.8 ps early. The PFD's decision point thus differs by some 15 ps between the settling run (retime flop clocked by the model's ph5) and the transistor run, which was the open item of the settled offset at the PFD pins (see PFD input edges below for the output stage that followed and for the ss settling run). At ff the settling run still aborts at 13.7 ns, as recorded in the failure notes. The DJ and agreement figures at ss and ff come from the transistor runs, which do not depend on the settling run. At ss the measured restart offset is 164 ps below the model's prediction, about half a DCO period, and the settling run, which starts from the prediction, begins 115 ps early. The cause of that gap is not found yet.

All CPU times are from a run in which the whole sign-off shared the eight cores, at up to 34 runs at once.

## PFD input edges

In lock the loop rests where the PFD's decision flips, and that point follows the gap between the fb and ref edges at the PFD pins (see the failure notes on the PFD offset). The retime's output stage is therefore `snp_div_fbbuf` (two fins then six) rather than the divider's pair (one then three), which brings fb's edge close to ref's from the kit buffer. The runs below are on commit e8834e7 through `signoff sim` at one corner each (transistors, with the model oscillator and divider in the settling run), with the present settings (3.2 ps steps, 10 cycles with the step from cycle 1, a 110 ns settling run). Rise times are 20 to 80% at the PFD pins, over the last 20 edges of each run; the decision point lies between the largest error that the TDC reads early and the smallest that it reads late.

| Figure | tt | ss |
|---|---|---|
| band, model fine code | 49, 62.19 | 24, 106.68 |
| retime delay (fit) | 69.0 ps (74.0 ps with the old pair) | 97.0 ps |
| transistor word; restart offset, measured and model | 62.51; 346.5, 337.8 ps | 106.56; 230.4, 394.1 ps |
| fb, ref rise, settling run | 9.5, 11.0 ps | 15.1, 16.7 ps |
| fb, ref rise, transistor run | 9.3, 11.0 ps | 15.0, 16.7 ps |
| settling run, start and last 8 errors | +27.0; -2.0 to -1.2 ps | -115.4; +15.3 to +18.0 ps |
| decision point, settling run | -0.11 to +0.59 ps | not reached in 110 ns |
| transistor run, errors over cycles 1 to 10 | -0.4 to +2.4 ps | -1.5 to +1.2 ps |
| decision point, transistor run | +0.49 to +1.43 ps | +0.30 to +0.46 ps |
| start error, drift | -0.11 ps, +0.37 ps a cycle | -0.33 ps, +0.19 ps a cycle |
| count, wrong signs | right, 0 | right, 0 |
| `locked` | 1 | 0 (settling run) |
| `dj_pp_ps` | 1.72 | 2.37 |
| `agreement_pct` | 3.7 | 12.8 |
| CPU: restart fit, settling, transistor, step | 394, 839, 1085, 1106 s | 395, 1012, 1114, 1128 s |
| `cpu_chain_s` | 1710 | 1701 |

At tt the settling run ends 1.2 to 2.0 ps early, against -6.4 to -5.0 ps with the old pair in the same settings, and every reading from cycle 21 on is early: it is still walking back from the undershoot of its pull-in towards a decision point that lies between -0.1 and +0.6 ps. Both transistor runs now cross zero within their 10 cycles with no wrong sign. The DJ rose from 0.98 to 1.72 ps at tt (against the check of the present settings below) and from 1.66 to 2.37 ps at ss (against the sign-off run on 8d8845c), and the ss step response runs up to 5 ps ahead of the model's (12.8%, against 5.2%); both stay inside their rows, and neither change is traced yet. At ff a standalone run of the bench on the same commit, stopped after its settling run, aborted that run at 16.9 ns on a collapsed time step, as before (13.7 ns); the fit there gave a retime delay of 50.3 ps.

At ss the bench's settling run starts 115 ps early, because the restart offset that the model predicts (394 ps) is 164 ps above the one measured on transistors (230 ps), and in 110 ns it is still in the overshoot of its pull-in (+15.3 to +18.0 ps and rising over the last 8 cycles), so `locked` stays 0 there. The same deck and fit started at 0 ps (reference moved 115.4 ps earlier, 40 cycles, development run) rests at -0.4 to +1.1 ps over the last 8 cycles, with the decision point at +0.30 to +0.51 ps, as in the transistor run. The 10 to 12 ps late at which the sign-off run's settling run ended at ss with the old output pair was most likely the same unfinished pull-in rather than a rest point, since its transistor run put the decision point on the early side (late readings at 3.7 to 4.8 ps early).

## Check of the present settings at tt

A run of the bench at tt with 3.2 ps steps, 10 cycles with the step from cycle 1 and a 110 ns settling run, but the fit of the sign-off run above (2.5 ps steps), gave: settling run last 8 errors -6.4 to -5.0 ps (1076 s), transistor run +0.6 to +4.8 ps over 10 cycles (drift +0.47 ps a cycle), `locked` 1, `dj_pp_ps` 0.98, `agreement_pct` 7.7, and 1361 and 1392 s for the transistor runs. The drift is the 0.26 LSB by which the restart fit at 3.2 ps steps places the word lower (62.51 against 62.77, period 319.879 ps against 319.817 ps at code 62, offset 351.8 ps, 544 s), so the bench's own fit at 3.2 ps removes it. No other corner was run with these settings.

## Development run at tt

A run of `scripts/loop.py` at tt (0.70 V, 25 °C, N = 10) with the fit of the same day (`--reuse-fit`), so it printed no fit CPU time. Everything below is transistors except the settling run, whose oscillator and divider are the model.

| Item | Run | Value |
|---|---|---|
| band, fine code for 3.125 GHz | fit (model table) | 49, 62.19 |
| fine step t_fine | fit | 238 fs per LSB of period |
| TDC step t_tdc | fit | 5.69 ps, every sign right |
| divider, retime delay | fit | 77.8 ps, 74.0 ps |
| Kp, Ki | loop model | 9/2^6, 3/2^10 (9.3 MHz, ζ 1.19) |
| DCO period at fine 62 | restart fit | 319.826 ps |
| transistor word | restart fit | 62.73 |
| restart offset | restart fit, model | 351.1 ps, 342.7 ps |
| start error, last 8 errors | settling | 27.5 ps; -7.4 to -6.5 ps |
| errors, cycles 1 to 11 | transistor | -0.0 falling to -2.3 ps, drift -0.23 ps a cycle |
| count, signs | transistor | one fb edge per reference edge, 10 ph0 edges in each fb interval, no wrong sign |
| step response, cycles 2 to 11 | step less plain, model | 40.0 to 9.1 ps, 40.0 to 10.3 ps |
| locked, dj_pp_ps, agreement_pct | | 1, 0.94 ps, 5.7% |
| devices | transistor | 1603 |
| CPU | settling, transistor, step | 1665 s, 1847 s, 1890 s |

The transistor loop drifts from its start towards the fb-early side, where the settling run rests at -7 ps. Both runs rest where the PFD's decision flips with its real drivers (the retime flop on fb, a kit buffer on ref), so the offset at the pins is the PFD's own. The step response follows the model within 2.3 ps, and the transistors run slightly ahead of the model from cycle 5 on.

An earlier lock transient plot showed this run.
