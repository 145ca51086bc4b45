# Model bench: today's gains run too wide when the locked error is small

The loop bench sets Kp and Ki with the linear model, whose TDC gain is 2/t_tdc from the mean step. In lock the error stays within the first taps, and the TDC's gain is that of the measured staircase at the error's σ, which for σ below the first tap edge tends to the sign detector's √(2/π)/σ.

Figures (model, tt, fits of the model bench's run on commit e5e0a12, Kp 9/2^6 and Ki 3/2^10 at every N):

| Noise | σ at N = 10 | bw at N = 10 | bw at N = 15 | peaking |
|---|---|---|---|---|
| budget allocations (DCO 2 ps, TDC 1 ps integrated) | 4.73 ps | 8.48 MHz | 14.13 MHz | 1.81 dB at N = 8 |
| a tenth of the DCO's, TDC 0.3 ps rms | 1.44 ps | 16.80 MHz | 28.53 MHz | 0.97 dB |
| the noise budget's measured sources (DCO c 3.57e-17 s, TDC 184 fs, reference 100 fs), model bench run on commit 9152272 | 1.26 ps | 20.02 MHz | 31.93 MHz | 1.11 dB at N = 14 |

With the budget's allocations the rows are met at tt, but with a tenth of the DCO noise `bandwidth_typical` (8 to 12 MHz) is missed by 4.8 MHz. With the measured sources, which are the product's figures, `bandwidth_typical` is missed by 8.0 MHz and `bandwidth_max` (31 MHz) by 0.9 MHz at tt.

Cause: the gains are designed for a TDC gain that the locked loop has only when σ is about the tap step.

Fix, proposed and not yet in the logic or the loop bench: design the pair after lock in the z-domain with the staircase's equivalent step at the locked σ, and check it in the model over N = 8 to 15. At tt this gives Kp 5/2^5, Ki 7/2^11 with the budget's allocations (9.77 MHz, 16.53 MHz, 1.70 dB) and Kp 3/2^5, Ki 1/2^9 with the smaller noise (9.18 MHz, 17.86 MHz, 1.32 dB). The pair follows the noise. With the measured sources the same rule gives Kp 11/2^7, Ki 1/2^9: 10.27 MHz at N = 10, 19.40 MHz at N = 15, 1.25 dB at N = 8 and 0.679 ps of jitter (development figures of the same run); it is not yet checked at ss and ff.
