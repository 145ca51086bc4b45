# Closed loop

The loop locks the eighth DCO phase edge after the divider's count to the reference at the PFD. The TDC reads the phase error once per reference cycle, `snipe_ctrl` filters it with a PI filter on the fine code, and a first-order sigma-delta on clk_sd dithers the fine LSB. This page gives the loop's design at N = 10 (3.125 GHz), the model that the gains come from, and the closed-loop results on transistors.

## Model

Two models are used. `snipe_osc_div` (Verilog-A) is the oscillator and divider of the settling run: a phase state integrates the frequency of a period table T = t0 + tband·band + tfine·fine fitted at the corner, and the eight phases, fb_div and clk_sd are smooth squares of that phase. Hold parks the phase just before the rising edge of ph0, by the ring's first-edge delay from the fit, and restart parks the divider's phase, so a release from freqdet starts both as the ring does. As in the transistor divider, the first ph0 edge after release goes uncounted, and fb_div rises tdiv after the next N-th.

The reference-cycle model (`model/loop_model.py`) gives the gains, the bandwidth and the step response that the transistors are compared with. With e[k] the PFD error (fb later than ref is positive):

| Quantity | Equation |
|---|---|
| TDC reading | d[k] = sign(e[k]) · (2 · min(floor(abs(e[k]) / t_tdc), 16) + 1) |
| integrator | I[k] = I[k-1] - Ki · d[k] |
| fine code | c[k] = I[k] - Kp · d[k] |
| phase | e[k+1] = e[k] + N · t_fine · (a · c[k-2] + (1 - a) · c[k-1]) - (r[k+1] - r[k]) |

The code reckoned from edge k is made on the falling reference edge and reaches the DCO 2.5 clk_sd cycles later through the sigma-delta's toggle synchroniser, 4.8 ns after the edge at N = 10. It therefore holds for the second half of the cycle after next, which is the share a = 0.5. Kp and Ki are a 4-bit mantissa and a shift, searched for the -3 dB bandwidth nearest 10 MHz with the continuous-equivalent damping near 1.2.

## Restart offset

After a restart the divider counts from the second ph0 edge after release, so fb follows the release edge by N·T plus the release delay of freqdet, the ring's first-edge delay, the retime phase (ph5, 5/8 of a period) and the retime delay. The reference edge that it is compared with follows by N·T alone. At tt this leaves fb about 350 ps late, beyond the TDC's range, and a loop restarted this way pulls in over some 20 cycles with the TDC saturated. The offset is a design issue of the restart path, recorded in the failure notes, and it is still in the design.

The bench therefore starts its runs in lock by moving the reference edges after the release by the offset. The settling run takes the offset that the model predicts from its fit, so that it starts at the model's 40 ps skew. The transistor runs take the offset measured on the whole transistor deck by the restart fit below, because the prediction missed it by 8 ps at tt.

A second effect shows in the restart fit. The preset fine word reaches the DCO through the sigma-delta on clk_sd, and clk_sd stops while the ring is held, so the first ten or so DCO periods after the release still run at the code from before the start (64 after reset). The restart fit and the transistor runs share this, so it is inside the measured offset. It is recorded in the failure notes as an open item of the restart that closes the loop.

## Bench

`scripts/loop.py` runs at one corner, from signoff's environment or standalone (`make loop` at tt). Runs that do not depend on each other go side by side, at most three at a time.

1. Block fits on transistors, side by side. One transient steps the dco (with its phbuf chains, lane loads, divider, retime and dummies) through bands 0, 43, 85 and 127 at fine 64, and a second one the chosen band at fine 0, 64 and 127. They give the band, the fine code and t_fine for 3.125 GHz in the model's table, the divider and retime delays and the ring's first-edge delay after hold. A pfd_tdc run with ten fb offsets from -70 to +75 ps gives t_tdc and checks the sign bit, and a freqdet run gives the release delay. The loop gains come from the loop model with these figures.
2. Settling run, 160 ns, beside steps 3 and 4: `snipe_osc_div` with the fitted table, the transistor pfd_tdc, retime and freqdet, and `snipe_ctrl` through d_cosim, started in manual mode from the fitted code. The model's first wavefront is delayed by 40 ps on top of the predicted restart offset.
3. Restart fit: the whole transistor deck (`pll_core` with every block on transistors, codes and controls through kit buffers) with both gains set to zero, so the logic holds the integer fine code nearest the fitted one. Two compared cycles give the transistor DCO's period at that code (from the fb interval, N periods) and the restart offset (the first compared PFD error). The transistor word is the code plus the period gap over t_fine.
4. Transistor runs, side by side: the same deck with the loop's gains, the integrator preset to the transistor word and the reference after the release moved by the measured offset. One run has 11 compared cycles and no step. The other is the same but for a 40 ps forward step of the reference phase (its edges come earlier) from cycle 2 on, so the difference of the two runs is the loop's step response.

