# Closed loop

The loop locks the eighth DCO phase edge after the divider's count to the reference at the PFD. The TDC reads the phase error once per reference cycle, `snipe_ctrl` filters it with a PI filter on the fine code, and a first-order sigma-delta on clk_sd dithers the fine LSB. This page gives the loop's design at N = 10 (3.125 GHz), the model that the transistors are compared with, and the closed-loop results on transistors.

## Model

Three models are used. `snipe_osc_div` (Verilog-A) is the oscillator and divider of the settling run: a phase state integrates the frequency of a period table T = t0 + tband·band + tfine·fine fitted at the corner, and the eight phases, fb_div and clk_sd are smooth squares of that phase. Hold parks the phase just before the rising edge of ph0, by the ring's first-edge delay from the fit, and restart parks the divider's phase, so a release from freqdet starts both as the ring does. As in the transistor divider, the first ph0 edge after release goes uncounted, and fb_div rises tdiv after the next N-th.

The behavioural step run takes the lock-time deck's models (Model bench, Lock-time deck): `snipe_lock_osc` as oscillator and divider, `snipe_lock_pfd_tdc` as event PFD, TDC staircase and window pair, and `snipe_ctrl` through d_cosim in the loop bench's own harness build. Its DCO table is exact at the fit band, where the loop stays: the fine-0 period and t_fine there, with no band terms. The divider and retime delays, the start share and the release delay (as a skew of the ring's park, less the 17 ps of the harness's output) come from the bench's block fits, as in the lock-time decks. freqdet's release is an event model on the harness's digital clock and arm, as in the lock harness: restart on the edge that sees arm, hold on the next, both fall on the one after, 17 ps after each edge. In a manual start there is no race, so fast is low and valid follows the window mode. The PFD model takes its reference phase from the compared grid (`tfirst`, `tref`), and the ref pin only times its samples, so the step enters as a reference phase step: `rstep` earlier from `tstep` on, over a 5 ps ramp. Its default of zero leaves every lock-time deck as it was.

The reference-cycle model (`model/loop_model.py`) gives the settling run's start and length the step response printed beside the behavioural one (`agreement_python_pct`), and the fits of both step runs that `agreement_pct` compares. With e[k] the PFD error (fb later than ref is positive):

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

