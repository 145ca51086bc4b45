# SNIPE loop model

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
