# Noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter of SNIPE is therefore an estimate, built from sensitivities and device noise that are simulated on transistors and combined by the noise model (`model/noise.py`). No figure on this page is the jitter of a simulated run, and every figure here is an estimate.

The budget has four sources: the DCO's device noise, the TDC's quantization, the TDC's device noise and the reference. The DCO is high-passed by the loop and the three others are low-passed. The architecture's budget for random jitter at 4.6875 GHz is 2 ps for the DCO, 1 ps for TDC quantization and 1 ps for the rest.

## DCO

The ring's timing deviation x(t) moves by h(t)·Δq when a charge Δq enters a ring node at time t. The impulse sensitivity h is in seconds per coulomb. In the form of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators") it is Γ = -2π f0 q_max h, with q_max the node capacitance times vdd, so that a positive Γ advances the phase.

We measure h on ph0 (stage 1, p side) in one transient of the dco bench's load: the DCO with its eight phase buffers, 200 fF lane loads, divider and retime clock dummies and 1 fF wires, with the band and fine bits from kit buffers. The code for 4.6875 GHz comes from a short search run before it: fine 0, 64 and 127 at three bands 4 apart around a first guess from the corner's speed, each read over 4 periods after 1 period of settling, and a parabola through the three fine points of the band that holds the target nearest mid-scale. In the kick run, 30 triangular current pulses of 2 ps go into the node 4 periods apart: 24 of 0.5 fC spread over the cycle, a 0.5 and 1 fC pair at two phases for linearity, and two 0.5 fC kicks into ph4 to check the symmetry of the ring. The edges of all eight phases, rising and falling, are fitted at once by least squares with one offset per edge type, one period, and one step per kick. Edges within 2 periods after a kick are left out, so every step is read after the ring has settled. The phase of a kick is its peak time after the last rising ph0 crossing at vdd/2, as a share of the period.

The eight ring nodes are the same node type: each carries one stage output, one latch output, one bank of each kind, one hold device and the same loads. So h and the noise of the other seven nodes are copies of those of ph0, shifted in time, and the kicks into ph4 confirm this.

The device noise comes from `.noise` at 16 points of one settled cycle before the first kick. At each point the eight ring nodes are held on ideal sources at their voltages from the transient, with the codes and the supply, and the analysis gives the noise of the ph0 source's current from every device. One noise run over 1 kHz to 1 GHz at each point splits each device's noise into its flicker term (1/f, K = power / ln(f2/f1)) and its white terms (channel, series resistances and gate currents, W = power / (f2 - f1)). The devices counted are those of the stage and hold cells. The bank switches reach the node only through their capacitors, so their noise is not white at the node, and they are left out, as are the phase buffers' own noise and the supply. An `.ac` run at 1 GHz at the same points gives the node capacitance. It runs in a deck of its own that holds the DCO and the phase buffer on ph0 with its lane load. The noise deck holds no phase buffers: with the ring nodes on sources they set neither the ring devices' bias nor the ph0 current of their noise, and their chains make the operating point fail at ff (failure note "DCO noise deck gave nothing at ff"). At tt the two decks give the figures of the one deck before them to the printed digit.

With M = 8 nodes and the devices d of one node, at the bias points t:

| Quantity | Equation |
|---|---|
| white FM | c = (M / 2) · Σ_d mean_t(h(t)² W_d(t)) |
| flicker | B = M · Σ_d mean_t(h(t) · sqrt(K_d(t)))² |
| ring timing spectrum | S_x(f) = (2c + B / f) / (2π f)² |
| phase noise | L(f) = (2π f0)² S_x(f) / 2 = f0² c / f² · (1 + f_c / f), f_c = B / (2c) |
| period jitter | σ² = c · τ |

The flicker term treats each device's noise as a stationary 1/f source modulated by the square root of its K(t). It goes through the cycle mean of h·sqrt(K), which is small because h changes sign over the cycle, so it is sensitive to h's shape.

## TDC

The quantization is that of a mid-rise quantizer of the TDC step, t_tdc / √12, with t_tdc from the loop bench's TDC fit at the corner (ten fb offsets from -70 to +75 ps into pfd_tdc).

