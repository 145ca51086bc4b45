# Closed loop

The loop locks the eighth DCO phase edge after the divider's count to the reference at the PFD. The TDC reads the phase error once per reference cycle, `snipe_ctrl` filters it with a PI filter on the fine code, and a first-order sigma-delta on clk_sd dithers the fine LSB. This page gives the loop's design at N = 10 (3.125 GHz), the model that the transistors are compared with, and the closed-loop results on transistors.

## Model

Three models are used. `snipe_osc_div` (Verilog-A) is the oscillator and divider of the settling run: a phase state integrates the frequency of a period table T = t0 + tband·band + tfine·fine fitted at the corner, and the eight phases, fb_div and clk_sd are smooth squares of that phase. Hold parks the phase just before the rising edge of ph0, by the ring's first-edge delay from the fit, and restart parks the divider's phase, so a release from freqdet starts both as the ring does. As in the transistor divider, the first ph0 edge after release goes uncounted, and fb_div rises tdiv after the next N-th.

The behavioural step run takes the lock-time deck's models (Model bench, Lock-time deck): `snipe_lock_osc` as oscillator and divider, `snipe_lock_pfd_tdc` as event PFD, TDC staircase and window pair, and `snipe_ctrl` through d_cosim in the loop bench's own harness build. Its DCO table is exact at the fit band, where the loop stays: the fine-0 period and t_fine there, with no band terms. The divider and retime delays, the start share and the release delay (as a skew of the ring's park, less the 17 ps of the harness's output) come from the bench's block fits, as in the lock-time decks. freqdet's release is an event model on the harness's digital clock and arm, as in the lock harness: restart on the edge that sees arm, hold on the next, both fall on the one after, 17 ps after each edge. In a manual start there is no race, so fast is low and valid follows the window mode. The PFD model takes its reference phase from the compared grid (`tfirst`, `tref`), and the ref pin only times its samples, so the step enters as a reference phase step: `rstep` earlier from `tstep` on, over a 5 ps ramp. Its default of zero leaves every lock-time deck as it was.

The reference-cycle model (`model/loop_model.py`) gives the settling run's start and length and the step response printed beside the behavioural one (`agreement_python_pct`). With e[k] the PFD error (fb later than ref is positive):

| Quantity | Equation |
|---|---|
| TDC reading | d[k] = sign(e[k]) · (2 · min(floor(abs(e[k]) / t_tdc), 16) + 1) |
| integrator | I[k] = I[k-1] - Ki · d[k] |
| fine code | c[k] = I[k] - Kp · d[k] |
| phase | e[k+1] = e[k] + N · t_fine · (a · c[k-2] + (1 - a) · c[k-1]) - (r[k+1] - r[k]) |

The code reckoned from edge k is made on the falling reference edge and reaches the DCO 2.5 clk_sd cycles later through the sigma-delta's toggle synchroniser, 4.8 ns after the edge at N = 10. It therefore holds for the second half of the cycle after next, which is the share a = 0.5. Kp and Ki are the register fields (a 4-bit mantissa and a shift, [registers](registers.md)) scaled by s(N)/16 as the logic scales them, 16/16 at N = 10.

## Restart offset

After a restart the divider counts from the second ph0 edge after release, so fb follows the release edge by N·T plus the release delay of freqdet, the ring's first-edge delay, the retime phase (ph5, 5/8 of a period) and the retime delay. The reference edge that it is compared with follows by N·T alone. At tt this leaves fb about 350 ps late, beyond the TDC's range, and a loop restarted this way pulls in over some 20 cycles with the TDC saturated. The offset is a design issue of the restart path, recorded in the failure notes, and it is still in the design.

The bench therefore starts its runs in lock by moving the reference edges after the release by the offset. The settling run takes the offset measured on its own deck by the model restart fit below, so that it starts at the model's 40 ps skew (the fit runs with that skew, since at ss the skew alone moved the first error by 57 ps, not 40). The sum of the path's delays that the model predicts from the fit missed the settling run's start by 12 to 155 ps across the corners, mostly by the late preset below. The transistor run takes the offset measured on the whole transistor deck by the restart fit below.

A second effect shows in the restart fit. The preset fine word reaches the DCO through the sigma-delta on clk_sd, and clk_sd stops while the ring is held, so the first ten or so DCO periods after the release still run at the code from before the start (64 after reset). The restart fit and the transistor run share this, so it is inside the measured offset. It is recorded in the failure notes as an open item of the restart that closes the loop.

## Bench

