# Model bench

The model bench (`benches/model.py`, bench `model`, `make model`) measures every block at its corner on transistors, runs the noise budget's measurements, the lock-time runs of the behavioural loop and the reference-cycle model of the loop in lock over N = 8 to 15, and prints the six figures of the architecture's `model` row. Each fit that two parts need is made once and passed to both.

| Figure | Made by | Kind |
|---|---|---|
| `lock_search_us`, `lock_reload_us` | behavioural loop in ngspice with `snipe_ctrl` through d_cosim, N = 8, 10 and 15, worst N | model |
| `bw_mhz`, `bw_max_mhz`, `peaking_db` | reference-cycle model with the staircase and the measured noise, sinusoidal reference modulation | model |
| `jitter_rms_ps` | noise budget's sources through the model's transfer at N = 15, 10 kHz to 100 MHz | estimate |
| `bw_linear_mhz`, `peaking_linear_db`, `jitter_linear_ps` | linear z-domain loop with the TDC's mean step, printed beside | model, estimate |
| `sigma_ps` | locked error's rms at N = 10 in the reference-cycle model | model |

## Runs and fits

Every run is a transistor run at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (or, run alone with `--corner`, the loop bench's own header and netlist of the corner, written under `build/`), except the lock runs, which run the behavioural models. The bench writes no cache and takes no result from another bench. Its runs go side by side up to `--jobs` at once (4 by default, 2 in `make model`); each ngspice run, each harness build and each model run holds one slot. The bench and every run it starts are at a lowered priority (`--niceness`, 10 by default), set on each run's process from the bench.

| Run | Deck | Gives | Used by |
|---|---|---|---|
| `dco_bands` | the loop bench's fit deck (dco with phbuf chains, lane loads, divider, retime and dummies), bands 0, 42, 85 and 127 at fine 0 and 127 | the DCO table; each N's band, nearest mid-scale, and a first fine code | model, lock runs |
| `dco_n15_0` | the same deck, N = 15's band at codes 16 below and 16 above its estimate | t_fine and the fine code c0 for 4.6875 GHz | model, noise budget |
| `dco_fine0` | the same deck, the N = 10 band at fine 0, 64 and 127, then each other N's band at codes 16 either side | t_fine and c0 at N = 8 to 14; the end-to-end step of the gain rule; the table's N = 10 band; the first edge after the release, the divider and retime delays | model, gains, lock runs |
| `tdc_staircase` | pfd_tdc with kit buffers, 64 fb offsets, 1 ps apart within ±9.5 ps and 4 ps apart out to ±98 ps, on the tdc bench's solver settings | sign threshold and every tap's edge on both sides; the mean step | model, gains, lock runs |
| `fit_release` | the loop bench's freqdet deck | release delay | lock runs |
| `tdc_noise`, `period`, `isf`, `noise` | the noise budget's decks (Noise budget, DCO and TDC) at the N = 15 code | DCO white FM c and flicker corner, TDC device noise | model, jitter |
| `lock_n8`, `lock_n10`, `lock_n15` | the lock-time deck (below) | lock times | figures |

A band whose fine code falls outside 0 to 127 is stepped once and its fine run repeated (`dco_fine1`, `dco_n15_1`). The noise budget's deck has the dco bench's load rather than the fit deck's, so it runs its ring at the shared code once (`period`) and places its charge kicks by that period (see the failure note on the kick period). The gains are the loop bench's rule: the linear design at N = 10 from the end-to-end fine step and the staircase's mean step, applied at every N as written (the RTL has no 10/N scaling). The latency is the RTL's: the word leaves on the falling reference edge and loads on the third clk_sd edge after it.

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

Beside each N's figures the bench prints the linear z-domain figures of the same gains with the TDC's mean step (the loop bench's model), and with the staircase's gain at the locked σ, as development lines. The bench keeps the complex transfer at each point for the jitter.

## Noise sources

The model injects the noise budget's measured sources from fixed seeds: the DCO's white FM c (`dco_c_s`), the TDC's device noise at its input (`tdc_rms_s`) and the reference's stated jitter (`ref_rms_s`). The DCO's flicker is left out of the model, whose runs are 110 µs long, and enters in the jitter's integration. The architecture's budget allocations, which stood in for these sources until the noise budget was built, are no longer used.

## Jitter

The jitter is the noise budget's integration (Noise budget, Loop) with the model's transfer at N = 15 (4.6875 GHz), today's gains, in place of the linear loop. The model measures H at 14 points from 1 to 60 MHz. Between them, |H| in dB and the unwrapped phase of H are each interpolated linearly in log frequency. Below 1 MHz, 1 − H follows the linear z-domain loop's 1 − H, scaled to meet the model at its lowest point; above 60 MHz, H follows the linear loop's H, scaled to meet the model at its highest. The linear loop there has the equivalent step that the model's readings give.

The TDC's quantization is counted once. The model's readings d are split by least squares into a part proportional to the detector's input (e + u) and a residual uncorrelated with it. The proportional part is the staircase's gain, which is already in the measured H. The residual, referred to the input, is the quantization source: white, drawn once a reference cycle, through H. It replaces the linear budget's t_tdc/√12, which is not counted. The DCO (white and flicker) goes through |1 − H|², and the TDC's device noise and the reference through |H|², as in the noise budget.

## Lock time

Lock time is the time from the start request until the PFD error stays within ±10 ps for good. We measure it on a behavioural loop in ngspice, one deck per ratio, with the whole `snipe_ctrl` inside. A cold start runs the band and fine searches, and a reload starts from the code set that the same run stored after its lock.

### Lock-time deck

| Part | Model | Taken from the corner |
|---|---|---|
| DCO and divider | Verilog-A `snipe_lock_osc`, a continuous phase model whose period follows a band and fine table, with hold, restart and the uncounted first edge after a release | table below; first-edge, divider and retime delays at the N = 10 band |
| PFD and TDC | Verilog-A `snipe_lock_pfd_tdc`, the error held from each reference edge to the next, read as a 16-tap mid-rise staircase with a sign bit | the staircase's mean step |
| freqdet | event model in the d_cosim harness: restart at the edge k that sees `fd_arm`, park at k + 1, release at k + 2, race decided after k + 3 | release delay |
| window pair | the same held error, in window when within ±40 ps | |
| `clk_sd` | the ring phase divided by 4, so it stops while the ring is held | |
| `snipe_ctrl` | the RTL through d_cosim (Verilator), started and stored by register writes | |

The oscillator's period table comes from the bench's DCO fits: both fine ends at bands 0, 42, 85 and 127 (`dco_bands`) and at the band of the N = 10 target (`dco_fine0`). The period at fine 0 and the fine span are each a cubic in band, fitted by least squares through these five bands, and fine is linear between its ends. The fit is within 0.27% of the five bands' periods at tt and is checked to be monotonic in band and fine over all 128 bands. Between them it is a smooth curve that does not follow the steps of the binary bank, which is enough for the search, since the search needs only the sign of the frequency error and a monotonic code map.

The PFD error is not taken from edge crossings. The oscillator gives its feedback phase (the retimed fb edge comes at each whole cycle of it) and the feedback period, and the PFD model holds (reference phase − feedback phase) × feedback period at each reference edge. The instant of the hold then enters only through the frequency gap, so the error does not depend on where the time steps fall. Over the first 62 compared cycles at N = 10 it agreed with interpolated crossings of the model's fb within 0.6 ps, and within 0.012 ps in 57 of them. The five larger gaps (0.04 to 0.59 ps) came where the error crossed zero and at the last cycle of that check run, and were not traced further.

The race has no time inside the harness. Its reference side is the reference delayed by the model's release, first-edge and divider delays, so `fd_fast` is high exactly when N DCO periods are shorter than one reference period, with a start offset of 0 ps stated. The race is resolved to the order of two bridge events, that is within one 2.5 ps time step.

### Lock-time sequence and measurement

The harness writes RATIO and GAIN after reset and starts a search (CTRL = 0x0003) on edge s. The gains are the loop model's for the table's fine step and the staircase's mean step at each ratio, so the harness writes a pair of its own at each N (Kp 11/2^6 and Ki 15/2^12 at N = 8, 9/2^6 and 3/2^10 at N = 10, 7/2^6 and 5/2^11 at N = 15 at tt), unlike the bandwidth's runs, which apply today's N = 10 pair at every N. At s + 720 it stores the code set into set 0 (CTRL = 0x0081), and at s + 724 it starts a reload of that set (CTRL = 0x0007). The run ends 409 cycles after the reload start. Each phase is watched up to its limit plus 300 ns (2.3 µs for the search and 1.3 µs for the reload), so a lock that comes later than the limit fails with no figure.

The error of each compared reference edge is read on the falling edge that follows it. Edges before the PFD is enabled count as outside the window. The lock time is the time from the start edge to the first edge of the last stretch within ±10 ps. That stretch must reach the last edge of its phase and last at least 300 ns, otherwise the run has no lock time. A search that ends with `cal_fail` has no lock time either. The figure of a row is the worst over N = 8, 10 and 15.

## Results at tt

Every figure in this section comes from one standalone run of the bench at tt (0.70 V, 25 °C), `benches/model.py --corner tt --jobs 2 --plot doc/plots/model_transfer_tt.png` (the `make model` target), on commit 9152272. Bandwidth, peaking, σ and lock times are model figures, on block fits from transistor runs at tt; the jitter is an estimate, with the noise budget's sources, which are estimates themselves (Noise budget). ss and ff were not run.

| Fit at tt | Value |
|---|---|
| band, fine code c0 at N = 8 ... 15 | 64, 74.40; 56, 59.64; 49, 61.85; 43, 70.25; 38, 74.61; 34, 75.54; 30, 87.01; 26, 110.12 |
| t_fine near the target | 237.9 fs at N = 8 rising to 248.4 fs at N = 15 (240.1 fs at N = 10) |
| end-to-end fine step at band 49 (gain rule) | 238.2 fs |
| TDC mean step, sign threshold | 5.56 ps, 0.00 ps (no wrong sign) |
| first tap edges, fb late and fb early | +7.0, +16.0, +16.0 ps; −5.0, −11.8, −16.0 ps |
| N = 10 band: fine ends, first edge, divider, retime, release | 305.18 and 335.44 ps, 0.024 T, 77.9 ps, 74.2 ps, 61.0 ps |
| noise budget at band 26, fine 110: period on its deck, f0 in the kick run | 212.986 ps, 4.6951 GHz |
| DCO c, flicker corner, L(1 MHz) (estimate) | 3.57e-17 s, 0.92 MHz, −88.2 dBc/Hz |
| TDC device noise, reference (estimate, input figure) | 184 fs, 100 fs rms |
| today's gains | Kp 9/2^6, Ki 3/2^10 at every N |

| N | bw (MHz) | peaking (dB) | σ (ps) | linear bw (MHz), peaking (dB) | staircase gain at σ: step (ps), bw (MHz) |
|---|---|---|---|---|---|
| 8 | 15.39 | 0.80 | 1.39 | 7.62, 1.31 | 3.51, 14.14 |
| 9 | 17.18 | 0.91 | 1.28 | 8.66, 1.19 | 3.23, 18.80 |
| 10 | 20.02 | 0.81 | 1.26 | 9.68, 1.09 | 3.18, 21.89 |
| 11 | 23.01 | 0.77 | 1.23 | 10.84, 1.01 | 3.12, 25.67 |
| 12 | 27.16 | 0.85 | 1.23 | 12.02, 0.94 | 3.11, 28.89 |
| 13 | 27.99 | 0.89 | 1.22 | 13.41, 0.87 | 3.09, 32.76 |
| 14 | 31.46 | 1.11 | 1.21 | 14.87, 0.82 | 3.07, 36.61 |
| 15 | 31.93 | 1.08 | 1.28 | 16.30, 0.77 | 3.25, 37.41 |

| Figure | tt | Limit | Kind |
|---|---|---|---|
| `lock_search_us`, worst N | 0.566 (N = 10) | ≤ 2.0 | model |
| `lock_reload_us`, worst N | 0.387 (N = 8) | ≤ 1.0 | model |
| `bw_mhz`, N = 10 | 20.02 | 8 to 12 | model, missed |
| `bw_max_mhz` | 31.93 (N = 15) | ≤ 31 | model, missed |
| `peaking_db` | 1.11 (N = 14) | ≤ 2 | model |
| `jitter_rms_ps` | 0.729 | ≤ 5 (stretch 4) | estimate |
| `bw_linear_mhz`, `peaking_linear_db` | 9.68, 1.31 | | linear model |
| `jitter_linear_ps` | 0.914 | | estimate, linear loop |
| `sigma_ps`, N = 10 | 1.26 | | model |

With the measured noise, today's gains miss `bandwidth_typical` by 8.0 MHz and `bandwidth_max` by 0.9 MHz at tt, as the second review (DR11) predicted (see the failure note on today's gains). The locked error's σ is 1.2 to 1.4 ps, under the first tap edges (+7.0 and −5.0 ps), so the TDC acts nearly as a sign detector: the staircase's equivalent step at σ is 3.1 to 3.5 ps against the mean step of 5.56 ps, and the loop runs at about twice its linear design. The staircase's gain at σ in the linear model follows the model within 17%, and the linear model with the mean step is off by a factor of two.

| Source at N = 15 (estimate) | Through | ps rms | Share |
|---|---|---|---|
| DCO, white FM and flicker | 1 − H | 0.517 | 50.2% |
| TDC quantization, the model's residual (0.972 ps a reading; linear budget 1.606 ps) | H | 0.503 | 47.6% |
| TDC device noise | H | 0.095 | 1.7% |
| reference | H | 0.052 | 0.5% |
| total, `jitter_rms_ps` | | 0.729 | |

The model's equivalent step from its readings at N = 15 is 3.24 ps. The jitter with the model's transfer is 0.19 ps below the linear loop's figure, in which the quantization is the mean step's t_tdc/√12 of 1.606 ps rather than the near-sign detector's residual of 0.972 ps.

| Lock run (model) | Searched band | Kp, Ki | `cal_fail` | Search lock (µs) | Reload lock (µs) |
|---|---|---|---|---|---|
| N = 8 | 64 | 11/2^6, 15/2^12 | 0 | 0.560 | 0.387 |
| N = 10 | 49 | 9/2^6, 3/2^10 | 0 | 0.566 | 0.378 |
| N = 15 | 27 | 7/2^6, 5/2^11 | 0 | 0.512 | 0.320 |

Every search and reload ended locked with `cal_fail` low. In the lock-time deck's earlier standalone runs both figures were set by the closing restart rather than by the searches, which took 0.2 µs: the first compared fb edge came 270 to 400 ps late (release, first edge, retime phase and delay), the loop pulled it in with the TDC saturated, and the integral path brought the error into ±10 ps.

The plot `doc/plots/model_transfer_tt.png` shows |H| at every N from the same run, for today's gains and the development pair below (titled proposed).

![model transfer](plots/model_transfer_tt.png)

## Gains after lock (development)

The bench also designs a pair for the loop as it is in lock: the linear z-domain design at N = 10 (`loop_model.design_gains`, 10 MHz and ζ near 1.2) with the staircase's equivalent step at the locked σ in place of the mean step, checked in the model at every N and re-aimed on the bandwidth it gives, up to three times. It prints the pair as development lines; the product's figures above are today's gains. At tt, with the measured noise, it gave Kp 11/2^7 and Ki 1/2^9 (same run, model figures, jitter an estimate):

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| bw (MHz) | 7.45 | 8.74 | 10.27 | 12.81 | 14.48 | 16.72 | 18.27 | 19.40 |
| peaking (dB) | 1.25 | 1.06 | 0.84 | 0.73 | 0.82 | 0.61 | 0.80 | 0.76 |
| σ (ps) | 1.52 | 1.36 | 1.31 | 1.24 | 1.20 | 1.15 | 1.18 | 1.14 |

It centres the N = 10 bandwidth (10.27 MHz), keeps 11.6 MHz to the 31 MHz row and 0.75 dB to the peaking row, and gives 0.679 ps of jitter. The RTL is unchanged: the pair is a register setting for after lock, and the search and the lock-time runs keep their own gains. The pair follows the noise, so it is to be checked again at ss and ff.

## Earlier runs

These come from standalone runs before the bench was joined and are not repeated by it. With the race's start offset moved (fb side late by the offset, `scripts/model_lock.py --race-offset-ps`, model, tt), the searches at N = 10 still end locked with `cal_fail` low. The residual frequency error that an offset leaves after the fine search is pulled in by the integral path, so a 32 ps offset doubles the search lock time while the reload, which runs no race, hardly changes.

| Race offset (ps) | Searched band, fine mean at the end | Search lock (µs) | Reload lock (µs) |
|---|---|---|---|
| −32 | 49, 62.2 | 1.123 | 0.342 |
| −8 | 49, 62.2 | 0.490 | 0.371 |
| 0 | 48, 83.4 | 0.576 | 0.387 |
| +8 | 48, 83.5 | 0.602 | 0.387 |
| +32 | 48, 83.5 | 1.290 | 0.362 |


The PFD model's held error agreed with interpolated crossings of the model's fb within 0.6 ps over the first 62 compared cycles at N = 10 (a check run of the lock-time deck).

## Run time

CPU of each ngspice process in the tt run above, with the project's sign-off running on the same machine (load average near 58 on 8 cores).

| Run at tt | CPU (s) |
|---|---|
| `dco_bands` | 308 |
| `dco_n15_0` | 47 |
| `dco_fine0` | 477 |
| `tdc_staircase` | 1020 |
| `fit_release` | 19 |
| `tdc_noise`, `period`, `isf`, `noise` | 9, 45, 458, 133 |
| `lock_n8`, `lock_n10`, `lock_n15` | 132, 149, 139 |
| model, today's gains (seven runs of 33792 cycles over 16 N and phase pairs and 14 frequencies) | 105 |
| model, development pair | 133 |
| total (`cpu_total_s`) | 3174 |
| longest chain (`cpu_chain_s`): staircase, then the model and the development pair | 1259 |

The run took 29 minutes of wall time on two slots. The three parts run alone took about 4000 s of CPU: the joined bench leaves out the noise budget's code search (190 s) and TDC fit (119 s), and the lock runs' DCO fits (273 s), table run (248 s) and TDC fit (153 s), and adds the `period` run (45 s) and three segments of `dco_fine0`. The lock chain (staircase and the longest lock run) is 1169 s and the noise budget's chain 1000 s. The harness builds, about 20 s each, are not counted.
