# Settled test could not fail inside the TDC's first code (DR22)

The settling run counted as settled when the integrator moved less than 0.05 LSB over the last 16 updates and their errors stayed within ±10 ps. Inside the first code the logic reads d = ±1, so the integrator moves by Ki an update at most, 16 · 3/2^10 = 0.047 LSB at tt and 16 · 5/2^11 = 0.039 LSB at ss, under the bound whatever the loop does. In the CI run of e4aef0a the ss settling run (36 cycles) passed while its last 16 errors fell from -2.3 to -8.3 ps, all on one side. The loop model at the ss fit and gains (t_fine 406.4 fs, t_tdc 7.78 ps, Kp 15/2^7, Ki 5/2^11) with the integrator 0.2 LSB off passes that test after 17 cycles while the error walks 0.3 ps a cycle.

Cause: a bound on the word's movement alone cannot tell a walk inside the first code from a limit cycle. A second cause showed at ss: the model's 40 ps first-wavefront skew gave a first error of 57.5 ps there (279.8 ps with the skew against 222.3 ps without, model restart fit of the settling deck), so the settling run started 17 ps later than the loop model assumed, and the model's preset (excess 0.06 LSB) needs 101 cycles from 56.5 ps under the new test.

Fix: the settled test (`settle_window` in the loop model, used by the model's count and by the bench) asks over the 16 updates that the logic's readings take both signs, that the errors' straight-line trend is under 0.1 ps a cycle, that the word moves less than 0.05 LSB and that each error is within ±10 ps. The model restart fit runs with the 40 ps skew, and the settling run moves its reference by that fit's first error less 40 ps, so it starts 40 ps late at every corner. The model picks the preset and the length with the new test and the fit's first reading; a run that ends unsettled runs once more, twice as long.

Result (`signoff sim` of commit 3c0dd05 at ss; model oscillator and divider with the transistor pfd_tdc, retime and freqdet): start error 38.9 ps, preset excess 0.18 LSB, 56 cycles. The test fails on the windows ending at cycles 20 to 36 (readings all late to cycle 26; trend -0.21 ps a cycle at cycle 36) and passes from cycle 40 on: 5 late and 11 early readings over cycles 36 to 52, trend +0.041 ps a cycle, word +0.015 LSB, errors within 1.4 ps, mean +0.22 ps, integrator 106.664 at cycle 52 (the 100-cycle run of the old start settles at 106.669). The settling run took 1777 s of CPU against 1046 s for 36 cycles (attempt 17 of the note on the loop bench's CPU).
