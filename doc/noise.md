# Noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter of SNIPE is therefore an estimate, built from sensitivities and device noise that are simulated on transistors and combined by the noise model (`model/noise.py`). No figure on this page is the jitter of a noiseless run. The model's own noisy run, which the model bench prints as a check, is a reference-cycle model driven by these same estimated sources, and every figure here is an estimate.

The budget has six sources: the DCO's device noise (ring cells and bank switches), the sigma-delta's quantization of the fine code, the TDC's quantization (with the loop's limit cycle), the TDC's device noise and the reference. The DCO and the sigma-delta are high-passed by the loop and the three others are low-passed. The architecture's budget for random jitter at 4.6875 GHz is 2 ps for the DCO, 1 ps for TDC quantization and 1 ps for the rest.

## DCO

The ring's timing deviation x(t) moves by h(t)·Δq when a charge Δq enters a ring node at time t. The impulse sensitivity h is in seconds per coulomb. In the form of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators") it is Γ = -2π f0 q_max h, with q_max the node capacitance times vdd, so that a positive Γ advances the phase.

We measure h on ph0 (stage 1, p side) in one transient of the dco bench's load: the DCO with its eight phase buffers, 200 fF lane loads, divider and retime clock dummies and 1 fF wires, with the band and fine bits from kit buffers. The code for 4.6875 GHz comes from a short search run before it: fine 0, 64 and 127 at three bands 4 apart around a first guess from the corner's speed, each read over 4 periods after 1 period of settling, and a parabola through the three fine points of the band that holds the target nearest mid-scale. In the kick run, 30 triangular current pulses of 2 ps go into the node 4 periods apart: 24 of 0.5 fC spread over the cycle, a 0.5 and 1 fC pair at two phases for linearity, and two 0.5 fC kicks into ph4 to check the symmetry of the ring. The edges of all eight phases, rising and falling, are fitted at once by least squares with one offset per edge type, one period, and one step per kick. Edges within 2 periods after a kick are left out, so every step is read after the ring has settled. The phase of a kick is its peak time after the last rising ph0 crossing at vdd/2, as a share of the period.

The eight ring nodes are the same node type: each carries one stage output, one latch output, one bank of each kind, one hold device and the same loads. So h and the noise of the other seven nodes are copies of those of ph0, shifted in time, and the kicks into ph4 confirm this.