The device noise is taken from one delay tap at its switching point. The tap is held at the input that makes its output equal to its input, loaded by two more taps and 1 fF, and `.noise` gives its integrated output noise from 1 kHz to 1 THz. An edge from a kit buffer through four taps (with a sample flop on the third) gives the slope at the same node between 40% and 60% of vdd. The timing noise of one stage is the noise over the slope. We count 18 such stages for one decision: 9 from ref to the tap that is sampled near lock (two input buffers, the PFD flop as two, the up pair, the start gate and two taps), 8 from fb to the flops' clock (two input buffers, the PFD flop as two, the down pair, the stop gate and the clock buffer), and the sample flop itself. The sample flop is not in the noise part of the deck (see the failure note on the trip point), so the figure is on the high side. The edge run is a deck of its own and starts from the state before the edge, given by `.ic`, without an operating point, since that operating point fails at ff (failure note "TDC noise deck gave nothing at ff").

## Reference

The reference's own jitter is an input of the budget, not a measurement: 100 fs rms, white, drawn once a reference cycle. It is stated once, as `REF_RMS` in the noise bench.

## Loop

A white timing error drawn once a reference cycle with rms σ has the spectrum 2σ²·T_ref. The output timing spectrum is the ring's S_x through |1 - H|² plus the three PFD-side sources through |H|², where H is the reference-to-feedback transfer of timing. The jitter is the square root of its integral from 10 kHz to 100 MHz, and the output phase noise is L_out(f) = (2π f0)² S_out(f) / 2.

The standalone noise bench takes H as the linear z-domain closed loop of the reference-cycle model (Closed loop, Model) at N = 15, with t_fine from the search run, t_tdc from the TDC fit, and the gains that the loop bench writes at tt, Kp 9/2^6 and Ki 3/2^10, and counts the TDC's quantization as t_tdc/√12. That pair is taken as written; the logic scales its pairs by 10/N (11/16 at N = 15) and runs LOCKGAIN in lock (SNIPE registers, Gains), which the model bench's figure takes in and this standalone figure does not. The DCO's noise above half the reference rate, which the sampled loop folds, is not counted.

The model bench gives the figure for the specification's row. It calls `measure()` in `model/noise_budget.py` with its own code for 4.6875 GHz and without the TDC fit, since it measures the TDC's staircase itself. `measure()` then runs the ring at that code once on its own deck and places the kicks by that period, and returns `dco_c_s`, `dco_flicker_corner_hz`, `tdc_rms_s` (device noise only), `ref_rms_s` and the L(f) parameters. The model injects c, the TDC's device noise and the reference, and `jitter_rms_s()` in `model/noise.py` integrates the sources with the model's transfer at N = 15, interpolated between its measured points (`measured_transfer()`). The quantization source is then the residual of the model's own readings, uncorrelated with the detector's input, in place of t_tdc/√12: the staircase's gain is inside the model's H and only its residual is a source, so the quantization is counted once (Model bench, Jitter).

## Results

Every figure below is an estimate from the noise bench at tt, standalone (`scripts/noise_budget.py --corner tt`, as `make noise` runs it, at commit dac16e6), with the sensitivities and device noise from the schematic (transistors) and the loop from the reference-cycle model.

| Figure | tt | Budget or limit |
|---|---|---|
| code for 4.6875 GHz (search run) | band 28, fine 69 (68.62) | |
| ring frequency in the kick run | 4.6836 GHz | |
| fine step at that code | 245 fs of period per LSB | |
| node capacitance, q_max | 56.8 fF, 39.8 fC | |
| Γ_rms, Γ_dc (even phase grid) | 0.374, 0.0096 | |
| peak h (phase 0.985, rising ph0) | -0.607 ps/fC | |
| linearity pair at the peak, shift ratio for a charge ratio of 2 | 2.040 | within 5% |
| ph4 kicks against ph0 half a cycle on | 0.6% of the peak h | within 5% |
| fit residual of the settled edges | 0.60 fs | |
| white-FM constant c | 3.61e-17 s | |
| flicker corner f_c of L(f) | 0.92 MHz | |
| free-running L(1 MHz) | -88.2 dBc/Hz | |
| period jitter of one period, sqrt(c/f0) | 87.8 fs | |
| TDC step, quantization rms | 5.69 ps, 1.64 ps | |
| TDC device noise, input-referred | 184 fs (18 stages of 43 fs; 3.26 mV over 75 mV/ps) | |
| reference (input figure) | 100 fs | |
| loop at N = 15, Kp 9/2^6, Ki 3/2^10 | 15.5 MHz, 0.79 dB peaking | |
| DCO through 1 - H | 0.70 ps (57.0%) | 2 ps |
| TDC quantization through H | 0.60 ps (42.3%) | 1 ps |
| TDC device noise and reference through H | 0.067 ps (0.5%), 0.037 ps (0.2%) | 1 ps |
| `jitter_rms_ps`, 10 kHz to 100 MHz | 0.925 | ≤ 5 (stretch 4) |

