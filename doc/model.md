# Model bench

The model bench (`benches/model.py`, bench `model`, `make model`) measures every block at its corner on transistors, runs the noise budget's measurements, the lock-time runs of the behavioural loop and the reference-cycle model of the loop in lock over N = 8 to 15, and prints the six figures of the architecture's `model` row and the TDC rows (pfd_tdc, Results). Each fit that two parts need is made once and passed to both.

| Figure | Made by | Kind |
|---|---|---|
| `lock_search_us`, `lock_reload_us` | behavioural loop in ngspice with `snipe_ctrl` through d_cosim, N = 8, 10 and 15, worst N | model |
| `false_locks`, `pre_lock_run` | the same runs: `locked` rises before the lock time over every phase, and the longest run of updates with taps ≤ 2 that ends before a lock time, with its case | model |
| `bw_mhz`, `bw_max_mhz`, `peaking_db` | reference-cycle model with the staircase and the measured noise, sinusoidal reference modulation of σ/4 | model |
| `bw_dco_halved_mhz`, `bw_dco_doubled_mhz` | the same at N = 10 with the DCO's white FM power halved and doubled | model |
| `bw_probe8_mhz`, `probe_agreement_pct` | the same at N = 10 with a probe of σ/8, and its gap to the σ/4 figure (at most 10%, else the bench fails) | model |
| `jitter_rms_ps` | noise budget's sources through the model's transfer at N = 15, 10 kHz to 100 MHz | estimate |
| `bw_linear_mhz`, `peaking_linear_db`, `jitter_linear_ps` | linear z-domain loop with the TDC's mean step, printed beside | model, estimate |
| `sigma_ps` | locked error's rms at N = 10 in the reference-cycle model, without the probe | model |
| `gain_phase_margin_deg`, `gain_phase_margin_floor_deg` | linear z-domain loop of GAIN's reset word (TDC gain 2/t_tdc, the latency at each N), worst over N = 8 to 15 on the bench's fits, and its floor of 40°, which after `lol` holds near lock (SNIPE design review, DR42); printed, in no row | model |
| `step_ps`, `step_min_ps`, `range_ps`, `dnl_max_lsb`, `missing_codes`, `bubbles`, `sign_errors`, `settle_errors`, `zero_taps`, `offset_ps` | the TDC sweep's 85 offsets 3 ps apart (pfd_tdc, Bench) | schematic |

## Runs and fits

