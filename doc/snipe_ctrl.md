# snipe_ctrl datasheet

`snipe_ctrl` is the loop logic of SNIPE. It runs on the reference clock, with the sigma-delta of the fine code on `clk_sd` (f_dco/4). This revision closes the loop from codes given in manual mode. The band and fine searches, the code sets and loss of lock are to follow, and their outputs are driven low meanwhile (`lol` and `cal_fail` are 0). The registers are described in the SNIPE registers document.

## Ports

| Port | Dir | Width | Domain | Function |
|---|---|---|---|---|
| `clk` | in | 1 | | reference clock, 312.5 MHz |
| `clk_sd` | in | 1 | | divider output, f_dco/4 |
| `rst_n` | in | 1 | async | reset, active low, synchronised into each domain on release |
| `tdc` | in | 16 | clk fall | thermometer of the TDC |
| `tdc_sign` | in | 1 | clk fall | 1 when the feedback was late |
| `fd_fast`, `fd_in_window`, `fd_valid` | in | 1 each | clk | frequency detector, unused in this revision |
| `band` | out | 7 | clk | coarse code |
| `fine` | out | 7 | clk_sd | fine code after the sigma-delta |
| `n` | out | 4 | clk | divide ratio from RATIO |
| `fd_arm` | out | 1 | clk | one-cycle request for a freqdet restart |
| `fd_mode` | out | 1 | clk | 0 race, 1 window (set while locked) |
| `pfd_enable` | out | 1 | clk | PFD out of reset |
| `locked` | out | 1 | clk | lock flag |
| `lol`, `cal_fail` | out | 1 each | clk | 0 in this revision |
| `reg_addr`, `reg_wdata`, `reg_we`, `reg_rdata` | | 4, 16, 1, 16 | clk | register bus |

## Operation

A start in manual mode loads the band and the preset fine code with its fraction, and raises `fd_arm` for one reference cycle. freqdet takes the request at the next rising edge (edge k), restarts the divider and parks the ring, and releases both after edge k + 2. `pfd_enable` rises right after edge k + 2, so edge k + 3 is the first that the TDC compares.

The TDC is read on each falling edge of `clk`, 1.6 ns after the rising edge that it measured. With taps the number of ones in `tdc`, the reading is d = s·(2·taps + 1) half-steps, s = +1 when `tdc_sign` is 1. The PI filter updates on the same falling edge, in words with 15 fraction bits:

    I[m] = clamp(I[m-1] - Ki·d[m])
    c[m] = clamp(I[m] - Kp·d[m])

with clamp to 0 ... 127.0 and K = mantissa·2^-shift. A late feedback (d > 0) therefore lowers the code and speeds up the DCO. The integrator starts from the preset, and the first update is made on the falling edge after edge k + 3.

The top 12 bits of c (7 integer, 5 fraction) are written on every falling edge into one half of a ping-pong buffer, and a toggle names the half just written. The `clk_sd` side synchronises the toggle in two flops and takes the word on the next edge, so each half is held for two reference cycles while it is read. This matters at N = 8, where three `clk_sd` cycles are 1.5 reference cycles. A first-order sigma-delta then adds the carry of its 5-bit accumulator to the integer code, so the mean of `fine` is c to 1/32 LSB.

The code that the DCO sees therefore changes 0.5 reference cycle plus two to three `clk_sd` cycles after the edge measured, 4.2 to 5.4 ns at N = 10 (1.3 to 1.7 reference cycles). The loop model must carry this delay.

`locked` is set at the 64th consecutive update with taps ≤ 2 and cleared at the fourth consecutive update with taps > 2. `fd_mode` follows `locked`.

## Verification

| Bench | Run | What is checked | Result |
|---|---|---|---|
| unit bench (Icarus) | `make -C rtl unit`, and pytest `tests/test_rtl_unit.py` | outputs known from reset, decode of taps 0 to 16 both signs, PI values after 10 + 10 updates, clamps at 0 and 127, sigma-delta mean for fractions 1, 16 and 27 of 32, sequence timing, lock set after 64 and cleared after 4 | 92 checks, 0 failed |
| closed loop (Icarus) | the same | event models of DCO (0.08% of f per LSB), divider, freqdet and TDC (5.8 ps taps, 0.3 ns delay); N = 10, 8 and 15, presets 3.4 LSB below to 3.6 LSB above the lock code, start offsets ±20 and ±40 ps; lock within 200 cycles and held, window mode, mean code within 0.15 LSB, settled error within two taps | 20 checks, 0 failed; lock 65 to 103 cycles after release, mean code 0.01 to 0.02 LSB high, settled error 1.3 to 1.5 ps peak |
| cosim known answer (d_cosim, Verilator) | `cosim` bench, `benches/cosim/known_answer.sp` at tt | ratio, band and bit order of every output, arm and enable timing, integrator word at each frame, d, fine mean over 30 cycles within 0.03 LSB | 0 errors at tt, ss and ff, fine mean 0.011 LSB low at each |

Four slips planted in a copy of the RTL (swapped sign, Kp twice too large, a fraction bit moved, lock one update early) were each reported by the unit bench. The closed loop reported the swapped sign in 16 of its 20 checks. The swapped sign is kept as a planted fault in `rtl/faults/loop_sign.patch`.

The closed-loop bench uses gains of Kp = 3/16 and Ki = 7/1024, which are a starting point from the model gain above and not the loop design. Lock 65 to 103 cycles after release is the 64-cycle lock count plus the settling.
