# Model: no LOCKGAIN keeps 8 to 12 MHz with the DCO noise halved and doubled

The pair in lock was chosen at tt with the fixed probe (σ/4 of the unprobed σ) on the fits of a standalone model bench run of commit 8cb83f6, with the model of commit eaf2eec (6 seeds of 32768 cycles, N = 10, model). No pair whose scaled terms are whole integrator units keeps the N = 10 bandwidth inside 8 to 12 MHz with the DCO's white FM power both halved and doubled.

| LOCKGAIN | bw, DCO noise halved (MHz) | bw as measured (MHz) | bw, doubled (MHz) | σ halved, as measured, doubled (ps) |
|---|---|---|---|---|
| Kp 1/2^4, Ki 1/2^10 (0x141A, chosen) | 19.58 | 10.75 | 5.70 | 0.60, 0.86, 1.37 |
| Kp 1/2^4, Ki 3/2^11 | 19.28 | 11.20 | 6.09 | 0.60, 0.86, 1.38 |

Pairs tried at the measured noise, Ki 1/2^10 unless stated: Kp 7/2^7 8.06 MHz, 15/2^8 9.17 MHz, 9/2^7 13.24 MHz, and the pair before, Kp 11/2^7 with Ki 1/2^9, 20.47 MHz, which misses the 8 to 12 MHz row as DR14 found.

Cause: in lock the TDC acts as a sign detector of gain √(2/π)/σ, so the bandwidth goes as Kp/σ, while σ is mostly the DCO's noise left by the loop, about c/Kp. The bandwidth then goes about as Kp²/c: a 4:1 range of c gives a 4:1 range of bandwidth (5.7 to 19.6 MHz here), against the 1.5:1 of the 8 to 12 MHz row, and one step of the Kp mantissa moves it by about 30%.

Open: a gain word cannot do it. The bandwidth stops following the noise only if the detector's gain does not follow σ, for example with a TDC step well below σ near zero, or a dither of known amplitude at the TDC's input. The bench prints the bandwidth with the noise halved and doubled at every N.