The device noise comes from `.noise` at 64 points of one settled cycle before the first kick. At each point the eight ring nodes are held on ideal sources at their voltages from the transient, with the codes and the supply, and the analysis gives the noise of the ph0 source's current from every device. One noise run over 1 kHz to 1 GHz at each point splits each device's noise into its flicker term (1/f, K = power / ln(f2/f1)) and its white terms (channel, series resistances and gate currents, W = power / (f2 - f1)). The devices counted this way are those of the stage and hold cells. The bank switches on ph0 reach the node only through their capacitors, so their noise there rises with frequency (as f² up to the corner of the switch's resistance and its capacitor) and is not white. A second noise run at each point reads each switch's density at the ring's harmonics f0 to 7·f0, and the switches are taken as stationary, since their bias hardly moves over the cycle. Seven harmonics are what 16 points a cycle resolve. The phase buffers' own noise and the supply are left out. An `.ac` run at 1 GHz at the same points gives the node capacitance. It runs in a deck of its own that holds the DCO and the phase buffer on ph0 with its lane load. The noise deck holds no phase buffers: with the ring nodes on sources they set neither the ring devices' bias nor the ph0 current of their noise, and their chains make the operating point fail at ff (failure note "DCO noise deck gave nothing at ff").

The 64 points are even over the cycle, so the same run gives the coefficients at 16 and 32 points as every fourth and second point. The bench prints c and B at 16, 32 and 64 points with the change to twice as many, and takes the fewest points whose c and B move by at most 5% at twice as many; if none does, it fails. The ring has a supply source of its own in the kick run, and its current over the four settled cycles before the first kick gives the ring's power P. The figure of merit FoM = L(Δf) − 20·log10(f0/Δf) + 10·log10(P/1 mW) at Δf = 1 MHz is printed from L(1 MHz) and from its white part alone.

With M = 8 nodes and the devices d of one node, at the bias points t:

| Quantity | Equation |
|---|---|
| white FM, ring cells | c = (M / 2) · Σ_d mean_t(h(t)² W_d(t)) |
| white FM, bank switches | c_bank = (M / 2) · Σ_d 2 Σ_{n=1..7} \|h_n\|² S_d(n·f0), h_n the Fourier coefficients of h |
| flicker | B = M · Σ_d mean_t(h(t) · sqrt(K_d(t)))² |
| ring timing spectrum | S_x(f) = (2c + B / f) / (2π f)² |
| phase noise | L(f) = (2π f0)² S_x(f) / 2 = f0² c / f² · (1 + f_c / f), f_c = B / (2c) |
| period jitter | σ² = c · τ |

The flicker term treats each device's noise as a stationary 1/f source modulated by the square root of its K(t). It goes through the cycle mean of h·sqrt(K), which is small because h changes sign over the cycle, so it is sensitive to h's shape.

## TDC

The quantization is that of a mid-rise quantizer of the TDC step, t_tdc / √12, with t_tdc from the loop bench's TDC fit at the corner (ten fb offsets from -70 to +75 ps into pfd_tdc).

The device noise is taken from one delay tap at its switching point. The tap is held at the input that makes its output equal to its input, loaded by two more taps and 1 fF, and `.noise` gives its integrated output noise from 1 kHz to 1 THz. An edge from a kit buffer through four taps (with a sample flop on the third) gives the slope at the same node between 40% and 60% of vdd. The timing noise of one stage is the noise over the slope. We count 18 such stages for one decision: 9 from ref to the tap that is sampled near lock (two input buffers, the PFD flop as two, the up pair, the start gate and two taps), 8 from fb to the flops' clock (two input buffers, the PFD flop as two, the down pair, the stop gate and the clock buffer), and the sample flop itself. The sample flop is not in the noise part of the deck (see the failure note on the trip point), so the figure is on the high side. The edge run is a deck of its own and starts from the state before the edge, given by `.ic`, without an operating point, since that operating point fails at ff (failure note "TDC noise deck gave nothing at ff").

## Sigma-delta

The first-order sigma-delta on `clk_sd` (f_dco/4) dithers the fine code's LSB with the word's five fractional bits. Over one clk_sd period the ring runs four DCO periods at the dithered code, so the ring's timing moves from the word's ideal by 4·t_fine·e, with e the residue in LSB. The residue of a first-order loop is its integrated error, so the timing error is the residue itself, white at the clk_sd rate with an rms of 4·t_fine/√12 when the residue is spread evenly, as the loop's moving word keeps it. Its spectrum is 2σ²/f_sd up to f_sd/2 (586 MHz at 4.6875 GHz), and it goes through 1 − H, as the ring's own noise does. At t_fine = 245 fs that is 0.283 ps open loop, of which 17% falls between 10 kHz and 100 MHz.

## Reference

The specification states no reference noise, so the reference is an input figure of the budget, stated as a phase-noise floor. The budget's 100 fs rms from 10 kHz to 100 MHz gives a floor of −157.1 dBc/Hz at 312.5 MHz, whose timing spectrum 2·L/(2π f_ref)² goes through |H|². It is stated once, as `REF_FLOOR_DBC` in the noise bench. The floor is taken flat up to half the reference rate; a floor that reaches further, which the PFD's sampling would fold in, is not counted. The model draws it as a white error once a cycle of 125 fs rms, whose spectrum is that floor.

## Loop

A white timing error drawn once a reference cycle with rms σ has the spectrum 2σ²·T_ref. The output timing spectrum is the ring's S_x and the sigma-delta through |1 - H|² plus the three PFD-side sources through |H|², where H is the reference-to-feedback transfer of timing. The jitter is the square root of its integral from 10 kHz to 100 MHz, and the output phase noise is L_out(f) = (2π f0)² S_out(f) / 2.

The standalone noise bench takes H as the linear z-domain closed loop of the reference-cycle model (Closed loop, Model) at N = 15, with t_fine from the search run, t_tdc from the TDC fit, and the pair in lock as the logic runs it there, LOCKGAIN at reset scaled by 11/16 (SNIPE registers, Gains); the standalone runs below ran the reset pair of their commits, 0xB719 (Kp 11/2^7, Ki 1/2^9), which 0x141A (Kp 1/2^4, Ki 1/2^10) has since replaced. It counts the TDC's quantization as t_tdc/√12. In lock the TDC acts nearly as a sign detector, so the mean step understates the loop's gain: the linear loop here runs at 5.6 MHz, about half of what the model gives, and follows less of the DCO's noise. The DCO's noise above half the reference rate, which the sampled loop folds, is not counted.

The model bench gives the figure for the specification's row (Model bench, Jitter). It calls `measure()` in `model/noise_budget.py` with its own code for 4.6875 GHz and without the TDC fit, since it measures the TDC's staircase itself. `measure()` then runs the ring at that code once on its own deck and places the kicks by that period. The model injects c, the TDC's device noise and the reference, and the jitter is the budget's integration with the model's transfer at N = 15, the sigma-delta at the bench's fine step, and the TDC's residual from a model run without the probe, with its own spectrum, in place of t_tdc/√12. That residual holds the limit cycle. We take the budget with the sources' shapes, and print the model's own noisy output beside it as a check (Model bench, Jitter).

## Results

Every figure below is an estimate, with the sensitivities and device noise from the schematic (transistors) and the loop from the reference-cycle model. The standalone figures come from `model/noise_budget.py --corner CORNER`, as `make noise` runs it, at tt on commit c9149ff and at ss and ff on the commits named in the table's head; the loop there is the linear one.

| Figure | tt (c9149ff) | ss (6dd5a77) | ff (068dda4) | Budget or limit |
|---|---|---|---|---|
| code for 4.6875 GHz (search run) | band 28, fine 69 (68.62) | band 13, fine 57 (57.10) | band 55, fine 44 (43.95) | |
| ring frequency in the kick run | 4.6836 GHz | 4.6948 GHz | 4.6869 GHz | |
| fine step at that code | 245 fs of period per LSB | 390 fs | 144 fs | |
| node capacitance, q_max | 56.7 fF, 39.7 fC | 39.3 fF, 26.1 fC | 82.3 fF, 60.5 fC | |
| Γ_rms, Γ_dc (even phase grid) | 0.374, 0.0096 | 0.425, 0.0203 | 0.337, 0.0021 | |
| linearity pair at the peak, shift ratio for a charge ratio of 2 | 2.040 at phase 0.985 | 2.063 at phase 0.964 | 2.032 at phase 0.819 | within 5% |
| ph4 kicks against ph0 half a cycle on | 0.6% of the peak h | 0.7% | 0.2% | within 5% |
| white-FM constant c, of which bank switches | 3.87e-17 s, 2.57e-18 s (6.6%) | 9.46e-17 s, 7.54e-18 s (8.0%) | 1.63e-17 s, 8.55e-19 s (5.2%) | |
| flicker corner f_c of L(f) | 0.86 MHz | 0.48 MHz | 1.37 MHz | |
| free-running L(1 MHz) | -88.0 dBc/Hz | -85.1 dBc/Hz | -90.7 dBc/Hz | |
| ring power, figure of merit from L(1 MHz), from its white part | 1.218 mW, -160.6, -163.3 dBc/Hz | 0.772 mW, -159.7, -161.4 dBc/Hz | 1.937 mW, -161.3, -165.0 dBc/Hz | |
| TDC step, quantization rms | 5.69 ps, 1.64 ps | 7.78 ps, 2.25 ps | 4.60 ps, 1.33 ps | |
| TDC device noise, input-referred | 184 fs (18 stages; 3.26 mV over 75 mV/ps) | 267 fs (3.56 mV over 56 mV/ps) | 135 fs (2.87 mV over 90 mV/ps) | |
| sigma-delta, open loop (4·t_fine/√12) | 0.283 ps at 1.171 GHz | 0.450 ps at 1.174 GHz | 0.166 ps at 1.172 GHz | |
| reference floor (input figure) | −157.1 dBc/Hz | −157.1 dBc/Hz | −157.1 dBc/Hz | |
| linear loop at N = 15, LOCKGAIN × 11/16, mean TDC step | 5.66 MHz, 1.58 dB | 6.58 MHz, 1.42 dB | 4.22 MHz, 1.97 dB | |
| DCO through 1 - H | 1.080 ps (87.3%) | 1.498 ps (85.9%) | 0.892 ps (90.6%) | 2 ps |
| sigma-delta through 1 - H | 0.123 ps (1.1%) | 0.197 ps (1.5%) | 0.071 ps (0.6%) | 1 ps with the others |
| TDC quantization through H | 0.389 ps (11.3%) | 0.570 ps (12.4%) | 0.275 ps (8.6%) | 1 ps |
| TDC device noise, reference through H | 0.044 ps (0.1%), 0.030 ps (0.1%) | 0.068 ps (0.2%), 0.032 ps (0.0%) | 0.028 ps (0.1%), 0.026 ps (0.1%) | 1 ps |
| `jitter_rms_ps`, 10 kHz to 100 MHz, linear loop | 1.156 | 1.616 | 0.937 | ≤ 5 (stretch 4) |

With the linear loop the worst corner is ss, at 1.616 ps, where the ring is noisiest and the fine step largest. The tt run placed its kicks by the search's period estimate, as the bench did before commit 6dd5a77 (failure note on the search's period), and its pairs landed where they were meant to; ss and ff read the period at the code first. The model bench was run at tt alone in this work, so the row's figure with the model's transfer (below) exists at tt only.