The sensitivity is largest near the ph0 crossings. A positive charge moves a rising edge of ph0 earlier (h < 0, Γ > 0) and a falling edge later (h > 0, Γ < 0). It changes sign twice a cycle and its mean is small, so the flicker corner of L(f) stays under 1 MHz although the devices' own 1/f corners at the bias points lie near 10 MHz. The second pair sits at phase 0.738, where h is near zero (-18 fs/fC), and reads 1.879 there, about 1 fs off twice its smaller shift.

The sensitivity of ph0 over the cycle, at every third kick of the even spread (Γ with q_max = 39.8 fC):

| Phase | 0.021 | 0.144 | 0.265 | 0.384 | 0.501 | 0.618 | 0.738 | 0.857 |
|---|---|---|---|---|---|---|---|---|
| h (ps/fC) | -0.607 | -0.101 | 0.060 | 0.338 | 0.498 | 0.178 | -0.018 | -0.195 |
| Γ | 0.710 | 0.118 | -0.070 | -0.396 | -0.583 | -0.208 | 0.021 | 0.228 |

![Phase noise by source](plots/phase_noise_tt.png)

The plot gives L(f) of the output for each source and in total, and the free-running DCO for reference, with the standalone bench's linear loop. The DCO dominates above the loop bandwidth, and the TDC's quantization below it. The other corners have not been run.

### With the model's transfer

The model bench's run at tt on commit 9152272 (Model bench, Results at tt) took the code from its own fit, band 26 and fine 110, where the ring ran at 4.6951 GHz on this deck. There the noise budget gave c = 3.57e-17 s, a flicker corner of 0.92 MHz, L(1 MHz) = −88.2 dBc/Hz and the same TDC device noise, 184 fs. The locked error's σ is 1.3 ps, so the TDC acts nearly as a sign detector and the loop is twice as wide as the linear design (31.9 MHz at N = 15). All figures are estimates.

| Source at N = 15, today's gains | Linear loop, t_tdc/√12 | Model's transfer and residual |
|---|---|---|
| DCO through 1 − H | | 0.517 ps (50.2%) |
| TDC quantization through H | 1.606 ps a reading | 0.972 ps a reading: 0.503 ps (47.6%) |
| TDC device noise through H | | 0.095 ps (1.7%) |
| reference through H | | 0.052 ps (0.5%) |
| `jitter_rms_ps`, 10 kHz to 100 MHz | 0.914 (`jitter_linear_ps`) | 0.729 |

The model bench's run at ff on commit a3adaf9 (Model bench, Results at ff) took band 54 and fine 63, where the ring ran at 4.6954 GHz on this deck. There the noise budget gave c = 1.547e-17 s, a flicker corner of 1.44 MHz, L(1 MHz) = −90.8 dBc/Hz, Γ_rms 0.3375 and a TDC device noise of 135 fs. These are estimates from the schematic (transistors); the run's model part stopped before its jitter figure.

With the development gain pair after lock (Kp 11/2^7, Ki 1/2^9) the same run gives 0.679 ps. The quantization's residual is taken as white.

## Bench

`model/noise_budget.py` runs at one corner, from signoff's environment or standalone (`make noise` runs tt and writes the plot). Its runs go one after the other, one ngspice thread each, and it prints the CPU time of each run.

| Run | Deck | CPU at tt |
|---|---|---|
| `search0` | code search, 9 codes, 1 ps steps | 190 s |
| `tdc_noise`, `tdc_edge` | TDC tap at its trip point; the edge from `.ic` | 9 s (then one deck) |
| `isf` | 30 kicks, 28 ns, 1 ps steps | 532 s |
| `noise`, `noise_cap` | 16 bias points, `.noise` without the phase buffers; `.ac` with the one on ph0 | 89 s (then one deck; 2 s and 7 s at commit 4412dde) |
| `fit_tdc` | the loop bench's TDC fit | 119 s |
| total | | 938 s |

In the model bench the search and the TDC fit are left out, and a run of the ring at the given code (`period`, 12 periods, 45 s at tt) comes before the kicks; there `isf` took 458 s and `noise` 133 s.

The CPU times are those of each ngspice process, from the run of the results above, with other runs sharing the machine. An earlier run of the same decks took 912 s in all. The search shifts its bands and runs again, at most twice more, when none of its three bands holds the target. The one noise deck's operating points printed singular-matrix warnings inside gmin stepping at some bias points (22 at tt), from the phase buffers' inner nodes; the two decks print 0 and 2 at tt, and every analysis then completes. Any error, a stepping that fails through to source stepping's end, a missing result or a vector that is not available fails the bench.