The bench runs the logic's reset words and no other gains. The transistor run starts in lock, so it runs the pair in lock: LOCKGAIN at its reset value 0x141A (Kp 1/2^4, Ki 1/2^10), which the harness also writes into GAIN, so the pair does not change when `locked` sets. The settling run starts 40 ps off, three taps and more outside the logic's lock rule (at most two taps for 40 updates in a row, LOCKCFG's reset count), so it writes no gain and the logic runs as it does after a closing restart: GAIN at its reset value 0x1216 (Kp 1/2^2, Ki 1/2^6) until `locked` sets, and LOCKGAIN from then on. The loop model that sets the run's preset and length switches at the same rule. GAIN and the lock count are chosen together, the length of this run among the reasons: with the fits of the run of b8bed6b the loop model plans it at 69, 67 and 69 cycles at tt, ss and ff with the window ending at the run's last update (model; SNIPE registers, Acquisition gear). The settling run finds the settled state; the transistor run judges the loop in lock. The words are the same at every corner, and the bench prints them in hex and as Kp and Ki. The restart fits write zero into both words, which holds the fine code; that is a register write a user can make.

1. Block fits on transistors, side by side. One transient steps the dco (with its phbuf chains, lane loads, divider, retime and dummies) through bands 0, 43, 85 and 127 at fine 64, and a second one the chosen band at fine 0, 64 and 127. They give the band, the fine code and t_fine for 3.125 GHz in the model's table, the divider and retime delays and the ring's first-edge delay after hold. A pfd_tdc run with ten fb offsets from -70 to +75 ps gives t_tdc and checks the sign bit, and a freqdet run gives the release delay.
2. Settling run, beside steps 3 to 5, on the logic's reset words (no gain written): `snipe_osc_div` with the fitted table, the transistor pfd_tdc, retime and freqdet, and `snipe_ctrl` through d_cosim, started in manual mode. A model restart fit first runs this deck with both gains zero and the model's first wavefront delayed by 40 ps, at the integer code nearest the fitted one, for three compared cycles. It gives the model oscillator's period at that code from the second fb interval (so its word, as in step 3), the first compared error with the skew and the first TDC reading. The settling run then delays the first wavefront by the same 40 ps, moves the reference by that first error less 40 ps, so that it starts 40 ps late, and presets the integrator to the model word plus 1/64 LSB (the sigma-delta takes the top five fraction bits, so the mean code is half of that LSB below the word) plus the excess of the next section. The loop model picks the excess and the run's length, with the first update after the restart held as the logic holds it (next section). A run that ends unsettled runs once more from the same start, longer by what it lacks (next section), and the bench reports the second run.
3. Restart fit, as soon as the DCO fit is done, since it reads only the band, the fine code and t_fine, beside the TDC and release fits: the whole transistor deck (`pll_core` with every block on transistors, and every control pin from the logic's bridge through 500 Ω: the band and ratio pins hold their register values from the writes on, the fine code's steps reach the ring at any phase of it through the sigma-delta, and `arm`, `mode` and `enable` change once a restart, before the compared cycles, so no bench judges their edges) with both gain words zero, so the logic holds the integer fine code nearest the fitted one. Three compared cycles give the transistor DCO's period at that code (from the second fb interval, N periods, since at ss the period at the code still rises by about 0.04 ps over the first) and the restart offset (the first compared PFD error). The transistor word is the code plus the period gap over t_fine.
4. Transistor run: the same deck with the pair in lock, the integrator preset to the transistor word and the reference after the release moved by the measured offset, for 20 compared cycles. Cycles 1 to 10 are held in lock and give the count, the signs, the hold and DJ. From cycle 11 on the reference phase steps 40 ps forward (its edges come earlier), and cycles 11 to 20 give the step response. The model's response is taken from the state of cycle 10: its error, the logic's reading there, and the mean code above the settled word that the drift of cycles 1 to 10 shows (drift / (N · t_fine)). The start of the deck is paid once, where the two-run form ran a second deck for the response.
5. Behavioural step run (DR16), beside step 4: a behavioural restart fit first runs the behavioural step model above with both gains zero at the integer code nearest the fitted one, for three compared cycles, as step 3 does on transistors. Its first error is the model's own restart offset, and the second interval (N periods less T_ref, from the errors) gives its word. The step run then takes the transistor run's pair in lock and the same 40 ps step from cycle 11 on (applied at the PFD model T_ref/3 after the edge of cycle 10, once that cycle's error is held), from its own word and with the reference after the release moved by its own offset, for the same 20 compared cycles. Its error at each compared edge is the PFD model's held error, read T_ref/4 after the edge. The two runs take a few seconds of CPU, so they do not lengthen the longest chain. A failed or short run fails the bench.

Each step run starts in lock from its own restart fit, since the restart path differs: the behavioural model's first edge after the release and the arrival of the preset code come from the block fits, not from the whole deck, and from the transistor run's offset it started 4.3 ps early at tt and 27.4 ps late at ss (failure note on the behavioural step run). How the two step responses are compared, and how DJ is read against the settled limit cycle, is the next section.

The reference runs at 0.5 ns and 1 ns periods up to the release (reset, register writes, restart and park need no more; with the first edge at 0.5 ns and the park at 0.7 ns the ss restart offset moves by 15.5 ps, failure note on the loop bench's CPU, attempt 39), so every run spends its time in the loop. Every deck starts with `uic` and sets `abstol=1e-10` (see the failure notes on the operating point and on the time step). Every loop deck, the transistor decks and the settling decks alike, takes at most 4 ps a step (80 steps a DCO period) and the KLU solver, as do the block fits (at 4 ps, 2 ps on the TDC fit, and the default trtol); every loop deck takes `trtol=0.2`. At `trtol=1` the ff restart fit stops where the end of the TDC line meets the divider's count edge in one step, and the ring's period is not converged at any `trtol` tried (failure note on the ff restart fit at trtol 1), so the restart fit and the transistor run share one setting; `trtol=0.5` ran at every corner on the deck with kit buffers on every pin, and waits for a run at every corner on the present deck. Without `trtol=0.3` the settling run stopped at ff and then the transistor restart fit; at 0.3 the ff settling run stopped again at 227.9 ns with GAIN's word, and the tt transistor run at 67.9 ns once freqdet took its arbiter (failure notes on the ff settling abort, the ff transistor run and the tt transistor run); KLU gives the same figures as the sparse solver in about 15% less CPU, and a larger step limit moves the transistor word or stops at ff (failure note on the loop bench's CPU). The sign-off run of 7a63caa and the runs before it (Loop bench: earlier runs) were made with 2.5 or 3.2 ps steps on the transistor decks and the default trtol there, and the development run at tt with a 160 ns settling run and 11 compared cycles with the step from cycle 2 on.

| Figure | Run | Definition |
|---|---|---|
| `locked` | settling and transistor | 1 when the settling run has settled (the settled test below), every held cycle of the transistor run is within ±10 ps, every compared reference edge has one fb edge, each fb interval holds N ph0 edges, and the TDC sign agrees with the measured error wherever that exceeds 3 ps |
| `dj_pp_ps` | transistor | peak-to-peak TIE of ph0 over the 10 held cycles, against the reference's grid (T_ref/N, mean removed) |
| `dj_fit_pp_ps` | transistor | the same TIE against a straight line fitted to those edges, which hides a frequency error |
| `dj_settled_model_pp_ps` | DCO-edge model | peak-to-peak TIE of ph0 over the model's settled limit cycle at the corner's fit and the fraction below, at worst over the clk_sd phases |
| `dj_settled_fraction` | transistor restart fit | fraction of the transistor word, the fine code whose period is T_ref/N, which sets the sigma-delta's pattern in lock |
| `dj_window_share_min` | DCO-edge model | least share of the settled figure that a window of the 10 held cycles shows, over every start in the limit cycle |
| `dj_settled_model_worst_pp_ps` | DCO-edge model | the settled figure at worst over 40 fractions (0.0125 to 0.9875) |
| `agreement_pct` | transistor and behavioural step | the two runs' loop gains: the Kp scale of the reference-cycle model that fits each run's 10 step cycles from its own held state, the larger over the smaller, less one |
| `agreement_step_pct` | transistor and behavioural step | largest gap over the 10 step cycles between the two runs, each less its own held cycles' straight line, as a share of 40 ps (`agreement_pct` before DR44) |
| `agreement_change_pct` | transistor and behavioural step | the same gap against what the step changes in the window (40 ps less the last error less its line) of the run that changes less |
| `agreement_raw_pct` | transistor and behavioural step | the gap between the raw errors, as a share of 40 ps |
| `agreement_python_pct` | transistor and reference-cycle model | largest gap between the errors of the 10 step cycles and the reference-cycle model's from the state of the last held cycle, as a share of 40 ps; the bench prints beside it the step cycles less the held cycles' straight line against that model from rest |
| `start_error_ps`, `drift_ps_per_cycle` | transistor | first compared error, and the straight-line slope of the errors of the held cycles |
| `devices` | transistor | transistors of the flattened transistor deck |
| `settle_drift_lsb` | settling | the integrator word's move over the run's last 16 updates, in fine LSB: Ki times each reading, as the logic integrates it, checked against the debug frames inside the window |
| `settle_trend_ps_per_cycle` | settling | straight-line slope of the PFD errors of those 16 updates |
| `settle_mean_ps` | settling | mean PFD error at the pins over the last 16 compared cycles |
| `settle_cycles` | settling | compared cycles of the settling run (the second run when there were two); the bench prints beside it the lock cycle of the run and of the model, and beside the settled test's figures the compared cycles of its window |
| `cpu_chain_s` | each | CPU time of the longest chain of runs: the block fits, then the model restart fit and the settling runs, beside the longer of the transistor run and the behavioural step run, which start after the block fits and after the restart fit, itself started after the DCO fit; the CPU time of every run is printed too (`cpu behavioural_step`) |

The settled test is one function of the loop model (`settle_window`), used by the model's count and by the bench. Over a window of 16 updates:

| Condition | Bound | Reason |
|---|---|---|
| the logic's readings | both signs | the loop is in its limit cycle; inside the first code a reading is ±1, so the word moves by Ki an update at most and its bound alone cannot fail there (DR22) |
| error trend, straight-line slope | under 0.1 ps a cycle | a walk inside the first code; a limit cycle's trend in the model is 0.08 ps a cycle at most at ss |
| integrator word's move | under 0.05 LSB | the word a transistor run would start from |
| each error | within ±10 ps | the lock window |

In the bench the window is the run's last 16 updates, with their pin errors and the transistor pfd_tdc's own readings (taps and sign at the falling reference edge), so the run ends at the window's last update. The word's move across the window is Ki times each reading, on GAIN up to the run's lock cycle and on LOCKGAIN after it, cut as snipe_pi cuts each term (exact for shifts up to 11). A debug frame takes four cycles to read out, so the frame of the window's last update would come four cycles after it; the three or four whole frames inside the window are the check instead: the word must move between them by exactly what the readings give, in the word's own LSB, and stay off its clamps, or the run gives no settled test.

## Agreement and DJ

`agreement_pct` judges the loop gain of the model against that of the transistors (DR44). With LOCKGAIN the error falls only from 40 ps to 20 to 28 ps over the 10 step cycles, and the first two cycles read 40 ps in any model, so a gap taken as a share of the step (`agreement_step_pct`) stays under 20% for a model with half the loop's gain. The bench therefore fits each run's step cycles with the reference-cycle model from that run's state at its last held cycle (its error, the logic's reading and the mean code that the held drift shows), with Kp scaled on a log grid 0.25% apart from 1/4 to 4 and refined by golden section (`loop_model.step_gain`). The scale stands for the loop gain as the step sees it, and the figure is the larger scale over the smaller, less one, whichever run is which. A fine step off in a run moves the scale by as much; a TDC step off moves it less evenly, since over the window the staircase reads 5 to 8 taps and its gain there is not 2/t_tdc. The model's staircase makes the fit's cost jump where a reading changes, hence the fine grid. A fit at the end of the grid, a run that does not follow the step, a missing cycle or a garbled reading fails the bench. The bench prints each fit's rms residual beside it, and the gap against what the step changes (`agreement_change_pct`), which is not judged: from held states 0.15 ps a cycle apart, two runs of one model read 8 to 14% on it, since a held line is not the loop's course.

In the loop bench's tests at commit f1bc8fb (model figures: the reference-cycle model as both runs at the tt, ss and ff fits of the clean-clone run of b8bed6b, LOCKGAIN, held states 0.15 ps a cycle apart), the figure reads 0.0% for the same model, 25.0% with the model's Kp at 0.8, 26.7 to 26.8% with its fine step at 0.8, 21.1% with its fine step at 1.2 and 20.0% with its Kp at 1.2, at every corner; `agreement_step_pct` reads 1.8 to 12.9% over the same cases. With the model's TDC step at 1.2 the figure reads 20.9, 13.2 and 27.2% at tt, ss and ff. A Kp 1.2 times too high sits on the inclusive limit, because the figure reads the gain error itself (failure note on the loop agreement figure).

DJ is the TIE of the 10 held cycles, and a window that short can see half of the settled limit cycle's peak-to-peak TIE (DR45). The bench prints beside it the DCO-edge model's settled figure (`model/limit_cycle.py`): the loop in lock edge by edge, noiseless, with the PI update on the falling reference edge, the word loaded on the third clk_sd edge after it, the first-order sigma-delta on clk_sd (f_dco/4) with five fraction bits, the TDC staircase of the fit's step and the ring's period T_ref/N + t_fine·(f − c0). It runs the transistor run's pair at N = 10 from the lock code c0, the transistor word, for 2048 reference cycles and then 1024 more, over which the peak-to-peak TIE is the settled figure, at both clk_sd phases that give distinct runs at N = 10. The share is the smallest ratio of a held window's TIE to that figure over every start. A settled figure over 5 ps, at the run's fraction or over the 40 fractions, prints as a design fault whatever DJ shows; it is not a row. The model's known answers are in its tests: with both gains zero, fractions 0, 1/4 and 1/2 give 0, 2.75 and 1.5 t_fine; with Kp one LSB a half-step and no Ki at fraction 0, a triangle of 8 reference cycles and 39 t_fine. Over the 40 fractions at the same fits, with LOCKGAIN, the settled figure is 1.06 to 1.89 ps at tt, 1.80 to 3.22 ps at ss and 0.62 to 1.11 ps at ff, and a held window shows 46% of it at worst (model figures, commit f1bc8fb); the model's limit cycles are 32 to 512 reference cycles long.

## Settling start

After a start error, the integrator ends the pull-in off its settled word by about e0 / (Kp/Ki · N · t_fine), 0.38 LSB at tt for 40 ps with the pair in lock of 17bb103. Once the error sits inside one TDC tap every reading is a single half-step, and the integrator walks back by only Ki a cycle, which is the slow tail that the first settling runs showed (failure note on the settling run's length). The preset therefore sits above the settled word by what the pull-in takes off. The loop model (`settling_start`) picks this excess as the one whose count of cycles to the settled test is fewest at worst, over start errors within ±5 ps and excesses within ±0.04 LSB of the nominal ones, since the PFD's own offset at the pins and the sigma-delta move both by about that much.

The first TDC reading after the release comes saturated early (-33 half-steps) while the pin error is 36 ps late at tt and 18 ps late at ff. Up to commit b17863d the first update took it, raising the code by Kp · 33 for one cycle and the integrator by Ki · 33, so the error rose by some 8 ps over cycles 2 to 4 before it fell, and the model took that reading in (with it the model followed the first tt settling run of Loop bench: earlier runs, 34 cycles, within 4.1 ps in the error and 0.02 LSB in the integrator word). From commit 89c1fc9 the logic takes no reading at the first compared edge after a restart, since after the closing restart that reading settles after the update (SNIPE design review, DR36; the snipe_ctrl datasheet, Closing the loop). The loop model holds that update too (d = 0, not counted by the lock rule), so the first reading no longer moves the loop; the bench still reads it from the model restart fit and prints it.

The settled window must lie wholly after the logic's switch from GAIN to LOCKGAIN. In the clean-clone run of 6d0f16f the ss run of 88 cycles failed its settled test only because its window (cycles 69 to 84) held the switch at cycle 72, with a trend of 0.197 ps a cycle, while its own last 16 errors, all after the switch, had 0.027. At tt the loop settles on GAIN by cycle 41 in the model, but the lock rule holds only at cycle 75 (73 with the first update held), so a run that ends earlier never sets `locked`. The run's length is therefore set from the lock cycle that the loop model gives (`lock_settling`, which switches words at the logic's rule):

| Term | Cycles | Reason |
|---|---|---|
| lock cycle L | latest over the start spread | the cycle at which the rule holds in the model, over start errors within ±5 ps and excesses within ±0.04 LSB of the nominal ones, as for the excess |
| switch | L + 1 | LOCKGAIN runs from the next update, as in the logic |
| code latency | 2 | an update's code reaches the DCO 1.5 cycles later (4.8 ns at N = 10), so the next two errors still carry GAIN's codes |
| margin | 4 | one debug frame: in the run of 8a4eb11 the ff run's lock came a cycle after the model's nominal one |
| window | 16 | the settled test's updates, from the switch plus 6 on; where the model's count of cycles from the switch to the first settled window (every later one settled too) is longer, that count |

The run lasts L + 1 + max(21, A) cycles, with A the model's count after the switch, and ends at the window's last update: a lock at cycle 71 gives 93 cycles, one at 75 gives 97. A start that does not lock, or does not settle after its lock, within the model's 200 cycles fails the bench; it never gives a short run.

| Corner | excess | count to the settled test, worst | lock rule holds, latest | count after the switch | settling run | run: `locked` from cycle |
|---|---|---|---|---|---|---|
| tt | 0.88 LSB | 41 | cycle 75 | 21 | 104 cycles (52 before) | 75 |
| ss | 0.02 LSB | 78 | cycle 72 | 21 | 100 cycles (88 before) | 72 |
| ff | 0.96 LSB | 89 | cycle 78 | 21 | 104 cycles (100 before) | 79 |

Counts are compared cycles from the loop model with GAIN's reset word to the lock rule and LOCKGAIN's from the next update, with the block fits and first reading (-33) of the development runs of the settling run alone at commit 6b5044a (fits equal to those of the clean-clone run of 8a4eb11), as the bench printed them. The count to the settled test covers every window, across the switch too; 17 is the fewest the 16-cycle window allows. After the switch the model settles at once, at 21 cycles, the window's first that the latency and margin allow, so the lock cycle sets the length at every corner. In those runs each corner settled at its first length, with `locked` set by the logic at the latest switch of the model at ff and a cycle before it at tt and ss, and the window wholly after it (failure note on the settling run's length).

The table is from before the first update after a restart was held. With it held (commit 89c1fc9), the loop model at the fits that the clean-clone run of b8bed6b printed (Results, below) gives, at tt, ss and ff:

| Corner | excess | count to the settled test, worst | lock rule holds, latest | count after the switch | settling run |
|---|---|---|---|---|---|
| tt | 0.78 LSB (0.88 before) | 38 (41) | cycle 73 (75) | 21 | 100 cycles (104) |
| ss | 0.76 LSB (0.02) | 74 (78) | cycle 71 (72) | 21 | 100 cycles (100) |
| ff | 0.94 LSB (0.74) | 82 (90) | cycle 76 (78) | 21 | 104 cycles (104) |

These are model figures (`loop_model.settling_start` and `lock_settling` with the bench's spread, N = 10); the figures in brackets are the same model before the change at the same fits, which give the tt and ss rows of the table above.

A run that ends unsettled goes on only by what it lacks. If its window started before the run's own switch plus 6 (`locked` reads high from the switch's cycle), the run is made again with the length that the same rule gives from the run's own lock cycle; if the run never locked, from the earliest lock its readings allow, the reset count of updates (40) after its last reading of more than two taps. A run whose window lay wholly after the switch, or that gave no settled test, shows nothing that more cycles give: it is not run again, and the settled test fails. A second run that has not settled fails it too. The second run starts again from the 40 ps start, since the deck keeps no state to go on from.

## Results

The loop bench in the clean-clone `.ci/run` of commit ea43293 at tt, ss and ff, beside every other bench, on a machine whose yardstick ran in 19.4 s. Transistors, with the model oscillator and divider in the settling run and its model restart fit, the lock-time models in the behavioural restart fit and step run, and the DCO-edge model for the settled DJ figures. The settling run wrote no gain (GAIN 0x1216 to the logic's lock, LOCKGAIN 0x141A from it), the transistor run and the behavioural step run 0x141A in both words, the restart fits 0x0000.

| Figure | tt | ss | ff |
|---|---|---|---|
| fit: band, fine code, t_fine, t_tdc | 49, 62.19, 238.3 fs, 5.69 ps | 24, 106.68, 406.4 fs, 7.78 ps | 88, 72.80, 140.6 fs, 4.60 ps |
| settling run: cycles, all at the first length; `locked` from cycle (rule held at, run and model's latest) | 69; 47 (46, 47) | 67; 46 (45, 45) | 69; 48 (47, 47) |
| settling run: last 16 errors (ps), mean (ps) | -0.1 to +1.1, +0.57 | -0.8 to +0.8, -0.01 | +0.5 to +1.4, +0.95 |
| settled test: window's compared cycles; readings late and early, trend (ps a cycle), move (LSB) | 54 to 69; 6 and 10, 0.054, 0.0039 | 52 to 67; 2 and 14, 0.057, 0.0117 | 54 to 69; 10 and 6, -0.020, -0.0039 |
| transistor restart fit: word, offset | 62.225, 346.8 ps | 106.723, 231.4 ps | 73.101, 292.2 ps |
| transistor run: start error (ps), drift (ps a cycle) | -0.03, 0.117 | -0.34, 0.153 | -0.14, 0.163 |
| transistor run: step cycles 11 to 20 (ps) | 40.6 to 24.6 | 40.0 to 20.7 | 41.7 to 29.9 |
| behavioural step run: step cycles (ps) | 39.7 to 24.0 | 39.9 to 22.0 | 40.0 to 28.4 |
| `locked`, `dj_pp_ps` (fitted grid) | 1, 1.57 (1.38) | 1, 2.61 (1.98) | 1, 1.31 (0.60) |
| DJ beside the settled limit cycle: `dj_settled_fraction`, `dj_settled_model_pp_ps`, `dj_window_share_min`; worst over 40 fractions | 0.2252, 1.83 ps, 0.45; 1.89 ps | 0.7231, 2.85 ps, 0.52; 3.22 ps | 0.1014, 1.06 ps, 0.47; 1.11 ps |
| `agreement_pct` (fitted Kp scales); `agreement_step_pct`; `agreement_change_pct`; raw; `agreement_python_pct` | 5.0; 3.0; 7.3; 3.5; 4.6 | 4.8; 3.8; 7.8; 3.1; 5.8 | 5.2; 2.8; 9.6; 4.5; 2.8 |
| devices, transistor deck | 1410 | 1410 | 1410 |
| CPU: restart fit, settling run, transistor run (s) | 282, 1023, 1375 | 213, 935, 1015 | 371, 1051, 1558 |
| `cpu_s`, `cpu_chain_s` (s); in yardstick units | 2953, 1758; 152.6, 90.8 | 2427, 1314; 125.4, 67.9 | 3290, 2061; 170.0, 106.5 |

The loop locks on transistors at every corner, and every loop row is met: DJ 1.31 to 2.61 ps over the ten held cycles against 5 ps, with the model's settled figure at the run's fraction 1.06 to 2.85 ps, and the fitted loop gains of the two step responses within 4.8 to 5.2% of each other against 20%. Every settling run settled at its first length, with its window wholly after the logic's switch to LOCKGAIN. At ff the settling start's preset excess sits at the end of its search range (-0.20 LSB); the run still settled at its first length, and the range is not widened yet.

![Lock transient at tt](plots/lock_transient.png)

Earlier runs of the bench, and the runs behind its failure notes, are in Loop bench: earlier runs.