The sensitivity is largest near the ph0 crossings. A positive charge moves a rising edge of ph0 earlier (h < 0, Γ > 0) and a falling edge later (h > 0, Γ < 0). It changes sign twice a cycle and its mean is small, so the flicker corner of L(f) stays between 0.5 and 1.4 MHz over the corners although the devices' own 1/f corners at the bias points lie near 10 MHz. The second linearity pair at tt sits at phase 0.738, where h is near zero (-18 fs/fC), and reads 1.879 there, about 1 fs off twice its smaller shift.

The sensitivity of ph0 over the cycle at tt, at every third kick of the even spread (Γ with q_max = 39.7 fC):

| Phase | 0.021 | 0.144 | 0.265 | 0.384 | 0.501 | 0.618 | 0.738 | 0.857 |
|---|---|---|---|---|---|---|---|---|
| h (ps/fC) | -0.607 | -0.101 | 0.060 | 0.338 | 0.498 | 0.178 | -0.018 | -0.195 |
| Γ | 0.710 | 0.118 | -0.070 | -0.396 | -0.583 | -0.208 | 0.021 | 0.228 |

### Bias points and the figure of merit

The ring's coefficients from one 64-point run at tt (c9149ff), with each smaller count its every second or fourth point:

| Bias points a cycle | c (s) | of which bank switches (s) | B | f_c (MHz) | change at twice the points |
|---|---|---|---|---|---|
| 16 | 3.8668e-17 | 2.570e-18 | 6.615e-11 | 0.855 | 0.10% |
| 32 | 3.8677e-17 | 2.560e-18 | 6.622e-11 | 0.856 | 0.18% |
| 64 | 3.8740e-17 | 2.574e-18 | 6.634e-11 | 0.856 | |