`benches/loop.py` runs at one corner, from signoff's environment or standalone (`make loop` at tt). Runs that do not depend on each other go side by side, at most three at a time. Whenever the settling run has a result, the bench writes its lock transient plot into its run folder (`lock_transient.png`), with the behavioural step run beside the transistor run; `--plot` writes the same plot to a path of its own.

The bench runs the logic's reset words and no other gains. The transistor run starts in lock, so it runs the pair in lock: LOCKGAIN at its reset value 0x141A (Kp 1/2^4, Ki 1/2^10), which the harness also writes into GAIN, so the pair does not change when `locked` sets. The settling run starts 40 ps off, three taps and more outside the logic's lock rule (at most two taps for 64 updates in a row), so it writes no gain and the logic runs as it does after a closing restart: GAIN at its reset value 0x347A (Kp 3/2^4, Ki 7/2^10) until `locked` sets, and LOCKGAIN from then on. The loop model that sets the run's preset and length switches at the same rule. Neither word alone is short at every corner from the 40 ps start: the loop model's worst count to the settled test is 95, 76 and 138 cycles at tt, ss and ff with LOCKGAIN alone and 41, 190 and 89 with GAIN alone, against 41, 78 and 90 with the switch (failure note on the loop bench's CPU, attempts 23 to 27). The settling run finds the settled state; the transistor run judges the loop in lock. The words are the same at every corner, and the bench prints them in hex and as Kp and Ki. The restart fits write zero into both words, which holds the fine code; that is a register write a user can make.

1. Block fits on transistors, side by side. One transient steps the dco (with its phbuf chains, lane loads, divider, retime and dummies) through bands 0, 43, 85 and 127 at fine 64, and a second one the chosen band at fine 0, 64 and 127. They give the band, the fine code and t_fine for 3.125 GHz in the model's table, the divider and retime delays and the ring's first-edge delay after hold. A pfd_tdc run with ten fb offsets from -70 to +75 ps gives t_tdc and checks the sign bit, and a freqdet run gives the release delay.
2. Settling run, beside steps 3 and 4, on the logic's reset words (no gain written): `snipe_osc_div` with the fitted table, the transistor pfd_tdc, retime and freqdet, and `snipe_ctrl` through d_cosim, started in manual mode. A model restart fit first runs this deck with both gains zero and the model's first wavefront delayed by 40 ps, at the integer code nearest the fitted one, for three compared cycles. It gives the model oscillator's period at that code from the second fb interval (so its word, as in step 3), the first compared error with the skew and the first TDC reading. The settling run then delays the first wavefront by the same 40 ps, moves the reference by that first error less 40 ps, so that it starts 40 ps late, and presets the integrator to the model word plus 1/64 LSB (the sigma-delta takes the top five fraction bits, so the mean code is half of that LSB below the word) plus the excess of the next section. The loop model picks the excess and the run's length with the measured first reading (next section). A run that ends unsettled runs once more from the same start, twice as long, and the bench reports the longer run.
3. Restart fit: the whole transistor deck (`pll_core` with every block on transistors, codes and controls through kit buffers) with both gain words zero, so the logic holds the integer fine code nearest the fitted one. Three compared cycles give the transistor DCO's period at that code (from the second fb interval, N periods, since at ss the period at the code still rises by about 0.04 ps over the first) and the restart offset (the first compared PFD error). The transistor word is the code plus the period gap over t_fine.
4. Transistor run: the same deck with the pair in lock, the integrator preset to the transistor word and the reference after the release moved by the measured offset, for 20 compared cycles. Cycles 1 to 10 are held in lock and give the count, the signs, the hold and DJ. From cycle 11 on the reference phase steps 40 ps forward (its edges come earlier), and cycles 11 to 20 give the step response. The model's response is taken from the state of cycle 10: its error, the logic's reading there, and the mean code above the settled word that the drift of cycles 1 to 10 shows (drift / (N · t_fine)). The start of the deck is paid once, where the two-run form ran a second deck for the response.
5. Behavioural step run (DR16), beside step 4: a behavioural restart fit first runs the behavioural step model above with both gains zero at the integer code nearest the fitted one, for three compared cycles, as step 3 does on transistors. Its first error is the model's own restart offset, and the second interval (N periods less T_ref, from the errors) gives its word. The step run then takes the transistor run's pair in lock and the same 40 ps step from cycle 11 on (applied at the PFD model T_ref/3 after the edge of cycle 10, once that cycle's error is held), from its own word and with the reference after the release moved by its own offset, for the same 20 compared cycles. Its error at each compared edge is the PFD model's held error, read T_ref/4 after the edge. The two runs take a few seconds of CPU, so they do not lengthen the longest chain. A failed or short run fails the bench.

`agreement_pct` compares the step cycles of the two runs with each run's held cycles' straight line taken off its own errors. Each run starts in lock from its own restart fit, since the restart path differs: the behavioural model's first edge after the release and the arrival of the preset code come from the block fits, not from the whole deck, and from the transistor run's offset it started 4.3 ps early at tt and 27.4 ps late at ss (failure note on the behavioural step run). The row is the gap between phase-step responses, the change that the step makes, and the held cycles' line is each run's own course without it. The raw gap (`agreement_raw_pct`) is printed beside it.

The reference runs at 0.5 ns and 1 ns periods up to the release (reset, register writes, restart and park need no more), so every run spends its time in the loop. Every deck starts with `uic` and sets `abstol=1e-10` (see the failure notes on the operating point and on the time step). Every loop deck, the transistor decks and the settling decks alike, takes at most 4 ps a step (80 steps a DCO period) and the KLU solver; every loop deck takes `trtol=0.2`. Without `trtol=0.3` the settling run stopped at ff and then the transistor restart fit; at 0.3 the ff settling run stopped again at 227.9 ns with GAIN's word, and the tt transistor run at 67.9 ns once freqdet took its arbiter (failure notes on the ff settling abort, the ff transistor run and the tt transistor run); KLU gives the same figures as the sparse solver in about 15% less CPU, and a larger step limit moves the transistor word or stops at ff (failure note on the loop bench's CPU). The sign-off run of 7a63caa and the earlier runs under Results were made with 2.5 or 3.2 ps steps on the transistor decks and the default trtol there, and the development run at tt with a 160 ns settling run and 11 compared cycles with the step from cycle 2 on.

| Figure | Run | Definition |
|---|---|---|
| `locked` | settling and transistor | 1 when the settling run has settled (the settled test below), every held cycle of the transistor run is within ±10 ps, every compared reference edge has one fb edge, each fb interval holds N ph0 edges, and the TDC sign agrees with the measured error wherever that exceeds 3 ps |
| `dj_pp_ps` | transistor | peak-to-peak TIE of ph0 over the 10 held cycles, against the reference's grid (T_ref/N, mean removed) |
| `dj_fit_pp_ps` | transistor | the same TIE against a straight line fitted to those edges, which hides a frequency error |
| `agreement_pct` | transistor and behavioural step | largest gap over the 10 step cycles between the transistor run's errors and the behavioural run's, each less its own held cycles' straight line, as a share of 40 ps |
| `agreement_raw_pct` | transistor and behavioural step | the same gap between the raw errors |
| `agreement_python_pct` | transistor and reference-cycle model | largest gap between the errors of the 10 step cycles and the reference-cycle model's from the state of the last held cycle, as a share of 40 ps; the bench prints beside it the step cycles less the held cycles' straight line against that model from rest |
| `start_error_ps`, `drift_ps_per_cycle` | transistor | first compared error, and the straight-line slope of the errors of the held cycles |
| `devices` | transistor | transistors of the flattened transistor deck |
| `settle_drift_lsb` | settling | integrator word of the last debug frame less that of the frame 16 compared cycles before it, in fine LSB |
| `settle_trend_ps_per_cycle` | settling | straight-line slope of the PFD errors of those 16 updates |
| `settle_mean_ps` | settling | mean PFD error at the pins over the last 16 compared cycles |
| `settle_cycles` | settling | compared cycles of the settling run (the longer run when there were two) |
| `cpu_chain_s` | each | CPU time of the longest chain of runs: the block fits, then the model restart fit and the settling runs beside the restart fit and the longer of the transistor run and the behavioural step run; the CPU time of every run is printed too (`cpu behavioural_step`) |

The settled test is one function of the loop model (`settle_window`), used by the model's count and by the bench. Over a window of 16 updates:

| Condition | Bound | Reason |
|---|---|---|
| the logic's readings | both signs | the loop is in its limit cycle; inside the first code a reading is ±1, so the word moves by Ki an update at most and its bound alone cannot fail there (DR22) |
| error trend, straight-line slope | under 0.1 ps a cycle | a walk inside the first code; a limit cycle's trend in the model is 0.08 ps a cycle at most at ss |
| integrator word's move | under 0.05 LSB | the word a transistor run would start from |
| each error | within ±10 ps | the lock window |

In the bench the window is the 16 updates between the last whole debug frame and the one 16 cycles before it, with their pin errors and the transistor pfd_tdc's own readings (taps and sign at the falling reference edge); the errors after the window to the run's end must stay within ±10 ps too.

## Settling start

After a start error, the integrator ends the pull-in off its settled word by about e0 / (Kp/Ki · N · t_fine), 0.38 LSB at tt for 40 ps with the pair in lock of 17bb103. Once the error sits inside one TDC tap every reading is a single half-step, and the integrator walks back by only Ki a cycle, which is the slow tail that the first settling runs showed (failure note on the settling run's length). The preset therefore sits above the settled word by what the pull-in takes off. The loop model (`settling_start`) picks this excess as the one whose count of cycles to the settled test is fewest at worst, over start errors within ±5 ps and excesses within ±0.04 LSB of the nominal ones, since the PFD's own offset at the pins and the sigma-delta move both by about that much.

The first TDC reading after the release comes saturated early (-33 half-steps) while the pin error is 36 ps late at tt and 18 ps late at ff, so the first update raises the code by Kp · 33 for one cycle and the integrator by Ki · 33. The error then rises by some 8 ps over cycles 2 to 4 before it falls. The model takes that first reading in, and with it follows the first tt settling run below (34 cycles) within 4.1 ps in the error and 0.02 LSB in the integrator word. The cause of the early first reading (the PFD's first comparison after its enable) is an open item of the restart that closes the loop. The bench takes the first reading from the model restart fit, which reads it on the same deck with the same skew: -33 at ss too, in the runs of 3c0dd05 and d9e413c.

| Corner (fit) | 40 ps, no excess | excess | 40 ps with excess, nominal and worst | lock rule holds, nominal | settling run |
|---|---|---|---|---|---|
| tt | 76 | 0.88 LSB | 38, 41 | cycle 75 | 52 cycles |
| ss | 64 | 0.02 LSB | 72, 78 | cycle 71 | 88 cycles |
| ff | 99 | 0.74 LSB | 86, 90 | cycle 77 | 100 cycles |

Counts are compared cycles from the loop model with GAIN's reset word to the lock rule and LOCKGAIN's from the next update, and the fits of the clean-clone run of fca3ffa, first reading -33, over start errors within ±5 ps and excesses within ±0.04 LSB; 17 is the fewest the 16-cycle window allows. At tt the loop settles on GAIN before the rule holds, and the run ends before the switch; the model's count covers every length from it to 200 cycles, across the switch. At ss and ff the settled test passes only on LOCKGAIN.

The integrator is read from the debug frames, which come every four cycles and show a word four to seven cycles after its update, so the run lasts until its last whole frame reaches the model's worst count and one frame more: 4 · ceil((count + 4) / 4) + 4 cycles. A run that ends unsettled runs once more, twice as long.

## Results

### Scratch runs of the behavioural step at tt, ss and ff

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

### Clean-clone run of commit 544e465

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

### Bench run of commit 480b917 at tt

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

### Development run at tt with the words 0x963A and 0x141A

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

### Clean-clone CI run of commit 17bb103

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

### Bench runs of commits 3c0dd05 and d9e413c at ss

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

### Bench runs of commit 2420355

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

### Settling runs with the earlier settled test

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

![Lock transient at tt](plots/lock_transient.png)

The lock transient plot shows the tt settling run of ddd6dfd (model oscillator and divider, schematic pfd_tdc, retime and freqdet) on the left, and the two transistor runs of the first tt run (1246904, whole transistor deck, same fit) on the right. The transistor decks did not change between the two commits.


### Sign-off run of commit 7a63caa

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

### Sign-off run at every corner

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

### PFD input edges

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

### Check of the present settings at tt

A run of the bench at tt with 3.2 ps steps, 10 cycles with the step from cycle 1 and a 110 ns settling run, but the fit of the sign-off run above (2.5 ps steps), gave: settling run last 8 errors -6.4 to -5.0 ps (1076 s), transistor run +0.6 to +4.8 ps over 10 cycles (drift +0.47 ps a cycle), `locked` 1, `dj_pp_ps` 0.98, `agreement_pct` 7.7, and 1361 and 1392 s for the transistor runs. The drift is the 0.26 LSB by which the restart fit at 3.2 ps steps places the word lower (62.51 against 62.77, period 319.879 ps against 319.817 ps at code 62, offset 351.8 ps, 544 s), so the bench's own fit at 3.2 ps removes it. No other corner was run with these settings.

### Development run at tt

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

An earlier lock transient plot showed this run; the present one is under Settling runs with the settled test.
