# Model bench

The model bench (`benches/model.py`, bench `model`, `make model`) measures every block at its corner on transistors, runs the noise budget's measurements, the lock-time runs of the behavioural loop and the reference-cycle model of the loop in lock over N = 8 to 15, and prints the six figures of the architecture's `model` row. Each fit that two parts need is made once and passed to both.

| Figure | Made by | Kind |
|---|---|---|
| `lock_search_us`, `lock_reload_us` | behavioural loop in ngspice with `snipe_ctrl` through d_cosim, N = 8, 10 and 15, worst N | model |
| `bw_mhz`, `bw_max_mhz`, `peaking_db` | reference-cycle model with the staircase and the measured noise, sinusoidal reference modulation of σ/4 | model |
| `bw_dco_halved_mhz`, `bw_dco_doubled_mhz` | the same at N = 10 with the DCO's white FM power halved and doubled | model |
| `bw_probe8_mhz`, `probe_agreement_pct` | the same at N = 10 with a probe of σ/8, and its gap to the σ/4 figure (at most 10%, else the bench fails) | model |
| `jitter_rms_ps` | noise budget's sources through the model's transfer at N = 15, 10 kHz to 100 MHz | estimate |
| `bw_linear_mhz`, `peaking_linear_db`, `jitter_linear_ps` | linear z-domain loop with the TDC's mean step, printed beside | model, estimate |
| `sigma_ps` | locked error's rms at N = 10 in the reference-cycle model, without the probe | model |

## Runs and fits