The coefficients have converged at 16 points, which the bench takes. At ss the changes are 0.82% from 16 to 32 points and 0.33% from 32 to 64, at ff 1.11% and 0.08%, so 16 points are taken there too. The sensitivity is interpolated between 24 kicks, so more bias points sample the devices' noise more finely but not h. The bank switches add 6.6% to c. Their noise at the node is small below a GHz and rises as f² toward the ring's harmonics, where the switches that are on deliver a good part of their channel noise. The ring's figure of merit is −160.6 dBc/Hz from L(1 MHz) and −163.3 dBc/Hz from its white part, which is 3 to 6 dB better than rings usually reach (DR18). At ss the two are −159.7 and −161.4 dBc/Hz, at ff −161.3 and −165.0 dBc/Hz (at −40 °C, where kT is 1.1 dB lower than at 25 °C). The bank switches moved it by 0.3 dB and the finer grid by less, so the estimate is likely optimistic for a reason not traced here: the kit's noise parameters, the white treatment of the ring cells' gate and series-resistance terms, or noise left out (supply, phase buffers).

![Phase noise by source](plots/phase_noise_tt.png)

The plot gives L(f) of the output for each source and in total at tt, and the free-running DCO for reference, through the model's transfer at N = 15, as the model bench wrote it at tt in the clean-clone `.ci/run` of commit cdb994f (its footer names the run). The DCO dominates above about 0.6 MHz, the TDC's quantization below it, and the sigma-delta sits near −131 dBc/Hz above the loop's bandwidth.

### With the model's transfer

