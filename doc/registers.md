# SNIPE registers

The register block of `snipe_ctrl` is a 16-bit synchronous bus in the reference domain. A write is taken at the rising edge of `clk` where `reg_we` is high, and `reg_rdata` shows the register at `reg_addr` without a clock. Bits not listed read as zero, and writes to them are ignored. This revision has manual mode only, so the search, reload and store fields are held but have no effect yet.

| Address | Name | Access | Bits | Field | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | read/write | 0 | enable | 0 |
| | | write 1 | 1 | start (reads 0) | |
| | | read/write | 3:2 | mode: 0 search, 1 reload, 2 manual | 2 |
| | | read/write | 6:4 | set index | 0 |
| | | write 1 | 7 | store (no effect yet, reads 0) | |
| 1 | RATIO | read/write | 3:0 | N, 8 to 15 | 10 |
| 2 | GAIN | read/write | 15:12 | Kp mantissa | 3 |
| | | | 11:8 | Kp shift | 4 |
| | | | 7:4 | Ki mantissa | 7 |
| | | | 3:0 | Ki shift | 10 |
| 3 | STATUS | read | 0 | locked | 0 |
| | | | 1 | lol (always 0 in this revision) | 0 |
| | | | 2 | cal_fail (always 0 in this revision) | 0 |
| | | | 3 | busy (sequencer not idle) | 0 |
| | | | 7:4 | sequencer state | 0 |
| 4 | CODES | read | 6:0 | band in use | 64 |
| | | | 13:7 | fine code in use, integer part before the sigma-delta | 64 |
| 5 | MANUAL | read/write | 6:0 | band for manual mode | 64 |
| | | | 13:7 | fine code for manual mode, integer part | 64 |
| 7 | MANFRAC | read/write | 14:0 | fine code fraction for manual mode (bits 14:10 reach the sigma-delta, 9:0 are guard bits) | 0 |

The gains are K = mantissa · 2^-shift, in fine LSB per half-step of the TDC reading d. For example GAIN = 0x347A gives Kp = 3/16 and Ki = 7/1024.

A start is a write to CTRL with enable, start and mode = 2 set together (0x000B). It loads band and fine code from MANUAL and MANFRAC, so these must be written first. A start while the loop runs begins the sequence again. Writing enable = 0 returns the sequencer to idle and lowers `pfd_enable` and `fd_arm`.

| State | Value | Meaning |
|---|---|---|
| IDLE | 0 | stopped |
| ARM | 1 | `fd_arm` high, freqdet takes it at the next edge |
| RESTART | 2 | divider held in restart |
| PARK | 3 | ring parked, released after the next edge |
| ENABLE | 4 | PFD enabled, first compared edge next |
| TRACK | 5 | PI loop running |