Every run is a transistor run at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (or, run alone with `--corner`, the loop bench's own header and netlist of the corner, written under `build/`), except the lock runs, which run the behavioural models. The bench writes no cache and takes no result from another bench. Its runs go side by side up to `--jobs` at once (4 by default, or `SNIPE_MODEL_JOBS` in the environment, 2 in `make model`); each ngspice run, each harness build and each model run holds one slot. The model's five runs in lock (below) each run in a process of their own, side by side, and each prints its CPU. The bench and every run it starts are at a lowered priority (`--niceness`, 10 by default), which the runs take from the bench; the run pool holds its ngspice runs to the machine's cores with the other benches' runs.

| Run | Deck | Gives | Used by |
|---|---|---|---|
| `dco_bands` | the loop bench's fit deck (dco with phbuf chains, lane loads, divider, retime and dummies), bands 0, 42, 85 and 127 at fine 0 and 127 | the DCO table; each N's band, nearest mid-scale, and a first fine code | model, lock runs |
| `dco_n15_0` | the same deck, N = 15's band at codes 16 below and 16 above its estimate | t_fine and the fine code c0 for 4.6875 GHz | model, noise budget |
| `dco_fine0` | the same deck, the N = 10 band at fine 0, 64 and 127, then each other N's band at codes 16 either side | t_fine and c0 at N = 8 to 14; the end-to-end step of the gain rule; the table's N = 10 band; the first edge after the release, the divider and retime delays | model, gains, lock runs |
| `sweep0`, `sweep1`, `sweep2`, `sweep_zero` | the TDC sweep (pfd_tdc, TDC rows): fb from −126 to +126 ps in 3 ps steps in three parts, and from −8 to +8 ps in 1 ps steps, side by side | the TDC rows; from every reading, the sign threshold, every tap's edge on both sides and the mean step | TDC rows, model, gains, lock runs |
| `fit_release` | the loop bench's freqdet deck | release delay | lock runs |
| `tdc_noise`, `tdc_edge`, `period`, `isf`, `noise` | the noise budget's decks (Noise budget, DCO and TDC) at the N = 15 code | DCO white FM c and flicker corner, TDC device noise | model, jitter |
| `lock_n8`, `lock_n10`, `lock_n15` | the lock-time deck (below) | lock times | figures |
| `model_lock`, `model_halved`, `model_doubled`, `model_probe8` | the reference-cycle model in lock at every N with the probe of σ/4, the same with the DCO's white FM halved and doubled, and at N = 10 with the probe of σ/8 | bandwidth, peaking, σ | figures |
| `model_noise` | the same model at N = 15 without a probe, with every source and with none | the TDC residual's spectrum, the model's own jitter, the limit cycle | jitter |

The noise budget's `noise` and `noise_cap` decks run side by side. `--tdc-only` runs the TDC sweep alone and prints its staircase, the TDC rows and its CPU (every part, and as the chain the longest).

### Plots

The bench writes three plots into its run folder at its corner, each with a footer line that names its run: the commit (`uncommitted` with changed files, `no git` without a repository), the corner and the source.

| File | Shows | Source |
|---|---|---|
| `model_transfer_C.png` | \|H\| at every N, LOCKGAIN in lock, probe σ/4 | model on transistor fits |
| `phase_noise_C.png` | L(f) of each noise source at 4.6875 GHz through the model's transfer at N = 15, the TDC residual from `model_noise`, and the free-running DCO | noise sources from transistors, model transfer |
| `lock_time_C.png` | the PFD error from each request of the three lock runs, at the race offset measured on transistors | model |

`make model` also writes the transfer plot to `doc/plots/model_transfer_tt.png`, and `make lock` and `make noise` write theirs (the lock-time model alone at a race offset of 0 ps, and the noise budget with the linear loop), each naming its run the same way.

Each DCO segment lasts 4.5 slow periods, 1.6 × (100 ps + 5 ps × band), which is longer than the ring's period at ss. Its period is read from the ph0 rising edges after 1.5 slow periods of settling, on trap with a 4 ps step limit and KLU. After a switch between two bands the period is still off by about 0.1 ps in the first periods and by 10 to 30 fs after 1.5 slow periods. A window of 3 slow periods holds at least three edges at ss, where a slow period is about 1.1 periods at N = 8's band (DCO, the dco bench's ss codes). The staircase takes every reading of the TDC sweep, 102 offsets measured at the block pins and read at the falling ref edge as the logic reads them: every whole picosecond within ±9 ps, where the 1 ps part and the 3 ps sweep meet, reads the sign threshold and the first code edge on each side to 1 ps at every corner, and the 3 ps sweep beyond it the other edges, out to saturation. The mean step is the least-squares fit of every reading below saturation. One sweep serves the TDC rows and the staircase since the rows need that deck's kit-buffered inputs, logic loads, full reference period and reading instant (pfd_tdc, Bench); it replaced the model bench's own 32-offset staircase on the loop bench's TDC deck (failure note on the model bench's CPU, One TDC sweep).

A band whose fine code falls outside 0 to 127 is stepped once and its fine run repeated (`dco_fine1`, `dco_n15_1`). The noise budget's deck has the dco bench's load rather than the fit deck's, so it runs its ring at the shared code once (`period`) and places its charge kicks by that period (see the failure note on the kick period). The gains are the logic's two pairs as it runs them (SNIPE registers, Gains), each scaled by s(N)/16, 10/N in sixteenths. Bandwidth, peaking, σ and the jitter take the pair in lock, LOCKGAIN at its reset value 0x141A (Kp 1/2^4, Ki 1/2^10), which no bench writes. The lock runs write no gain: they run GAIN at its reset value 0x1216 (Kp 1/2^2, Ki 1/2^6) until the first lock and LOCKGAIN from it, as the RTL inside them switches. The words are the same at every corner, and the bench prints them. The model takes only pairs whose scaled terms are whole integrator units, where the RTL's cut toward zero is exact. The latency is the RTL's: the word leaves on the falling reference edge and loads on the third clk_sd edge after it.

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

The searches at N = 10 race with the measured offset. The bench races no other band, and the detector bench finds the offset moving with the band by about 10 to 12 ps between N = 8 and 15 at every corner (+5.2 to +5.5 ps at N = 8 and −5.7 to −6.0 ps at N = 15 at tt in the clean-clone run of 8a4eb11, Frequency detector, Results), so one race at the N = 10 band gives the offset's sign there only. The searches at N = 8 and 15 therefore race twice, with the feedback side late and early by the measured size. The size itself is also not measured at those bands, and where the N = 10 offset is much smaller than the detector bench's at N = 8 and 15 these two cases do not reach the offsets of those bands. Racing the N = 8 and 15 bands as well would take two more races, about 240 s of CPU at tt.

### Moved table

A set is stored on one DCO and may be reloaded after the ring has drifted with temperature or supply. The harness therefore reloads the stored set three times: into the table as stored, with every period times 1.003, and with every period times 0.997. Both directions are run, because a die that has warmed since the store meets a slower ring and one that has cooled a faster one, and the fine code's distance to the end of its range differs between them. At N = 10 at tt, 0.3% is about 4 fine codes. The move is an input of the oscillator model, set by the harness with its reload request, one cycle before the logic restarts the ring. A known-answer run of the model alone (`tests/cases/lock/osc_move.sp`) checks that the period moves by exactly the stated factor.

### Lock-time sequence and measurement

The harness writes RATIO after reset and starts a search (CTRL = 0x0003). It then acts as a user who polls `locked`: a phase ends 134 reference cycles (429 ns) after `locked` rises, which is the 300 ns hold margin and the 40 cycles of LOCKCFG's reset lock count, or at its limit plus 300 ns without a lock (719 cycles for a search, 407 for a reload). After the search it stores the code set into set 0 (CTRL = 0x0081) and starts a reload of that set four cycles later (CTRL = 0x0007). The two reloads into the moved table follow, and at N = 8 and 15 a second search, raced with the other sign, on the table as stored. The deck stops a few cycles after the sequence has ended (ngspice's `stop when` on the harness's `done` output). A run that stops anywhere else, or one whose sequence did not end, fails.

The error of each compared reference edge is read on the falling edge that follows it. Edges before the PFD is enabled count as outside the window. The lock time is the time from the request edge to the first edge of the last stretch within ±10 ps. That stretch must reach the last edge of its phase and last at least 300 ns, otherwise the case has no lock time, and a lock later than the limit has none either. A search that ends with `cal_fail` has no lock time. `lock_search_us` is the worst over N = 8, 10 and 15 and their searches, and `lock_reload_us` the worst over the three reloads at each N, and each is printed with its case.

A false lock is a rise of `locked` before the lock time, while the PFD error will still leave ±10 ps. Each phase counts them, and the longest run of consecutive updates that read at most two taps among the edges before its last edge outside the window (`pre_lock`). The reading is the TDC model's third tap, saved at each fall as the logic reads it, and an edge that is not compared ends a run. A lock count C sets `locked` at the edge after the C-th update of a run, so a count above the longest such run gives no false lock; a run that ends on the last edge outside the window sets `locked` at the lock time itself, and does not count. The phase's first rise must come where the tap rule at LOCKCFG's reset count puts it, or the run fails. `false_locks` is the sum over every phase of the three runs (N = 8, 10 and 15, both race signs, the table as stored and moved), and `pre_lock_run` the longest run, printed with its case and with the reset count's margin over it.

## Results

In the clean-clone `.ci/run` of commit 8a4eb11 the bench gave every figure of the table below at tt, ss and ff, in 1111, 1017 and 1285 s of CPU (chains 414, 409 and 484 s) beside the other benches, on a faster machine than that of 544e465, where it took 2597, 2372 and 2981 s. freqdet's arbiter and loaded replica (DR20) moved the race's start offset and with it the search times; those three rows are that run's. Every other figure in this section is the same in that run and comes from three runs of the bench through `signoff sim signoff/snipe.toml model --corner C` on commit c703bd0, at tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C), run side by side with no other bench at first. The bench's code, and all that it calls, is that of commit fca3ffa. In the clean-clone `.ci/run` of fca3ffa the bench did not finish within the sign-off's 115-minute time-out at any corner (Run time). The fits come from transistor runs (schematic); lock times, bandwidth, peaking and σ are model figures on those fits; the jitter is an estimate, with the noise budget's sources, which are estimates themselves (Noise budget). Every run ran the reset words GAIN 0x347A (Kp 3/2^4, Ki 7/2^10) until the first lock and LOCKGAIN 0x141A (Kp 1/2^4, Ki 1/2^10) from it, each × s(N)/16, the same at every corner.

| Figure | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| `lock_search_us`, worst over N = 8, 10, 15 and the race's signs | 0.432 (N = 8, −0.59 ps) | 0.426 (N = 8, +2.29 ps) | 0.477 (N = 8, −2.29 ps) | ≤ 2.0 | model |
| `lock_reload_us`, worst over N and the three tables | 0.253 (N = 8, × 1.003) | 0.256 (N = 15, × 0.997) | 0.362 (N = 8, × 1.003) | ≤ 1.0 | model |
| `bw_mhz`, N = 10, probe σ/4 | 10.32 | 11.95 | 7.57 | 8 to 12, at tt | model |
| `bw_max_mhz` | 10.40 (N = 8) | 13.09 (N = 12) | 7.91 (N = 8) | ≤ 31 | model |
| `peaking_db` | 1.12 (N = 15) | 1.11 (N = 14) | 1.06 (N = 8) | ≤ 2 | model |
| `jitter_rms_ps`, 4.6875 GHz, 10 kHz to 100 MHz | 0.884 | 1.349 | 0.627 | ≤ 5 (stretch 4) | estimate |
| `bw_probe8_mhz`, N = 10, probe σ/8; `probe_agreement_pct` | 10.16; 1.6 | 12.30; 2.9 | 8.03; 6.1 | agreement ≤ 10% | model |
| `bw_dco_halved_mhz`, `bw_dco_doubled_mhz`, N = 10 | 18.78, 5.42 | 17.89, 6.72 | 13.56, 4.35 | | model |
| `sigma_ps`, N = 10, without the probe | 0.906 | 1.363 | 0.641 | | model |
| `bw_linear_mhz`, `peaking_linear_db` | 3.88, 1.54 | 4.94, 1.33 | 2.91, 1.94 | | linear model |
| `jitter_linear_ps` | 1.306 | 1.776 | 1.112 | | estimate, linear loop |
| race start offset at the N = 10 band, fb side late | +0.59 ps | −2.29 ps | +2.29 ps | | transistors |

Every row of the model bench is met at every corner. The N = 10 bandwidth is 10.32 MHz at tt, inside 8 to 12 MHz; it is 11.95 MHz at ss and 7.57 MHz at ff, where the row does not apply, since the DCO's and the TDC's gains move with the corner and one pair of words runs at all three. The σ/4 and σ/8 probes agree within 1.6 to 6.1%. With the DCO's white FM power halved or doubled the N = 10 bandwidth at tt moves to 18.78 and 5.42 MHz, so the bandwidth follows the noise estimate about as 1/c, and no gain word keeps 8 to 12 MHz over that range (failure note on the DCO noise range). Every search and reload of the nine lock decks ended locked, with `cal_fail` and `lol` low.

| Fit | tt | ss | ff |
|---|---|---|---|
| band, fine code c0 at N = 8, 10, 15 | 64, 74.44; 49, 61.86; 26, 110.13 | 35, 73.82; 24, 105.05; 10, 113.96 | 114, 66.25; 88, 72.97; 54, 63.49 |
| t_fine at N = 8, 10, 15 (fs) | 238.4, 240.2, 248.3 | 402.7, 411.7, 378.9 | 139.9, 141.6, 144.1 |
| TDC mean step, sign threshold | 5.54 ps, 0.00 ps | 7.42 ps, 0.00 ps | 4.52 ps, 0.00 ps |
| first tap edges, fb late; fb early (ps) | +7.0, +16.0, +16.0; −5.0, −11.8, −16.0 | +11.8, +28.0, +28.0; −6.0, −11.8, −28.0 | +5.0, +11.8, +11.8; −4.0, −9.0, −11.8 |
| N = 10 band: fine ends (ps), first edge, divider, retime, release (ps) | 305.18 and 335.45, 0.024 T, 77.8, 69.0, 61.0 | 276.64 and 328.25, 0.019 T, 110.2, 96.3, 91.0 | 309.76 and 327.62, 0.029 T, 55.8, 50.3, 42.0 |
| DCO c (bank switches), flicker corner, L(1 MHz) | 3.819e-17 s (2.50e-18), 0.86 MHz, −88.1 dBc/Hz | 9.049e-17 s (6.87e-18), 0.48 MHz, −85.2 dBc/Hz | 1.632e-17 s (0.85e-18), 1.37 MHz, −90.7 dBc/Hz |
| ring power, figure of merit from L(1 MHz) | 1.217 mW, −160.6 dBc/Hz | 0.767 mW, −159.9 dBc/Hz | 1.937 mW, −161.3 dBc/Hz |
| TDC device noise, reference floor | 184 fs, −157.1 dBc/Hz | 267 fs, −157.1 dBc/Hz | 135 fs, −157.1 dBc/Hz |

The TDC rows and the staircase now come from one TDC sweep (Runs and fits; pfd_tdc, Bench). Through `signoff sim signoff/snipe.toml model --corner tt` on commit acbfe9d (schematic, `SNIPE_MODEL_JOBS=3`, a machine shared with three other workers) the bench printed every figure of the tt column above to its last digit, except those that take the mean step, which the sweep reads from 60 readings below saturation in place of 26: 5.601 ps against 5.544 (+1.0%, inside the 2.19% worst spread of the 32-offset subsets, failure note on the model bench's CPU). With it `lock_search_us` went from 0.432 to 0.435 µs (the N = 8 search with the race offset at −0.59 ps, one reference cycle), `bw_dco_doubled_mhz` from 5.42 to 5.43, `bw_linear_mhz` and `peaking_linear_db` from 3.88 and 1.54 to 3.85 and 1.56, and `jitter_linear_ps` from 1.306 to 1.313 ps. The threshold (0.00 ps) and the first edges (+7.0 and −5.0 ps) are those above; the second and third edges come from the 3 ps grid (+17.1, +17.1; −10.9, −17.0 ps). σ, `bw_mhz`, `bw_max_mhz`, `peaking_db`, `jitter_rms_ps`, the probe check, `lock_reload_us` (0.259 µs), `false_locks` (0) and `pre_lock_run` (15) are the same, as are every DCO fit, delay and noise source.

At ss the same commit's run gave the TDC rows of 64d2df5, and the staircase moved where the two decks differ: the rows' deck reads the first early code edge between −6.5 and −7.5 ps, where the loop bench's deck read it between −5.5 and −6.5 ps (both decks read at 1 ps there), and the sweep's 3 ps points place the first late edge at +10.8 ps between readings at +9.4 and +12.2 ps, where the former points at +9.5 and +14 ps gave +11.8. The mean step is 7.346 ps against 7.42 (−1.0%). With them `peaking_db` went from 1.11 to 1.15 dB (N = 15), `lock_search_us` from 0.435 to 0.426 µs, `jitter_rms_ps` from 1.349 to 1.355 ps, σ from 1.363 to 1.367 ps, `bw_dco_halved_mhz` and `bw_dco_doubled_mhz` from 17.89 and 6.72 to 17.83 and 6.62, `bw_probe8_mhz` from 12.30 to 12.26 (agreement 2.5%), `pre_lock_run` from 20 to 22 (N = 8, reload into the table as stored), and one phase prints `pre_lock_reading_off` (N = 8, search, race offset −2.29 ps); `bw_mhz` (11.95), `bw_max_mhz` (13.09, now at N = 9), `lock_reload_us` (0.253 µs), `false_locks` (0) and every DCO fit and noise source stayed. At ff the TDC rows are those of 64d2df5, and the staircase keeps the threshold (0.00 ps) and the first edges (+5.0 and −4.0 ps); its second early edge is −11.0 ps against −9.0 (the rows' deck reads one tap at −9.7 ps, the loop bench's deck read two at −9.5 ps) and its mean step 4.545 ps against 4.52 (+0.6%). Every printed figure stayed but `lock_search_us`, 0.483 against 0.480 µs, and the linear lines (`bw_linear_mhz` 2.90 against 2.91, `peaking_linear_db` 1.95 against 1.94, `jitter_linear_ps` 1.115 against 1.112 ps).

The bias points of the ring's `.noise` converge at 16 a cycle at every corner (the coefficient moves 0.30% to 32 and 0.24% to 64 at tt), and the bench takes 16.

### False locks

In the clean-clone run of commit b8bed6b no lock run at any corner set `locked` before its lock time (`false_locks` 0 over the 14 phases at each corner). The longest run of updates with taps ≤ 2 before a lock time is always the approach just before it, the error between the ±10 ps window and three taps: 15 at tt (N = 15, reload into the table ×1.003), 22 at ss (N = 8, reload into the table as stored) and 7 at ff (N = 15, ×1.003); a development run of the lock runs alone at commit 33e9036, with its own fits and the count at 61, gave 32 at ss (N = 15, ×1.003). In that CI run the bench at ss stopped on a check of this figure's own reading, which put the first rise one edge after the logic's in two phases; the ss figures above come from `signoff sim` of the bench at ss on commit c125bd3, whose code prints such phases as `pre_lock_reading_off` (2 at ss) in place of stopping, and whose lock times and rows at ss equal the README's (failure note on the model bench at ss and the lock runs' tap reading). All are model figures.

### Loop in lock at tt

| N | s(N)/16 | bw (MHz) | peaking (dB) | σ without the probe (ps) | bw, DCO noise halved, doubled (MHz) | linear bw (MHz), peaking (dB) |
|---|---|---|---|---|---|---|
| 8 | 20/16 | 10.40 ± 0.52 | 1.00 | 0.937 | 19.37, 5.50 | 3.92, 1.54 |
| 9 | 18/16 | 9.92 ± 0.48 | 0.89 | 0.883 | 18.52, 5.51 | 3.96, 1.51 |
| 10 | 16/16 | 10.32 ± 0.32 | 0.79 | 0.906 | 18.78, 5.42 | 3.88, 1.52 |
| 11 | 15/16 | 10.00 ± 0.26 | 0.87 | 0.887 | 16.17, 5.67 | 4.01, 1.47 |
| 12 | 13/16 | 10.01 ± 0.51 | 1.03 | 0.874 | 18.76, 5.41 | 3.80, 1.52 |
| 13 | 12/16 | 10.30 ± 0.29 | 0.56 | 0.862 | 17.64, 5.58 | 3.82, 1.50 |
| 14 | 11/16 | 7.92 ± 0.14 | 1.08 | 0.928 | 10.83, 5.21 | 3.79, 1.50 |
| 15 | 11/16 | 9.23 ± 0.31 | 1.12 | 0.884 | 14.44, 5.66 | 4.04, 1.42 |

The bandwidth's ± is the four noise streams' leave-one-out standard error. Every ratio runs within 7.92 to 10.40 MHz at tt. The TDC acts nearly as a sign detector (σ 0.86 to 0.94 ps, under the first tap edges), and the linear model with the mean step gives about two fifths of the model's bandwidth. The plot `doc/plots/model_transfer_tt.png` shows |H| at every N for the pair in lock; it is the one that the model bench wrote at tt in the clean-clone `.ci/run` of commit cdb994f, as are the lock-time and phase-noise plots in `doc/plots/` (Plots).

![model transfer](plots/model_transfer_tt.png)

### Jitter by source

| Source at N = 15 (estimate) | Through | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| DCO, white FM (ring cells and bank switches) and flicker | 1 − H | 0.817 | 1.239 | 0.586 |
| sigma-delta (open loop 0.287, 0.438, 0.166 ps) | 1 − H | 0.130 | 0.198 | 0.074 |
| TDC quantization and limit cycle, the residual of the run without the probe | H | 0.303 | 0.488 | 0.205 |
| TDC device noise | H | 0.058 | 0.083 | 0.038 |
| reference, −157.1 dBc/Hz floor | H | 0.039 | 0.039 | 0.035 |
| total, `jitter_rms_ps` | | 0.884 | 1.349 | 0.627 |
| the model's own noisy run, flicker added (check) | | 0.903 | 1.384 | 0.643 |

The DCO gives 84 to 87% of the power at every corner. The model's own run agrees with the budget within 2.6%, the gap being mostly the sigma-delta, which the model sees folded at its fb edges (Jitter).

### Lock cases at tt

From the clean-clone `.ci/run` of commit 8a4eb11 (model).

| N | Case | Band, fine mean at the end | Lock (µs) |
|---|---|---|---|
| 8 | search, race offset +0.59 ps; −0.59 ps | 64, 78.69; 64, 78.28 | 0.429; 0.432 |
| 8 | reload: as stored; × 1.003; × 0.997 | 64, 78.72; 73.48; 83.20 | 0.246; 0.253; 0.253 |
| 10 | search, race offset +0.59 ps | 48, 85.73 | 0.416 |
| 10 | reload: as stored; × 1.003; × 0.997 | 48, 85.83; 81.80; 89.91 | 0.234; 0.230; 0.250 |
| 15 | search, race offset +0.59 ps; −0.59 ps | 27, 67.58; 27, 67.53 | 0.403; 0.410 |
| 15 | reload: as stored; × 1.003; × 0.997 | 27, 67.61; 64.84; 70.48 | 0.221; 0.205; 0.243 |

At ss the race offset is −2.29 ps, and the searches at N = 8 and 15 take 0.426 and 0.416 µs with the feedback side late, against 0.426 and 0.403 µs early; in the run of 544e465, before freqdet's arbiter, the offset there was −16.82 ps and the late searches took 0.448 and 0.458 µs. At ff the moved table × 1.003 is the slowest reload at every N (0.262 to 0.362 µs), as the fine step there is the smallest and the move is the most codes. Every reload into a moved table locks within 0.08 µs of the one into the table as stored.

## Gains in lock

The chip has one pair of words at every corner, the logic's reset GAIN and LOCKGAIN, and the bench runs them as they are and prints them; no bench writes a gain. LOCKGAIN was chosen once, at tt, from the fits of a standalone run of the bench on commit 8cb83f6, with the model above (commit eaf2eec), and GAIN with the lock count from the loop model at tt, ss and ff, confirmed with the lock-time model at the three corners. The register page gives the reasons (SNIPE registers, Gains).

| Word | Pair | Chosen by |
|---|---|---|
| GAIN 0x1216 | Kp 1/2^2, Ki 1/2^6 | the acquisition pair from the closing restart to the first lock, chosen with the lock count of 40 for the lock times, false locks, the loop bench's settling run and a 40° floor on its linear phase margin (`gain_phase_margin_deg`) |
| LOCKGAIN 0x141A | Kp 1/2^4, Ki 1/2^10 | the fixed-probe model: the N = 10 bandwidth nearest 10 MHz, peaking under 1.5 dB at every N, among pairs whose scaled terms are whole integrator units at every N |

The bandwidth of the loop in lock goes about as Kp² over the DCO's noise, since the TDC's gain follows σ and σ follows the noise that the loop leaves. One step of the Kp mantissa near 1/16 moves it by about 30%, and halving or doubling the DCO's noise by about a factor of two, so no word keeps 8 to 12 MHz over that range (failure note on the DCO noise range). The bench designs no gain at its corner: the run of c703bd0 still printed two linear designs on its own fit as development lines (`proposal`, 3 to 4 s), which no run used, and they have since been taken out.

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

CPU of each run at each corner in the three `signoff sim` runs of commit c703bd0 (Results), which ran side by side.

| Run | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| `dco_bands`, `dco_n15_0`, `dco_fine0` | 191, 35, 301 | 183, 22, 227 | 213, 55, 508 |
| `tdc_staircase`, `fit_release`, `race_offset` | 440, 19, 98 | 414, 23, 104 | 466, 17, 109 |
| `period`, `tdc_noise`, `tdc_edge`, `isf`, `noise`, `noise_cap` | 39, 0, 2, 450, 11, 47 | 42, 0, 2, 451, 12, 41 | 44, 0, 2, 458, 28, 38 |
| `lock_n8`, `lock_n10`, `lock_n15` | 194, 145, 186 | 165, 121, 156 | 230, 172, 212 |
| `model`, `jitter`, `proposal` | 167, 35, 3 | 164, 38, 3 | 156, 35, 4 |
| total (`cpu_total_s`) | 2363 | 2170 | 2745 |
| longest chain (`cpu_chain_s`) | 980 | 959 | 1032 |

At ff the bench is 14% over its 2400 s and its chain 3% over 1000 s, the fine runs (`dco_fine0`, 508 s) being longest at ff's high bands (failure note on the model bench's CPU). In the clean-clone `.ci/run` of commit fca3ffa the bench ran at its lowered priority behind the loop's runs, and none of its three corners finished within the sign-off's 115 minutes. Its ngspice runs waited in the run pool behind the other benches', so its `isf` decks started only about 110 minutes into the sign-off; at the time-out ss had printed its fits and noise sources and was in its model part, and tt and ff had printed nothing.

CPU of each run in the `signoff sim` run of commit 3b7026d at tt (`SNIPE_MODEL_JOBS=2`), with four other workers' benches on the machine at a load of 8 to 9 on 8 cores. Every figure and fit that it printed is the same as in the clean-clone run of 8a4eb11 (Results). The machine counted 2.5 times the CPU of that run's, so the seconds compare only within the run: with the model's runs in lock one after the other, as before, and the two noise decks in series, the same runs give a chain of 1127 s.

| Run | tt (s) |
|---|---|
| `dco_bands`, `dco_n15_0`, `dco_fine0` | 215, 43, 391 |
| `tdc_staircase`, `fit_release`, `race_offset` | 501, 24, 129 |
| `period`, `tdc_noise`, `tdc_edge`, `isf`, `noise`, `noise_cap` | 63, 0, 3, 523, 14, 64 |
| `lock_n8`, `lock_n10`, `lock_n15` | 214, 173, 223 |
| `model_lock`, `model_halved`, `model_doubled`, `model_probe8`, `model_noise`, `jitter` | 42, 43, 44, 33, 40, 0 |
| total (`cpu_total_s`) | 2782 |
| longest chain (`cpu_chain_s`) | 955, against 1127 in series |

CPU of each run in the `signoff sim` runs of commit acbfe9d (Results, The TDC sweep), one corner at a time with `SNIPE_MODEL_JOBS=3`, beside three other workers' runs (load 6 to 9 on 8 cores); `make yardstick` in the same hour took 20.9 s, which gives the units.

| Run | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| `dco_bands`, `dco_n15_0`, `dco_fine0` | 111, 18, 180 | 137, 18, 140 | 116, 22, 257 |
| `sweep0`, `sweep1`, `sweep2`, `sweep_zero` | 249, 216, 237, 148 | 253, 254, 238, 169 | 235, 208, 206, 133 |
| `fit_release`, `race_offset` | 14, 56 | 10, 66 | 7, 47 |
| `period`, `tdc_noise`, `tdc_edge`, `isf`, `noise`, `noise_cap` | 29, 0, 1, 207, 6, 26 | 22, 0, 3, 207, 8, 27 | 22, 0, 2, 237, 19, 26 |
| `lock_n8`, `lock_n10`, `lock_n15` | 108, 90, 107 | 105, 81, 104 | 125, 99, 125 |
| `model_lock`, `model_halved`, `model_doubled`, `model_probe8`, `model_noise`, `jitter` | 17, 16, 15, 11, 13, 0 | 19, 18, 18, 11, 13, 0 | 15, 15, 15, 11, 15, 0 |
| total (`cpu_s`, `cpu_yu`) | 1875, 89.8 | 1919, 91.9 | 1957, 93.7 |
| longest chain (`cpu_chain_s`, `cpu_chain_yu`) | 409, 19.6 | 431, 20.6 | 498, 23.9 |

The TDC sweep takes 40 to 48% of the bench's CPU (850, 914 and 782 s) and runs outside its longest chain, which is still the band run, the N = 15 fine run, the noise decks and the longest model run; its longest part (235 to 254 s) is well under that chain. Over the three corners the bench with the TDC rows takes 275.3 (89.8, 91.9 and 93.7) units and a chain of at most 23.9 units (ff), against 320 and 30 (the architecture, Run time), on this machine; units move by about a fifth between machines, so CI's table is the judge.

The budget of the architecture (Run time) is 2400 s a corner and a longest chain of 1000 s, in CPU seconds as the slower machine counts them. The longest chain is the band run, the N = 15 fine run, the noise decks (`isf` the largest, then `noise_cap` beside `noise`), then the longest of the model's runs in lock (failure note on the model bench's CPU). The staircase's 32 offsets and the DCO segments of 4.5 slow periods on KLU took the fits from 1765 s to 1301 s at tt with every printed fit within its resolution, and the noise deck's `destroy all` after each bias point took its 64 points from 170 s to 11 s (failure notes on the model bench's CPU and on the noise deck). The harness builds, about 20 s each, are not counted.