The model bench's standalone run at tt on commit a3e34ed (`benches/model.py --corner tt --jobs 2`) took band 26 and fine 110 from its own fit, where the ring ran at 4.6951 GHz on this deck. Its noise budget gave the same coefficients as the standalone bench within 1.3%: c = 3.82e-17 s (bank switches 2.50e-18 s), converged at 16 points (0.30% to 32, 0.24% from 32 to 64), a flicker corner of 0.86 MHz, L(1 MHz) = −88.1 dBc/Hz, a ring power of 1.217 mW and a figure of merit of −160.6 dBc/Hz (−163.3 from the white part). The pair in lock at N = 15 runs at 10.8 MHz in the model. All figures are estimates.

| Source at N = 15 (estimate) | Through | ps rms | Share |
|---|---|---|---|
| DCO, white FM (ring cells and bank switches) and flicker | 1 − H | 0.695 | 86.4% |
| sigma-delta, 0.287 ps open loop at 1.172 GHz | 1 − H | 0.129 | 3.0% |
| TDC quantization and limit cycle, the model's residual with its spectrum (0.628 ps a reading without the probe) | H | 0.234 | 9.8% |
| TDC device noise, 184 fs | H | 0.058 | 0.6% |
| reference, −157.1 dBc/Hz | H | 0.040 | 0.3% |
| total, `jitter_rms_ps` | | 0.748 | |

The model with no noise at all settles into its limit cycle with an error of 0.389 ps rms, and its output moves by 0.349 ps rms between 10 kHz and 100 MHz. With the noise in, that motion is part of the TDC's residual, whose spectrum the budget takes from the model's own run, so it is counted there and not again.

The check against the model's own noisy run (8 lanes of 65,536 cycles without the probe, every source injected, seed 7): its output at the fb edges gives 0.756 ps in the band, and 0.792 ps with the DCO's flicker added through 1 − H. The budget gives 0.778 ps with the sigma-delta folded at the reference rate as the model samples it, 1.8% below the model's own figure, and 0.748 ps with the sigma-delta at its own clock, which is the figure taken.

| Noise deck in the model bench at tt (a3e34ed) | CPU (s) |
|---|---|
| `tdc_noise`, `tdc_edge` | 0, 3 |
| `period` | 65 |
| `isf` | 523 |
| `noise`, `noise_cap` (64 points) | 17, 77 |
| together | 685 |
| the model's noise runs and the jitter (`jitter`) | 38 |

## Bench

`model/noise_budget.py` runs at one corner, from signoff's environment or standalone (`make noise` runs tt and writes the plot, whose footer line names its run: commit, corner and source). Its runs go one after the other, one ngspice thread each, except `noise` and `noise_cap`, which run side by side, and it prints the CPU time of each run. The model bench writes its own phase-noise plot into its run folder, with the model's transfer at N = 15 in place of the linear loop (Model bench, Plots).

| Run | Deck | CPU at tt (c9149ff) |
|---|---|---|
| `search0` | code search, 9 codes, 1 ps steps | 203 s |
| `period` | the ring at the searched code, 12 periods (from 6dd5a77) | about 47 s (model bench) |
| `tdc_noise`, `tdc_edge` | TDC tap at its trip point; the edge from `.ic` | 0 s, 3 s |
| `isf` | 30 kicks, 28 ns, 1 ps steps | 585 s |
| `noise`, `noise_cap` | 64 bias points, `.noise` over the band and at 7 harmonics without the phase buffers; `.ac` with the one on ph0 | 14 s, 63 s |
| `fit_tdc` | the loop bench's TDC fit | 151 s |
| total | | 1020 s |

The 64-point run costs 77 s at tt (`noise` and `noise_cap`), against about 9 s for 16 points at commit 4412dde, before the second `.noise` at the harmonics; without destroying each point's plots the noise deck took 170 s (failure note "Noise deck slowed with every bias point it kept"). We keep the 64 points at every corner, so that the convergence is shown at each, for about 70 s more than 16 points. In the model bench the search and the TDC fit are left out.

The CPU times are those of each ngspice process, with other runs sharing the machine (a load of about 9 on 8 cores in the run above), so the kick run took 585 s against 438 s in the run of ca9cf74 with the same deck. The search shifts its bands and runs again, at most twice more, when none of its three bands holds the target. The capacitance deck's operating points print singular-matrix warnings inside gmin stepping at some bias points (18 at tt, from the phase buffer's inner nodes), and every analysis then completes. Any error, a stepping that fails through to source stepping's end, a missing result or a vector that is not available fails the bench.