Every run is a transistor run at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (or, run alone with `--corner`, the loop bench's own header and netlist of the corner, written under `build/`), except the lock runs, which run the behavioural models. The bench writes no cache and takes no result from another bench. Its runs go side by side up to `--jobs` at once (4 by default, 2 in `make model`); each ngspice run, each harness build and each model run holds one slot. The bench and every run it starts are at a lowered priority (`--niceness`, 10 by default), which the runs take from the bench; the run pool holds its ngspice runs to the machine's cores with the other benches' runs.

| Run | Deck | Gives | Used by |
|---|---|---|---|
| `dco_bands` | the loop bench's fit deck (dco with phbuf chains, lane loads, divider, retime and dummies), bands 0, 42, 85 and 127 at fine 0 and 127 | the DCO table; each N's band, nearest mid-scale, and a first fine code | model, lock runs |
| `dco_n15_0` | the same deck, N = 15's band at codes 16 below and 16 above its estimate | t_fine and the fine code c0 for 4.6875 GHz | model, noise budget |
| `dco_fine0` | the same deck, the N = 10 band at fine 0, 64 and 127, then each other N's band at codes 16 either side | t_fine and c0 at N = 8 to 14; the end-to-end step of the gain rule; the table's N = 10 band; the first edge after the release, the divider and retime delays | model, gains, lock runs |
| `tdc_staircase` | pfd_tdc with kit buffers, 32 fb offsets, 1 ps apart within ±9.5 ps, then ±14, 18, 38, 62, 70 and 86 ps, on the tdc bench's solver settings | sign threshold and every tap's edge on both sides; the mean step | model, gains, lock runs |
| `fit_release` | the loop bench's freqdet deck | release delay | lock runs |
| `tdc_noise`, `tdc_edge`, `period`, `isf`, `noise` | the noise budget's decks (Noise budget, DCO and TDC) at the N = 15 code | DCO white FM c and flicker corner, TDC device noise | model, jitter |
| `lock_n8`, `lock_n10`, `lock_n15` | the lock-time deck (below) | lock times | figures |

Each DCO segment lasts 4.5 slow periods, 1.6 × (100 ps + 5 ps × band), which is longer than the ring's period at ss. Its period is read from the ph0 rising edges after 1.5 slow periods of settling, on trap with a 4 ps step limit and KLU. After a switch between two bands the period is still off by about 0.1 ps in the first periods and by 10 to 30 fs after 1.5 slow periods. A window of 3 slow periods holds at least three edges at ss, where a slow period is about 1.1 periods at N = 8's band (DCO, the dco bench's ss codes). The staircase's 20 offsets within ±9.5 ps read the sign threshold and the first code edge on each side to 1 ps at every corner. At 14 and 18 ps the staircase reads the next edges on the 4 ps grid of the earlier 64-offset sweep. The four offsets beyond give the mean step, and the last one lies inside the tt range. Edges beyond 18 ps are read on that coarser grid, which the model's readings in lock (σ about 1.3 ps at tt) do not reach. The run ends 50 ps after its last reading.

A band whose fine code falls outside 0 to 127 is stepped once and its fine run repeated (`dco_fine1`, `dco_n15_1`). The noise budget's deck has the dco bench's load rather than the fit deck's, so it runs its ring at the shared code once (`period`) and places its charge kicks by that period (see the failure note on the kick period). The gains are the logic's two pairs as it runs them (SNIPE registers, Gains), each scaled by s(N)/16, 10/N in sixteenths. Bandwidth, peaking, σ and the jitter take the pair in lock, LOCKGAIN at its reset value 0x141A (Kp 1/2^4, Ki 1/2^10), which no bench writes. The lock runs write no gain: they run GAIN at its reset value 0x347A (Kp 3/2^4, Ki 7/2^10) until the first lock and LOCKGAIN from it, as the RTL inside them switches. The words are the same at every corner, and the bench prints them. The model takes only pairs whose scaled terms are whole integrator units, where the RTL's cut toward zero is exact. The latency is the RTL's: the word leaves on the falling reference edge and loads on the third clk_sd edge after it.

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

In lock the error stays inside the first taps, so the TDC is nearly a sign detector, whose gain √(2/π)/σ follows the error's rms σ. A probe large enough to be seen easily adds its own tracking error to σ and so lowers the gain that it measures (DR14). The transfer is therefore measured with a probe that is small against σ, in two runs of the same noise.

The first run has no modulation. Each N and clk_sd phase runs 4 noise streams, drawn from one generator seeded with 1, for 1024 cycles from equilibrium and then a window of 32768 reference cycles, and σ is the rms of the PFD error over the window and the streams. This σ, without the probe, is the one the bench prints, and the TDC's equivalent step and residual for the jitter come from the same run.

The second run modulates the reference phase by a sinusoid of fixed amplitude A = σ/4 at 14 frequencies from 1 to 60 MHz, each moved to a whole number of periods in the window, with the same streams and seeds. The transfer from reference phase to output phase (fb edge, which is the DCO's phase) is the correlation of the output with the modulation, summed over the streams and divided by the modulation's own. The output of the first run is subtracted before the correlation. It has the same noise and no part of the probe, so its expected correlation is zero, and taking it away removes most of the noise that the correlation would otherwise have to average out. Nothing is iterated, so every N and phase takes exactly two runs.

The bandwidth is the first −3 dB crossing of |H|, interpolated in dB over log frequency, and the peaking the largest |H| in dB, refined by a parabola through the largest point and its neighbours. A transfer that stays above −3 dB up to 60 MHz fails the bench. The worst over the clk_sd phases is taken at each N. The bench prints the bandwidth's spread over the streams as a leave-one-out (jackknife) standard error, beside the figure.

Three more pairs of runs come after the main one:

| Run | Ratios | Probe | Streams | Prints |
|---|---|---|---|---|
| DCO white FM power halved | N = 8 to 15 | σ/4 of its own unprobed σ | 4 | `bw_dco_halved_mhz` at N = 10, and beside each N |
| DCO white FM power doubled | N = 8 to 15 | σ/4 of its own unprobed σ | 4 | `bw_dco_doubled_mhz` at N = 10, and beside each N |
| smaller probe | N = 10 | σ/8 | 16 | `bw_probe8_mhz` and `probe_agreement_pct`, the gap to the σ/4 figure against the smaller of the two |

A gap above 10% between the σ/4 and σ/8 bandwidths means that the probe still moves the loop, and fails the bench. The runs with the DCO noise halved and doubled show how far the bandwidth follows the noise estimate's own error.

Beside each N's figures the bench prints the linear z-domain figures of the same gains with the TDC's mean step (the loop bench's model), and with the staircase's gain at the unprobed σ, as development lines. The bench keeps the complex transfer at each point for the jitter.

## Noise sources

The model injects the noise budget's measured sources from fixed seeds: the DCO's white FM c (`dco_c_s`, the ring cells and the bank switches), the TDC's device noise at its input (`tdc_rms_s`) and the reference's floor as a white draw once a cycle (`ref_rms_s`, whose spectrum is the floor up to half the reference rate). The sigma-delta and the TDC's quantization are the model's own, since it runs the RTL's sigma-delta at every clk_sd edge and reads the measured staircase. The DCO's flicker is left out of the model, whose runs are at most 210 µs long, and enters in the jitter's integration.

## Jitter

The jitter is the noise budget's integration (Noise budget, Loop) from 10 kHz to 100 MHz at N = 15 (4.6875 GHz) with the model's transfer, the pair in lock at s(15) = 11/16, in place of the linear loop. Every source goes in with its own shape. The DCO (white and flicker) and the sigma-delta go through |1 − H|², the TDC's device noise, its quantization and the reference through |H|².

The model measures H at 14 points from 1 to 60 MHz. Between them, |H| in dB and the unwrapped phase of H are each interpolated linearly in log frequency. Below 1 MHz, 1 − H follows the linear z-domain loop's 1 − H, scaled to meet the model at its lowest point; above 60 MHz, H follows the linear loop's H, scaled to meet the model at its highest. The linear loop there has the equivalent step that the model's readings give.

The TDC's quantization is counted once. A run of the model at N = 15 without the probe (8 lanes of 65536 cycles, every source injected, seed 7) records the detector's input x and its readings d. They are split by least squares into a part proportional to x, the staircase's gain, which is already in the measured H, and a residual uncorrelated with it. The residual, referred to the input, is the quantization source, with its own spectrum from that run, averaged in 48 log-spaced bins. In a loop that acts nearly as a sign detector the residual also holds the limit cycle, so its tones are in that spectrum and the limit cycle is not a source of its own. The same run with no noise gives the limit cycle alone, which the bench prints. The sigma-delta's timing error is white at the clk_sd rate, with 4·t_fine/√12 rms, t_fine at N = 15 from this bench's fit.

We take the budget rather than the model's own output for the figure, for two reasons. The model sees the output only at its fb edges, once a reference cycle, so the sigma-delta's error, white up to half the clk_sd rate (586 MHz), is folded into the band below 156 MHz there. And the model has no flicker. The bench prints the model's own figure beside the budget's, the band's rms of its output at the fb edges with the flicker added through 1 − H, and the budget with the sigma-delta folded as the model sees it, which is the like-for-like figure.

## Lock time

Lock time is the time from the start or reload request until the PFD error stays within ±10 ps for good. We measure it on a behavioural loop in ngspice, one deck per ratio, with the whole `snipe_ctrl` inside. A cold start runs the band and fine searches, and the reloads start from the code set that the same run stored after its lock. The harness writes only RATIO and the start, store and reload requests, so the logic runs its reset GAIN and LOCKGAIN words (GAIN until the first lock, LOCKGAIN from it), the same at every corner (DR15). Each run prints the words it ran.

### Lock-time deck

| Part | Model | Taken from the corner |
|---|---|---|
| DCO and divider | Verilog-A `snipe_lock_osc`, a continuous phase model whose period follows a band and fine table, with hold, restart and the uncounted first edge after a release; the harness can move the whole table by ±0.3% | table below; first-edge, divider and retime delays at the N = 10 band |
| PFD and TDC | Verilog-A `snipe_lock_pfd_tdc`, the error held from each reference edge to the next, read as a 16-tap mid-rise staircase with a sign bit | the staircase's mean step |
| freqdet | event model in the d_cosim harness: restart at the edge k that sees `fd_arm`, park at k + 1, release at k + 2, race decided after k + 3 | release delay; the race's start offset (`race_offset`) |
| window pair | the same held error, in window when within ±40 ps | |
| `clk_sd` | the ring phase divided by 4, so it stops while the ring is held | |
| `snipe_ctrl` | the RTL through d_cosim (Verilator), driven by register writes | |

The oscillator's period table comes from the bench's DCO fits: both fine ends at bands 0, 42, 85 and 127 (`dco_bands`) and at the band of the N = 10 target (`dco_fine0`). The period at fine 0 and the fine span are each a cubic in band, fitted by least squares through these five bands, and fine is linear between its ends. The fit is within 0.27% of the five bands' periods at tt and is checked to be monotonic in band and fine over all 128 bands. Between them it is a smooth curve that does not follow the steps of the binary bank, which is enough for the search, since the search needs only the sign of the frequency error and a monotonic code map.

The PFD error is not taken from edge crossings. The oscillator gives its feedback phase (the retimed fb edge comes at each whole cycle of it) and the feedback period, and the PFD model holds (reference phase − feedback phase) × feedback period at each reference edge. The instant of the hold then enters only through the frequency gap, so the error does not depend on where the time steps fall. Over the first 62 compared cycles at N = 10 it agreed with interpolated crossings of the model's fb within 0.6 ps, and within 0.012 ps in 57 of them. The five larger gaps (0.04 to 0.59 ps) came where the error crossed zero and at the last cycle of that check run, and were not traced further.

The race has no time inside the harness. Its reference side is the reference delayed by the model's release, first-edge and divider delays, less the start offset, so `fd_fast` is high exactly when N DCO periods plus the offset are shorter than one reference period. The race is resolved to the order of two bridge events, that is within one 2.5 ps time step.

### Start offset of the race

The bench measures the start offset on transistors in one race (`race_offset`) of the detector bench's rig: the dco with its phase buffers and lane loads, the divider, the retime flop, the tap dummies and freqdet, with the ring released by freqdet's own hold. It races at the N = 10 band and the fine code that the band run expects for 3.125 GHz. The offset is measured as the detector bench measures it: the feedback side's race edge after the release less N steady DCO periods, less the reference side's race edge after edge k + 3, so a positive offset means the feedback side is late. It is printed with its sign.

The searches at N = 10 race with the measured offset. The bench races no other band, and the detector bench finds the offset moving with the band by about 11 ps between N = 8 and 15 at tt and at ss (+4.9 to +5.5 ps at N = 8 and −5.8 to −6.3 ps at N = 15 at tt, Frequency detector, Results), so one race at the N = 10 band gives the offset's sign there only. The searches at N = 8 and 15 therefore race twice, with the feedback side late and early by the measured size. The size itself is also not measured at those bands, and where the N = 10 offset is much smaller than the detector bench's at N = 8 and 15 these two cases do not reach the offsets of those bands. Racing the N = 8 and 15 bands as well would take two more races, about 240 s of CPU at tt.

### Moved table

A set is stored on one DCO and may be reloaded after the ring has drifted with temperature or supply. The harness therefore reloads the stored set three times: into the table as stored, with every period times 1.003, and with every period times 0.997. Both directions are run, because a die that has warmed since the store meets a slower ring and one that has cooled a faster one, and the fine code's distance to the end of its range differs between them. At N = 10 at tt, 0.3% is about 4 fine codes. The move is an input of the oscillator model, set by the harness with its reload request, one cycle before the logic restarts the ring. A known-answer run of the model alone (`tests/cases/lock/osc_move.sp`) checks that the period moves by exactly the stated factor.

### Lock-time sequence and measurement

The harness writes RATIO after reset and starts a search (CTRL = 0x0003). It then acts as a user who polls `locked`: a phase ends 158 reference cycles (505 ns) after `locked` rises, which is the 300 ns hold margin and the 64 cycles of the lock count, or at its limit plus 300 ns without a lock (719 cycles for a search, 407 for a reload). After the search it stores the code set into set 0 (CTRL = 0x0081) and starts a reload of that set four cycles later (CTRL = 0x0007). The two reloads into the moved table follow, and at N = 8 and 15 a second search, raced with the other sign, on the table as stored. The deck stops a few cycles after the sequence has ended (ngspice's `stop when` on the harness's `done` output). A run that stops anywhere else, or one whose sequence did not end, fails.

The error of each compared reference edge is read on the falling edge that follows it. Edges before the PFD is enabled count as outside the window. The lock time is the time from the request edge to the first edge of the last stretch within ±10 ps. That stretch must reach the last edge of its phase and last at least 300 ns, otherwise the case has no lock time, and a lock later than the limit has none either. A search that ends with `cal_fail` has no lock time. `lock_search_us` is the worst over N = 8, 10 and 15 and their searches, and `lock_reload_us` the worst over the three reloads at each N, and each is printed with its case.

### Lock-time results at tt

These are model figures from the bench's standalone run at tt (0.70 V, 25 °C), `benches/model.py --corner tt --jobs 2` on commit 7caacab, on the bench's own transistor fits at tt. The logic ran its reset words of that commit, GAIN 0x347A (Kp 3/2^4, Ki 7/2^10) until the first lock and LOCKGAIN 0xB719 (Kp 11/2^7, Ki 1/2^9) from it, each × s(N)/16. The start offset of the race measured +0.36 ps at band 49, fine 62 (transistors, the raced DCO 0.015% fast of 3.125 GHz), so the searches at N = 8 and 15 raced at +0.36 and −0.36 ps.

| N | Case | Band, fine mean at the end | Lock (µs) |
|---|---|---|---|
| 8 | search, race offset +0.36 ps | 64, 78.67 | 0.426 |
| 8 | search, race offset −0.36 ps | 64, 78.28 | 0.432 |
| 8 | reload, table as stored | 64, 78.48 | 0.246 |
| 8 | reload, table × 1.003 | 64, 73.47 | 0.253 |
| 8 | reload, table × 0.997 | 64, 83.22 | 0.259 |
| 10 | search, race offset +0.36 ps | 48, 85.73 | 0.416 |
| 10 | reload, table as stored | 48, 85.77 | 0.240 |
| 10 | reload, table × 1.003 | 48, 81.73 | 0.230 |
| 10 | reload, table × 0.997 | 48, 89.77 | 0.250 |
| 15 | search, race offset +0.36 ps | 27, 67.58 | 0.406 |
| 15 | search, race offset −0.36 ps | 27, 67.64 | 0.400 |
| 15 | reload, table as stored | 27, 67.69 | 0.224 |
| 15 | reload, table × 1.003 | 27, 64.64 | 0.205 |
| 15 | reload, table × 0.997 | 27, 70.44 | 0.243 |

Every case ended locked, with `cal_fail` and `lol` low. `lock_search_us` is 0.432 µs (N = 8, search at −0.36 ps) against the 2 µs limit, and `lock_reload_us` 0.259 µs (N = 8, reload into the table × 0.997) against 1 µs. The moved table shifts the fine code by 2.8 to 5.0 codes, close to 0.3% of the period over the fine step (5.0, 4.0 and 2.6 codes at N = 8, 10 and 15), and every moved reload locks within 20 ns of the plain one. At tt the offset at the N = 10 band is small, so the two signs at N = 8 and 15 move the search by at most 6 ns. These cases do not cover the offsets that the detector bench measures at the bands of N = 8 and 15 (Start offset of the race).

The lock decks took 215, 164 and 212 s of CPU at N = 8, 10 and 15 and the race 123 s, with the other helpers' runs on the same machine (the bench's `cpu_total_s` 3548 s, `cpu_chain_s` 1341 s). Each phase ends about 505 ns after its lock, so the N = 8 and 15 decks, with five phases each, ran 5.07 and 4.90 µs and the N = 10 deck 3.90 µs, where the run of 79d5bec ran 3.65 µs for one search and one reload at 108 to 112 s a deck. The same five phases watched to their limits would run 8.5 µs.

A trial of the same decks (the same fits, offsets and sequence) with the reset words that the gain choice has since made, GAIN 0x963A (Kp 9/2^6, Ki 3/2^10) and LOCKGAIN 0x141A (Kp 1/2^4, Ki 1/2^10), copied into the logic for that run only and not committed here, gave 0.579 µs for `lock_search_us` (N = 8, search at +0.36 ps) and 0.442 µs for `lock_reload_us` (N = 8, reload into the table × 0.997), with every case locked. Its cases ran 0.518 to 0.579 µs for the searches and 0.186 to 0.442 µs for the reloads, with the reloads into the table × 0.997 the slowest at every N (0.432 to 0.442 µs). The decks took 242, 179 and 237 s of CPU at N = 8, 10 and 15.

### Lock-time results at ss (development run)

The model bench was not run at ss. A development run of its lock part at ss (0.665 V, 125 °C) on the code of commit 7caacab took the lock-time tool's own fits (`model/lock_time.py`'s DCO, table, TDC and release runs on transistors at ss: N = 10 at band 24, fine 106.68, TDC step 7.78 ps), raced the bench's `race_offset` deck at band 24, fine 107 and ran the three lock decks as the bench runs them, with the same reset words. The start offset measured −15.25 ps (transistors, the raced DCO 0.074% slow), so N = 10 raced at −15.25 ps and N = 8 and 15 at ±15.25 ps. All figures are model figures.

| N | Searches, race offset +15.25 / −15.25 ps (µs) | Reloads, table as stored / × 1.003 / × 0.997 (µs) | Band |
|---|---|---|---|
| 8 | 0.454 / 0.397 | 0.240 / 0.214 / 0.243 | 36 |
| 10 | − / 0.362 | 0.224 / 0.186 / 0.240 | 26 |
| 15 | 0.445 / 0.378 | 0.224 / 0.189 / 0.253 | 11 |

Every case ended locked, with `cal_fail` and `lol` low. The worst search is 0.454 µs (N = 8, +15.25 ps) and the worst reload 0.253 µs (N = 15, reload into the table × 0.997). A feedback side late by 15 ps costs the search 57 ns at N = 8 and 67 ns at N = 15 against the early side. The decks took 227, 152 and 226 s of CPU and the race 98 s.

## Results at tt

The fits, lock times and jitter in this section come from one standalone run of the bench at tt (0.70 V, 25 °C), `benches/model.py --corner tt --jobs 2 --plot doc/plots/model_transfer_tt.png` (the `make model` target), on commit 79d5bec, the first with the pair in lock and the 10/N scaling in the logic; the loop in lock comes from the run named under its heading. Bandwidth, peaking, σ and lock times are model figures, on block fits from transistor runs at tt; the jitter is an estimate, with the noise budget's sources, which are estimates themselves (Noise budget). ss and ff were not run in it; the ff run is under Results at ff.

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
| GAIN, until the first lock | Kp 9/2^6, Ki 3/2^10 (the loop bench's design), × s(N)/16 |
| LOCKGAIN, in lock | Kp 11/2^7, Ki 1/2^9 (reset), × s(N)/16 |

The fits are those of the run on commit 9152272 to the digits shown; only the gains changed. The figures of the loop in lock (bandwidth, peaking, σ) come from a later run, below, and the lock and jitter rows of this run were made with the pair in lock of then, LOCKGAIN 0xB719.

### Loop in lock at tt

Every figure here comes from one standalone run of the bench at tt, `benches/model.py --corner tt --jobs 2 --plot`, on commit 7cf67e1, with fits from transistor runs at tt (the same DCO, TDC and noise fits as above to the digits shown, but the retime delay, 69.2 ps). The words are the reset pair, GAIN 0x963A and LOCKGAIN 0x141A, and the bandwidth, peaking and σ take LOCKGAIN (Kp 1/2^4, Ki 1/2^10) scaled by s(N)/16. These are model figures. The probe is σ/4 of each N and phase's own unprobed σ, with 4 noise streams from seed 1; the bandwidth's ± is the streams' leave-one-out standard error.

| N | s(N)/16 | bw (MHz) | peaking (dB) | σ without the probe, with it (ps) | probe (ps) | bw, DCO noise halved, doubled (MHz) | linear bw (MHz), peaking (dB) | staircase gain at σ: step (ps), bw (MHz) |
|---|---|---|---|---|---|---|---|---|
| 8 | 20/16 | 11.08 ± 0.26 | 0.92 | 0.904, 0.923 | 0.212 | 19.45, 5.75 | 3.90, 1.55 | 2.31, 10.71 |
| 9 | 18/16 | 10.78 ± 0.18 | 0.87 | 0.839, 0.861 | 0.210 | 19.08, 5.61 | 3.94, 1.52 | 2.15, 11.79 |
| 10 | 16/16 | 10.44 ± 0.44 | 0.94 | 0.859, 0.882 | 0.212 | 19.13, 5.60 | 3.87, 1.52 | 2.20, 10.92 |
| 11 | 15/16 | 11.01 ± 0.16 | 0.77 | 0.841, 0.861 | 0.210 | 20.14, 5.72 | 3.99, 1.47 | 2.16, 11.60 |
| 12 | 13/16 | 10.32 ± 0.53 | 0.80 | 0.839, 0.855 | 0.200 | 18.75, 5.61 | 3.78, 1.52 | 2.15, 10.66 |
| 13 | 12/16 | 11.39 ± 0.24 | 0.86 | 0.825, 0.844 | 0.206 | 19.20, 5.94 | 3.80, 1.51 | 2.12, 10.87 |
| 14 | 11/16 | 8.34 ± 0.16 | 0.81 | 0.889, 0.908 | 0.221 | 12.30, 5.53 | 3.78, 1.51 | 2.28, 9.75 |
| 15 | 11/16 | 9.99 ± 0.39 | 0.75 | 0.834, 0.855 | 0.208 | 16.86, 5.89 | 4.02, 1.43 | 2.14, 11.46 |

| Figure | tt | Limit | Kind |
|---|---|---|---|
| `bw_mhz`, N = 10, probe σ/4 | 10.44 ± 0.44 | 8 to 12 | model |
| `bw_probe8_mhz`, N = 10, probe σ/8 (16 streams); `probe_agreement_pct` | 11.18; 7.1% | agreement ≤ 10% | model |
| `bw_dco_halved_mhz`, `bw_dco_doubled_mhz`, N = 10 | 19.13 and 5.60 MHz | | model |
| `bw_max_mhz` | 11.39 (N = 13) | ≤ 31 | model |
| `peaking_db` | 0.94 (N = 10) | ≤ 2 | model |
| `sigma_ps`, N = 10, without the probe | 0.859 ps | | model |
| `bw_linear_mhz`, `peaking_linear_db` | 3.87, 1.55 | | linear model |
| model part's CPU (`cpu model`), with the development lines (`cpu proposal`) | 149 s, 3 s | about 250 s | |

The bandwidth at N = 10 is inside 8 to 12 MHz and every ratio runs within 8.34 to 11.39 MHz, with peaking of at most 0.94 dB (N = 10). The σ/4 and σ/8 probes agree within 7.1%, against the 10% allowed. Part of the gap is the streams' spread (±0.44 MHz at σ/4), and part is the probe itself, which adds about 2% to σ and so takes a few percent off the bandwidth; the margin is small, and more streams at N = 10 would narrow it. Without the probe σ is 0.83 to 0.90 ps, about two thirds of the 1.24 to 1.44 ps that the probe of σ gave on commit 79d5bec, so the sign detector's gain is about half again as high, and the pair before (0xB719) ran at 20.5 MHz. With the DCO's noise halved or doubled the N = 10 bandwidth moves to 19.13 and 5.60 MHz: it follows the noise about as 1/c, and no gain word keeps 8 to 12 MHz over that range (failure note on the DCO noise range). The linear model with the mean step gives about a third of the model's bandwidth, and the linear model with the staircase's gain at the unprobed σ follows the model within 17% (at N = 14).

The plot `doc/plots/model_transfer_tt.png` shows |H| at every N for the pair in lock, from the same run.

![model transfer](plots/model_transfer_tt.png)

| Figure | tt | Limit | Kind |
|---|---|---|---|
| `lock_search_us`, worst over N and cases | 0.432 (N = 8, search at −0.36 ps), run of 7caacab, reset words before this choice | ≤ 2.0 | model |
| `lock_reload_us`, worst over N and cases | 0.259 (N = 8, reload into the table × 0.997), run of 7caacab, reset words before this choice | ≤ 1.0 | model |
| `jitter_rms_ps` | 0.748 (run of a3e34ed, below) | ≤ 5 (stretch 4) | estimate |
| `jitter_linear_ps` | 1.131 (run of a3e34ed) | | estimate, linear loop |

The jitter rows come from a later standalone run of the bench at tt, on commit a3e34ed, with every source of the noise budget in its own shape (Jitter, above). Its fits, bandwidths and lock times differ from those above by at most 5% (bw_mhz 9.76, bw_max_mhz 10.85, peaking 0.99 dB, lock 0.589 and 0.387 µs).

| Source at N = 15 (estimate, a3e34ed) | Through | ps rms | Share |
|---|---|---|---|
| DCO, white FM (ring cells and bank switches) and flicker | 1 − H | 0.695 | 86.4% |
| sigma-delta (0.287 ps open loop) | 1 − H | 0.129 | 3.0% |
| TDC quantization and limit cycle, the residual's spectrum from the run without the probe (0.628 ps a reading) | H | 0.234 | 9.8% |
| TDC device noise | H | 0.058 | 0.6% |
| reference, −157.1 dBc/Hz floor | H | 0.040 | 0.3% |
| total, `jitter_rms_ps` | | 0.748 | |

The model's own noisy output gives 0.792 ps over the same band with the flicker added, and the budget with the sigma-delta folded as the model samples it 0.778 ps (Noise budget, With the model's transfer). The model with no noise has a limit cycle of 0.389 ps rms error.

The two lock rows come from the run of commit 7caacab, whose cases are under Lock time (Lock-time results at tt): the logic at its reset words, the race at the start offset measured in the same run, and reloads into the table as stored and moved by ±0.3%. In the run of commit 79d5bec the harness wrote GAIN Kp 9/2^6, Ki 3/2^10, raced at 0 ps and reloaded once, and the rows read 0.566 µs (N = 10) and 0.397 µs (N = 8). In the lock-time deck's earlier standalone runs both figures were set by the closing restart rather than by the searches, which took 0.2 µs: the first compared fb edge came 270 to 400 ps late (release, first edge, retime phase and delay), the loop pulled it in with the TDC saturated, and the integral path brought the error into ±10 ps.

## Results at ff

The bench's run at ff (0.735 V, −40 °C), `benches/model.py --corner ff --jobs 3 --niceness 0` on commit a3adaf9, completed every transistor run and printed the fits below, which come from the schematic (transistors). Its model part then stopped (failure note "Model at ff: sigma and the transfer did not settle"). So there is no ff figure for `lock_search_us`, `lock_reload_us`, `bw_mhz`, `bw_max_mhz`, `peaking_db`, `jitter_rms_ps`, the linear figures, `sigma_ps`, `cpu_total_s` or `cpu_chain_s`.

| Fit at ff | Value |
|---|---|
| band, fine code c0 at N = 8 ... 15 | 114, 66.24; 100, 58.96; 88, 72.96; 79, 64.53; 71, 68.84; 65, 56.76; 59, 62.50; 54, 63.48 |
| t_fine near the target | 139.8 fs at N = 8 rising to 144.1 fs at N = 15 (141.5 fs at N = 10) |
| TDC mean step, sign threshold | 4.50 ps, 0.00 ps (no wrong sign) |
| first tap edges, fb late and fb early | +5.0, +11.8, +11.8 ps; −4.0, −9.0, −11.8 ps |
| N = 10 band 88: fine ends, first edge, divider, retime, release | 309.76 and 327.62 ps, 0.029 T, 55.8 ps, 50.2 ps, 42.0 ps |
| noise budget at band 54, fine 63: period on its deck, f0 in the kick run | 212.976 ps, 4.6954 GHz |
| Γ_rms, linearity pair, ph4 against ph0 (estimate) | 0.3375, 1.962 for 2 at phase 0.069, 0.2% of the peak h |
| DCO c, flicker corner, L(1 MHz) (estimate) | 1.547e-17 s, 1.44 MHz, −90.8 dBc/Hz |
| TDC device noise, reference (estimate, input figure) | 135 fs, 100 fs rms |
| GAIN, until the first lock | Kp 13/2^6, Ki 9/2^11 (the loop bench's choice at N = 10, fine step 140.6 fs at band 88), × s(N)/16 |
| LOCKGAIN, in lock | Kp 11/2^7, Ki 1/2^9 (reset), × s(N)/16 |

## Gains in lock

The chip has one pair of words at every corner, the logic's reset GAIN and LOCKGAIN, and the bench runs them as they are and prints them; no bench writes a gain. Both were chosen once, at tt, from the fits of a standalone run of the bench on commit 8cb83f6, with the model above (commit eaf2eec). The register page gives the reasons (SNIPE registers, Gains).

| Word | Pair | Chosen by |
|---|---|---|
| GAIN 0x963A | Kp 9/2^6, Ki 3/2^10 | `loop_model.design_gains` at N = 10, 10 MHz and ζ 1.2, with the end-to-end fine step (238.2 fs at band 49) and the staircase's mean step (5.56 ps) |
| LOCKGAIN 0x141A | Kp 1/2^4, Ki 1/2^10 | the fixed-probe model: the N = 10 bandwidth nearest 10 MHz, peaking under 1.5 dB at every N, among pairs whose scaled terms are whole integrator units at every N |

The bandwidth of the loop in lock goes about as Kp² over the DCO's noise, since the TDC's gain follows σ and σ follows the noise that the loop leaves. One step of the Kp mantissa near 1/16 moves it by about 30%, and halving or doubling the DCO's noise by about a factor of two, so no word keeps 8 to 12 MHz over that range (failure note on the DCO noise range). The linear design that the bench prints beside as a development line (the staircase's equivalent step at the unprobed σ in place of the mean step) is not run.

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

CPU of each ngspice process in the tt run above (commit 79d5bec), with other benches running on the same machine.

| Run at tt | CPU (s) |
|---|---|
| `dco_bands` | 265 |
| `dco_n15_0` | 45 |
| `dco_fine0` | 449 |
| `tdc_staircase` | 907 |
| `fit_release` | 19 |
| `tdc_noise`, `period`, `isf`, `noise` | 8, 47, 453, 90 |
| `lock_n8`, `lock_n10`, `lock_n15` | 108, 112, 108 |
| model, pair in lock (seven runs of 33792 cycles over 16 N and phase pairs and 14 frequencies) | 63 |
| model, development search (stopped at its first pair) | 1 |
| total (`cpu_total_s`) | 2674 |
| longest chain (`cpu_chain_s`): staircase, then the model | 1019 |

The run took about 30 minutes of wall time on two slots. The run of commit 9152272 took 3174 s of CPU (chain 1259 s) under a heavier load, with 133 s for the development pair. The three parts run alone took about 4000 s of CPU: the joined bench leaves out the noise budget's code search (190 s) and TDC fit (119 s), and the lock runs' DCO fits (273 s), table run (248 s) and TDC fit (153 s), and adds the `period` run and three segments of `dco_fine0`. The harness builds, about 20 s each, are not counted.

### The fits, 8cb83f6 and e995d2c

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
