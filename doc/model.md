# Model bench

The model bench (`benches/model.py`, bench `model`) measures the blocks at its corner on transistors and runs the reference-cycle model of the loop in lock over N = 8 to 15. This first part gives the closed-loop bandwidth and peaking. Lock time and integrated jitter are the same bench's figures, but they need the searches in the logic and the noise budget, and the bench does not print them yet.

## Fits

Every fit is a transistor run at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (or the loop bench's standalone set-up in `build/work/model/<corner>`). The bench writes no cache and takes no result from another bench. The DCO runs go one after the other and beside the TDC run.

| Fit | Run | Gives |
|---|---|---|
| DCO table | `dco_bands`: the loop bench's fit deck (dco with phbuf chains, lane loads, divider, retime and dummies), bands 0, 42, 85 and 127 at fine 0 and 127 | the band for each N's target, nearest mid-scale, and a first fine code |
| fine step | `dco_fine0`: at each N's band, codes 16 below and 16 above that estimate; band and ends of N = 10 for the gain rule | t_fine near the target, the fine code c0 of the target period, the fine LSB a reference cycle N·t_fine, the end-to-end step of the gain rule |
| TDC staircase | `tdc_staircase`: pfd_tdc with kit buffers, 64 fb offsets, 1 ps apart within ±9.5 ps and 4 ps apart out to ±98 ps, read 0.7 ns after the reference edge | sign threshold and every tap's edge on both sides, halfway between readings; edges beyond the sweep continue at the mean step |
| gains | the loop bench's rule: the linear design at N = 10 from the end-to-end fine step and the mean TDC step | today's Kp and Ki, applied at every N as written (the RTL has no 10/N scaling) |
| latency | the RTL's timing: the word leaves on the falling reference edge and loads on the third clk_sd edge after it | the delay at each N and clk_sd phase |

A band whose fine code falls outside 0 to 127 is stepped once and its fine run repeated (`dco_fine1`, `dco_fine2`). The staircase run uses the tdc bench's solver settings (see the failure notes).

## Model

`model/lock_model.py` holds the loop as it is in lock, cycle by reference cycle, with the fine code followed at every clk_sd edge. With e[k] the PFD error (fb late positive), m the DCO period count from fb edge 0, and the edges P (fb late) and Q (fb early) and threshold e_s of the measured staircase:

| Quantity | Equation |
|---|---|
| TDC reading | d[k] = +(2·#{P < e[k] + u[k]} + 1) if e[k] + u[k] > e_s, else −(2·#{Q > e[k] + u[k]} + 1) |
| integrator | I[k] = clamp(I[k−1] − Ki·d[k]), 15 fraction bits |
| code | c[k] = clamp(I[k] − Kp·d[k]) |
| word | w[k] = floor(32·c[k]) / 32, the 12 bits to the sigma-delta |
| load | clk_sd edges at m = 4j + s0; w[k] loads at j = floor((kN + N/2 − s0) / 4) + 3 |
| sigma-delta | at each clk_sd edge, f = floor(w) + carry of residue + frac(w), residue kept mod 1 (5 bits) |
| phase | t_fb[k+1] − t_fb[k] = T_ref + t_fine·∫ over cycle k of (f(m) − c0) dm + v[k] |
| reference | t_ref[k] = k·T_ref + A·sin(2π f k T_ref) + x[k] |

u, v and x are the TDC's input noise, the DCO's white FM (variance c·T_ref a cycle) and the reference's own noise, drawn from fixed seeds. The phase of the clk_sd edges against the fb edge is not modelled, so every phase that gives a distinct run is run (four at N = 8 and 12, two at N = 10 and 14, one at odd N) and the worst is taken. The mean latency over the phases equals the linear model's T_ref/2 + 2.5 clk_sd cycles.

## Bandwidth and peaking

The reference phase is modulated by a sinusoid at 14 frequencies from 1 to 60 MHz, each moved to a whole number of periods in a window of 32768 reference cycles, after 1024 cycles from equilibrium. The transfer from reference phase to output phase (fb edge, which is the DCO's phase) is the correlation of the output with the modulation over the window, divided by the modulation's own. The amplitude follows the locked error: the first run uses 2 ps, and each later one the error's rms σ of the run before, at each N and clk_sd phase. The runs repeat, with the same seeds, until σ moves less than 2%, the bandwidth less than 2% and the peaking less than 0.1 dB. The bandwidth is the first −3 dB crossing of |H|, interpolated in dB over log frequency, and the peaking the largest |H| in dB, refined by a parabola through the largest point and its neighbours. A transfer that stays above −3 dB up to 60 MHz fails the bench.

Beside each N's figures the bench prints the linear z-domain figures of the same gains with the TDC's mean step (the loop bench's model), and with the sign detector's gain √(2/π)/σ at the locked σ, as development lines.

## Noise sources

The sources are one argument of the model (`dco_c_s`, `tdc_rms_s`, `ref_rms_s`). Until the noise budget supplies them, `budget_sources()` converts the allocations of the architecture, Budgets (random jitter at 4.6875 GHz), and the bench prints a note saying so.

| Source | Allocation | Conversion | Value |
|---|---|---|---|
| DCO white FM | 2 ps rms integrated | σ² = c / (4π f_bw) behind a first-order 10 MHz loop | c = 5.03e-16 s, 1.27 ps a reference cycle |
| TDC input noise | 1 ps rms integrated | σ² = s²·π f_bw / f_ref through the same loop's noise bandwidth | s = 3.15 ps rms a reading |
| reference | none of its own | none | 0 |

## Results at tt

These are model figures: the reference-cycle model of the loop in lock, on block fits from transistor runs at tt (0.70 V, 25 °C). They come from one standalone run of the bench at tt, `benches/model.py --corner tt --jobs 1 --plot doc/plots/model_transfer_tt.png` (the `make model` target) on commit e5e0a12, with the noise sources of the table above. ss and ff were not run.

| Fit at tt | Value |
|---|---|
| band, fine code c0 at N = 8 ... 15 | 64, 74.18; 56, 59.60; 49, 61.84; 43, 70.24; 38, 74.59; 34, 75.54; 30, 87.01; 26, 110.13 |
| t_fine near the target | 236.3 fs at N = 8 rising to 248.9 fs at N = 15 (240.1 fs at N = 10) |
| fine LSB a reference cycle, N·t_fine | 1.89 ps at N = 8 to 3.73 ps at N = 15 |
| end-to-end fine step at band 49 (gain rule) | 238.4 fs |
| TDC mean step, sign threshold | 5.56 ps, 0.0 ps (no wrong sign) |
| first tap edges, fb late and fb early | +7.0, +16.0, +16.0 ps; −5.0, −11.8, −16.0 ps |
| today's gains | Kp 9/2^6, Ki 3/2^10 at every N |

| N | bw (MHz) | peaking (dB) | σ (ps) | linear bw (MHz), peaking (dB) | staircase gain at σ, bw (MHz) |
|---|---|---|---|---|---|
| 8 | 6.69 | 1.81 | 5.28 | 7.55, 1.32 | 6.75 |
| 9 | 7.78 | 1.32 | 4.95 | 8.64, 1.19 | 7.69 |
| 10 | 8.48 | 1.20 | 4.73 | 9.68, 1.09 | 8.60 |
| 11 | 9.60 | 1.23 | 4.55 | 10.84, 1.00 | 9.61 |
| 12 | 10.76 | 1.22 | 4.47 | 12.05, 0.93 | 10.63 |
| 13 | 11.44 | 0.85 | 4.27 | 13.37, 0.87 | 11.79 |
| 14 | 13.38 | 1.11 | 4.22 | 14.87, 0.82 | 13.05 |
| 15 | 14.13 | 0.96 | 4.14 | 16.34, 0.77 | 14.31 |

The bench printed `bw_mhz` 8.48 (limit 8 to 12), `bw_max_mhz` 14.13 at N = 15 (limit 31) and `peaking_db` 1.81 at N = 8 (limit 2), with `bw_linear_mhz` 9.68 and `peaking_linear_db` 1.32. Each N's figures are the worst over its clk_sd phases, and σ settled in five runs. σ includes the modulation's own share, which is small at an amplitude of one σ. With today's gains the three rows are met at tt in the model, but with little margin: the bandwidth at N = 10 is 0.48 MHz above its floor, and the peaking at N = 8 is above the 1.5 dB that the architecture's loop budget keeps, where the model's staircase and latency give 0.5 dB more than the linear model.

The staircase's gain at the locked σ, put into the linear model, follows the model within about 10%, and the linear model with the mean step within about 15%. With these sources the locked error's σ is 4 to 5 ps, most of it from the DCO's allocation: the TDC's input noise at 1 ps or 0.3 ps rms in place of 3.15 ps moved σ at N = 10 from 4.73 to 4.51 and 4.48 ps and the bandwidth from 8.48 to 8.56 and 8.54 MHz (development runs of the same model on the same fits). At 4.5 ps the error spans the first taps on both sides, so the TDC is not a sign detector here, and the loop runs near its linear design. A smaller DCO noise from the noise budget lowers σ and raises the bandwidth, as the second review (DR11) found for σ of 1 to 1.5 ps.

## Gains for the loop in lock

The bench also designs a pair for the loop as it is in lock: the linear z-domain design at N = 10 (`loop_model.design_gains`, 10 MHz and ζ near 1.2) with the staircase's equivalent step at the locked σ in place of the mean step, checked in the model at every N and re-aimed on the bandwidth it gives, up to three times. At tt it gave Kp 5/2^5 and Ki 7/2^11 at the first try (same run, model figures):

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| bw (MHz) | 7.71 | 8.60 | 9.77 | 11.06 | 12.62 | 13.30 | 14.86 | 16.53 |
| peaking (dB) | 1.70 | 1.27 | 1.18 | 1.14 | 1.20 | 0.86 | 1.09 | 0.90 |
| σ (ps) | 5.15 | 4.82 | 4.62 | 4.46 | 4.40 | 4.22 | 4.18 | 4.12 |

It centres the N = 10 bandwidth (9.77 MHz) and keeps 14 MHz of margin to the 31 MHz row and 0.3 dB to the peaking row. The RTL is unchanged: the pair is a register setting, and the bench prints today's gains as the product's figures. The pair depends on σ, so it is to be designed again once the noise budget supplies the sources.


A development run of the same model on the same fits with a tenth of the DCO's allocation (c = 5.03e-17 s, 0.63 ps integrated) and 0.3 ps of TDC noise shows the case of the second review (DR11). σ falls to 1.44 ps at N = 10, the TDC acts nearly as a sign detector (equivalent step 3.68 ps against the mean step of 5.56 ps), and today's gains give 16.80 MHz at N = 10 and 28.53 MHz at N = 15 with 0.97 dB of peaking, so `bandwidth_typical` would be missed. The same rule then gives Kp 3/2^5 and Ki 1/2^9: 9.18 MHz at N = 10, 17.86 MHz at N = 15 and 1.32 dB at N = 8. That lower pair would give about 5.5 MHz with the budget's allocations, so no one pair serves both: the pair after lock must be set for the noise the noise budget measures.

The loop bench's fits at ss and ff (Closed loop, Results: sign-off run at every corner) give the same rule's gains Kp 15/2^7, Ki 5/2^11 at ss and 13/2^6, 9/2^11 at ff, each aimed at about 10 MHz at N = 10. With a uniform staircase of the loop bench's mean steps (7.78 and 4.60 ps), its fine steps at N = 10 scaled over N as at tt, and σ of 4.5 ps, the linear model with the staircase's gain gives 9.8 and 10.1 MHz at N = 10, 16.6 and 17.1 MHz at N = 15 and 1.3 dB of peaking at both, against 9.6, 16.1 and 1.3 at tt. This is an estimate, not a run: the model has not been run at ss or ff.

The plot `doc/plots/model_transfer_tt.png` shows |H| at every N from the same run, for today's gains and the proposed pair.

## Run time

| Run at tt | CPU (s) |
|---|---|
| `dco_bands` | 291 |
| `dco_fine0` | 510 |
| `tdc_staircase` | 960 |
| longest chain, fits side by side (`cpu_chain_s`) | 960 |
| model, today's gains (five runs of 33792 cycles over 16 N and phase pairs and 14 frequencies) | 60 |
| model, proposal | 75 |

The DCO runs take 801 s one after the other, so the TDC run sets the chain at 16 minutes, under the 25 minutes of the bench's share; the standalone run above took them one at a time (`--jobs 1`). The bench's slowest corner has not been run. The tdc bench takes fewer CPU minutes at ss and ff than at tt.

## Lock time

Lock time is the time from the start request until the PFD error stays within ±10 ps for good. We measure it on a behavioural loop in ngspice, one deck per ratio, with the whole `snipe_ctrl` inside. A cold start runs the band and fine searches, and a reload starts from the code set that the same run stored after its lock. Every figure in this section is a model figure.

### The deck

| Part | Model | Taken from the corner |
|---|---|---|
| DCO and divider | Verilog-A `snipe_lock_osc`, a continuous phase model whose period follows a band and fine table, with hold, restart and the uncounted first edge after a release | table below, first-edge delay, divider delay, retime delay |
| PFD and TDC | Verilog-A `snipe_lock_pfd_tdc`, the error held from each reference edge to the next, read as a 16-tap mid-rise staircase with a sign bit | TDC step |
| freqdet | event model in the d_cosim harness: restart at the edge k that sees `fd_arm`, park at k + 1, release at k + 2, race decided after k + 3 | release delay |
| window pair | the same held error, in window when within ±40 ps | |
| `clk_sd` | the ring phase divided by 4, so it stops while the ring is held | |
| `snipe_ctrl` | the RTL through d_cosim (Verilator), started and stored by register writes | |

The oscillator's period table is built from two transistor runs at the corner. The loop bench's DCO fit gives both fine ends at the band of the N = 10 target, and one more transient steps the DCO with its real loads through bands 0, 64 and 127 at fine 0 and 127. The period at fine 0 and the fine span are each a cubic in band through these four bands, and fine is linear between its ends. The table is exact at those bands and is checked to be monotonic in band and fine over all 128 bands. Between them it is a smooth curve that does not follow the steps of the binary bank, which is enough for the search, since the search needs only the sign of the frequency error and a monotonic code map.

The PFD error is not taken from edge crossings. The oscillator gives its feedback phase (the retimed fb edge comes at each whole cycle of it) and the feedback period, and the PFD model holds (reference phase − feedback phase) × feedback period at each reference edge. The instant of the hold then enters only through the frequency gap, so the error does not depend on where the time steps fall. Over the first 62 compared cycles at N = 10 it agreed with interpolated crossings of the model's fb within 0.6 ps, and within 0.012 ps in 57 of them. The five larger gaps (0.04 to 0.59 ps) came where the error crossed zero and at the last cycle of that check run, and were not traced further.

The race has no time inside the harness. Its reference side is the reference delayed by the model's release, first-edge and divider delays, so `fd_fast` is high exactly when N DCO periods are shorter than one reference period, with a start offset of 0 ps stated. The race is resolved to the order of two bridge events, that is within one 2.5 ps time step.

### Sequence and measurement

The harness writes RATIO and GAIN after reset and starts a search (CTRL = 0x0003) on edge s. The gains are the loop model's for the table's fine step at each ratio. At s + 720 it stores the code set into set 0 (CTRL = 0x0081), and at s + 724 it starts a reload of that set (CTRL = 0x0007). The run ends 409 cycles after the reload start. Each phase is watched up to its limit plus 300 ns (2.3 µs for the search and 1.3 µs for the reload), so a lock that comes later than the limit fails with no figure.

The error of each compared reference edge is read on the falling edge that follows it. Edges before the PFD is enabled count as outside the window. The lock time is the time from the start edge to the first edge of the last stretch within ±10 ps. That stretch must reach the last edge of its phase and last at least 300 ns, otherwise the run has no lock time. A search that ends with `cal_fail` has no lock time either. The figure of a row is the worst over N = 8, 10 and 15.

### Results at tt

Run: `make lock` (`scripts/model_lock.py --corner tt --plot doc/plots/lock_time_tt.png`), model, tt.

| N | Searched band, fine mean at the end | Kp, Ki | `cal_fail` | Search lock (µs) | Reload lock (µs) | First compared error (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 8 | 64, 74.1 | 3/2^4, 1/2^8 | 0 | 0.547 | 0.381 | +394 | 159 |
| 10 | 48, 83.4 | 9/2^6, 3/2^10 | 0 | 0.576 | 0.387 | +341 | 163 |
| 15 | 27, 67.3 | 7/2^6, 5/2^11 | 0 | 0.531 | 0.317 | +272 | 148 |

| Figure | tt (model) | Limit |
|---|---|---|
| `lock_search_us`, worst N | 0.576 (N = 10) | ≤ 2.0 |
| `lock_reload_us`, worst N | 0.387 (N = 10) | ≤ 1.0 |

Every search and reload ended locked, with `cal_fail` and `lol` low and the last eight errors within ±1.3 ps. The stored set reloaded the searched band at every ratio.

Both figures are set by the closing restart rather than by the searches, which take 0.2 µs. The first compared fb edge comes 270 to 400 ps late (the release delay, the first-edge delay, the ph5 retime phase and the retime delay, as in the failure note on the transistor run that started one DCO period out of lock). The loop pulls this in with the TDC saturated in about 80 ns, overshoots to about −50 ps, and the integral path brings the error into ±10 ps in a further 200 to 300 ns.

![lock transient](plots/lock_time_tt.png)

With the race's start offset moved (fb side late by the offset, `--race-offset-ps`), the searches at N = 10 still end locked with `cal_fail` low. The residual frequency error that an offset leaves after the fine search is pulled in by the integral path, so a 32 ps offset doubles the search lock time while the reload, which runs no race, hardly changes.

| Race offset (ps) | Searched band, fine mean at the end | Search lock (µs) | Reload lock (µs) |
|---|---|---|---|
| −32 | 49, 62.2 | 1.123 | 0.342 |
| −8 | 49, 62.2 | 0.490 | 0.371 |
| 0 | 48, 83.4 | 0.576 | 0.387 |
| +8 | 48, 83.5 | 0.602 | 0.387 |
| +32 | 48, 83.5 | 1.290 | 0.362 |

### Run time

At tt the block fits take 169 + 104 s (band sweep and fine fit in a row), 248 s (the table's band transient), 153 s (TDC) and 19 s (release). Each lock run is about 3.65 µs of model at 2.5 ps steps, 148 to 163 s of CPU, plus about 20 s to build its harness. With the fits side by side and the three ratios side by side, the longest chain is 436 s. On two cores the third ratio waits for a free core, which adds about 160 s of wall time.
