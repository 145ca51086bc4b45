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

Development pairs (same runs, model): designing the pair after lock in the z-domain with the staircase's equivalent step at the locked σ gave, at tt, Kp 5/2^5, Ki 7/2^11 with the budget's allocations (9.77 MHz, 16.53 MHz, 1.70 dB) and Kp 3/2^5, Ki 1/2^9 with the smaller noise (9.18 MHz, 17.86 MHz, 1.32 dB). The pair follows the noise. With the measured sources the same rule gave Kp 11/2^7, Ki 1/2^9: 10.27 MHz at N = 10, 19.40 MHz at N = 15, 1.25 dB at N = 8 and 0.679 ps of jitter, applied at every N without scaling.

Fix: the logic runs a second pair in lock, LOCKGAIN (reset Kp 11/2^7, Ki 1/2^9), from the first lock until `lol` or a new start, as the window mode does, and keeps GAIN for the acquisition. Both pairs are scaled by 10/N in sixteenths (20/16 at N = 8 to 11/16 at N = 15), and a code set holds both. The model bench takes the pairs as the logic runs them.

Figures of the fix (model, tt, model bench run on commit 79d5bec, same fits and measured sources; jitter an estimate):

| Gains | bw at N = 10 | worst bw over N | peaking | jitter | lock search, reload |
|---|---|---|---|---|---|
| one pair, Kp 9/2^6 and Ki 3/2^10 at every N (commit 9152272) | 20.02 MHz | 31.93 MHz (N = 15) | 1.11 dB | 0.729 ps | 0.566, 0.387 µs |
| LOCKGAIN Kp 11/2^7, Ki 1/2^9 in lock, both pairs × 10/N (commit 79d5bec) | 10.24 MHz | 11.42 MHz (N = 11) | 0.99 dB (N = 9) | 0.733 ps | 0.566, 0.397 µs |

Every model row is met at tt. The pair is set for tt's σ and staircase and is not yet checked at ss and ff, where σ and the tap edges differ.

The figures of the fix above were measured with a probe as large as σ, which lowers the sign detector's gain (DR14). With a fixed probe of σ/4 the same pair, 0xB719, gives 20.5 MHz at N = 10 (model, tt, commit eaf2eec), and LOCKGAIN is now 0x141A (failure note on the DCO noise range, SNIPE registers, Gains).