The reference runs at 0.5 ns and 1 ns periods up to the release (reset, register writes, restart and park need no more), so every run spends its time in the loop. Every deck starts with `uic` and sets `abstol=1e-10` (see the failure notes on the operating point and on the time step). The transistor decks take at most 2.5 ps a step and the settling run 4 ps.

| Figure | Run | Definition |
|---|---|---|
| `locked` | settling and transistor | 1 when the last 8 settling cycles and every compared cycle of the transistor run without step are within ±10 ps, every compared reference edge has one fb edge, each fb interval holds N ph0 edges, and the TDC sign agrees with the measured error wherever that exceeds 3 ps |
| `dj_pp_ps` | transistor | peak-to-peak TIE of ph0 over the 11 compared cycles of the run without step, against a straight-line fit |
| `agreement_pct` | transistor and model | largest gap between the measured step response (step run less the run without step, cycles 2 to 11) and the model's, as a share of 40 ps |
| `start_error_ps`, `drift_ps_per_cycle` | transistor | first compared error, and the straight-line slope of the errors of the run without step |
| `devices` | transistor | transistors of the flattened transistor deck |
| `cpu_chain_s` | each | CPU time of the longest chain of runs: the block fits, then the settling run beside the restart fit and the transistor runs; the CPU time of every run is printed too |

## Results
All figures are from tt (0.70 V, 25 °C), N = 10, with the blocks as they stood on the day of the runs. The transistor run below is a development run: it took the fit of the same day and a reference shift of 334 ps from a settling run made before the shift was predicted, and it was preset to the fitted fine code 62.19, because that settling run had not settled (see the bring-up page). The chained bench, with the predicted offset (342.7 ps at tt) in both runs, has not yet run end to end at any corner.

| Item | Run | Value |
|---|---|---|
| band, fine code for 3.125 GHz | fit (transistors) | 49, 62.19 |
| fine step t_fine | fit | 238 fs per LSB of period |
| TDC step t_tdc | fit | 5.69 ps, offset 0.1 ps, every sign right |
| divider, retime delay | fit | 77.8 ps, 74.0 ps |
| first ph0 edge after hold, release delay | fit | 7.8 ps, 61 ps |
| Kp, Ki | loop model | 9/2^6, 3/2^10 |
| bandwidth, damping, peaking | loop model | 9.3 MHz, 1.19, 1.1 dB |
| start error | transistor | 17 ps |
| count | transistor | one fb edge per reference edge, 10 ph0 edges in each of the first 11 fb intervals |
| TDC sign against measured error | transistor | no wrong sign |
| last 4 errors | transistor | -0.5, -3.0, -5.5, -8.1 ps |
| TIE of ph0, cycles 1 to 12 | transistor | 4.6 ps peak to peak (includes the pull-in from 17 ps) |
| step response gap | transistor and model | 19.7 % of 40 ps |
| devices | transistor | 1603 |
| CPU | fit, transistor | 240 s, 1830 s |

The transistor loop rests about 3.5 ps on the fb-early side of the PFD pins, where its TDC reads one tap more than the model for a late fb. Its pull-in is therefore quicker than the model's, which is most of the 19.7 % gap. The deterministic jitter figure of this run still holds the tail of the start error, so it overstates the settled jitter.

The lock transient plot shows, on the left, the settling run of bring-up step 5 (no reference shift, so it starts 374 ps out and winds up its integrator) and, on the right, the transistor run above with its 40 ps step at cycle 13.

The chained bench then failed in its settling run with the shift applied (time step too small at 87 ns, failure note on that run), so no `locked` figure has been printed by the bench itself yet.

### Chained bench in CI

The chained bench ran end to end in the CI run of commit 946767f (transistors, with the model oscillator and divider in the settling run).

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run, last 8 errors | -7.4 to -6.5 ps | +10.2 to +11.6 ps | aborted at 13.7 ns, time step too small |
| transistor run, cycles 1 to 12 | +20.8 falling to -10.8 ps | -8.6 rising to +8.0 ps, 2 wrong signs | not run |
| locked | 0 | 0 | no figure |
| dj_pp_ps | 4.72 | 1.87 | no figure |
| agreement_pct | 21.4 | 9.6 | no figure |
| CPU fit, settling, transistor | 188, 725, 1666 s | 195, 688 s, and the transistor run | 264 s |

The tt miss is analysed in the failure notes (transistor run at tt did not hold lock).
