# Loop bring-up

The loop was closed first around behavioural blocks and then with each transistor block in place. Each line names the run that gave its figures, all at tt (0.70 V, 25 °C) with N = 10 at 3.125 GHz and the gains that the loop bench chose (Kp 3/2^4, Ki 1/2^8).

| Step | Blocks on transistors | Run | Lock | Jitter |
|---|---|---|---|---|
| 1 | none: `snipe_osc_div` alone at fixed codes | `osc_known` (tests/test_osc_model.py), 400 ns at 5 ps steps | not a loop | ring, divider and clk_sd edges within 0.013 ps of the ideal grid |
| 2 | pfd_tdc, retime, freqdet, with `snipe_ctrl` through d_cosim and the oscillator model | `settle`, 60 ns | start error 85 ps (40 ps of model skew included), 0.1 ps at cycle 14 | not taken |
| 3 | as step 2 | `settle`, 200 ns | start error 82 ps, within ±10 ps from cycle 12 on, settled at -6 ± 3 ps | limit cycle ±3 ps at the PFD |
| 4 | dco, phbuf x8 with lane loads, divider, retime, pfd_tdc, freqdet | `transistor`, 24 cycles, preset 71.10 | started 329 ps late, TDC saturated for 14 cycles, zero crossed at cycle 20, -31 ps at cycle 24: not locked | TIE 29 ps (pull-in) |
| 5 | as step 2, model now skipping the first ph0 edge after release | `settle`, 160 ns, no reference shift | started 374 ps late, integrator wound down by 2.9 LSB in the pull-in, stuck near -64 ps at the end | not taken |
| 6 | as step 4 | `transistor`, 24 cycles, reference moved 334 ps after the release, preset 62.19 from the fit | started 17 ps late, -0.5 to -8.1 ps over the last 4 cycles, count and signs right | TIE 4.6 ps over cycles 1 to 12 |
| 7 | as step 4 | `transistor`, 24 cycles, reference moved by the offset predicted from the fit and corrected by the settling run (330.3 ps), word from the settling run's integrator (CI run of commit 946767f) | started 20.8 ps late, -10.8 ps at cycle 12: not locked | TIE 4.72 ps over cycles 1 to 12 |
| 8 | as step 4 | `fit_restart` (gains zero, code 62) for the word and the offset, then `transistor` and `transistor_step`, 11 cycles each, reference moved by the measured 351.1 ps, word 62.73 | started at -0.0 ps, -2.3 ps at cycle 11, count and signs right: locked | TIE 0.94 ps over cycles 1 to 11 |

The transistor pfd_tdc, retime and freqdet were in place from the first closed loop, so no run exists with behavioural stand-ins for them. In step 3 the loop settles about 6 ps on the fb-early side of the PFD pins. The TDC of that day never read zero taps (1 tap for offsets from 8 to 20 ps, then 3, 5, 7 in pairs), so the smallest correction was d = ±3. By step 5 the pfd_tdc had been revised and read 5.69 ps steps with no pairing.

Step 4 showed the restart offset (failure note on the transistor run starting one DCO period out of lock), and steps 5 and 6 led to the reference shift. Step 7 missed lock because the predicted offset and the model's table were both off on transistors, so from step 8 on the transistor runs take both from a restart of the whole transistor deck (failure note on the transistor run at tt).

Step 4 swapped the oscillator model for the dco, its phbuf chains and lane loads, and the divider in one go, because the model had been fitted to exactly those blocks in the same bench. The fits of steps 2 to 4 and of steps 5 and 6 differ (band 48 and 49, TDC step 8.37 and 5.69 ps), since the dco and pfd_tdc changed between them.
