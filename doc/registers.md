# SNIPE registers

The register block of `snipe_ctrl` is a 16-bit synchronous bus in the reference domain. A write is taken at the rising edge of `clk` where `reg_we` is high, and `reg_rdata` shows the register at `reg_addr` without a clock. Bits not listed read as zero, and writes to them are ignored.

| Address | Name | Access | Bits | Field | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | read/write | 0 | enable | 0 |
| | | write 1 | 1 | start (reads 0) | |
| | | read/write | 3:2 | mode: 0 search, 1 reload, 2 manual (3 is refused) | 2 |
| | | read/write | 6:4 | set index for store and reload | 0 |
| | | write 1 | 7 | store (reads 0) | |
| 1 | RATIO | read/write | 3:0 | N, 8 to 15 (a write outside is refused) | 10 |
| 2 | GAIN | read/write | 15:12 | Kp mantissa | 3 |
| | | | 11:8 | Kp shift | 4 |
| | | | 7:4 | Ki mantissa | 7 |
| | | | 3:0 | Ki shift | 10 |
| 3 | STATUS | read | 0 | locked | 0 |
| | | read, write 1 to clear | 1 | lol (sticky) | 0 |
| | | read | 2 | cal_fail, cleared by the next start | 0 |
| | | read | 3 | busy (not IDLE and not FAIL) | 0 |
| | | read | 7:4 | sequencer state | 0 |
| | | read, write 1 to clear | 8 | refused (sticky) | 0 |
| 4 | CODES | read | 6:0 | band in use | 64 |
| | | | 13:7 | fine code in use: the search register during a search, else the integer part of the PI code | 64 |
| 5 | MANUAL | read/write | 6:0 | band for manual mode | 64 |
| | | | 13:7 | fine code for manual mode, integer part | 64 |
| 6 | LOCKCFG | read/write | 7:0 | lock count, 1 to 255 updates with taps ≤ 2 | 64 |
| | | | 11:8 | loss-of-lock count, 1 to 15 updates with taps > 2 (clears `locked`) or cycles outside the window (sets `lol`) | 4 |
| 7 | MANFRAC | read/write | 14:0 | fine code fraction for manual mode (bits 14:10 reach the sigma-delta, 9:0 are guard bits) | 0 |
| 8 | SET_INDEX | read/write | 2:0 | code set shown by SET_CODES, SET_GAIN and SET_RATIO | 0 |
| | | read | 15:8 | filled flag of each set, bit 8 + i for set i | 0 |
| 9 | SET_CODES | read/write | 6:0 | band of the selected set | 64 |
| | | | 13:7 | fine code of the selected set | 64 |
| 10 | SET_GAIN | read/write | 15:0 | gains of the selected set, as in GAIN | 0x347A |
| 11 | SET_RATIO | read/write | 3:0 | N of the selected set, 8 to 15 (a write outside is refused) | 10 |

The gains are K = mantissa · 2^-shift, in fine LSB per half-step of the TDC reading d. For example GAIN = 0x347A gives Kp = 3/16 and Ki = 7/1024.

## Starts

A start is a write to CTRL with enable and start set, and its mode and set index in the same write.

| CTRL value | Start |
|---|---|
| 0x0003 | search with the N and gains in RATIO and GAIN |
| 0x0007 + 16·i | reload of set i |
| 0x000B | manual, from MANUAL and MANFRAC, which must be written first |

A start while the loop runs begins the sequence again. Writing enable = 0 returns the sequencer to idle and lowers `fd_arm` and `fd_close` at once and `pfd_enable` on the next falling edge. A reload copies the set's gains and ratio into GAIN and RATIO, so both read what the loop uses.

## Code sets

A set holds band, fine code, gains and ratio (34 bits). It can be filled in two ways. A store (CTRL bit 7, with enable kept as it is, for example 0x00B1 to store into set 3 while a search-mode loop runs) copies the band in use, the integer part of the integrator (the search register during a search), GAIN and RATIO into the set named in the same write. A store in the same write as a start takes the values from before the start. A set can also be written directly: SET_INDEX selects it, and writes to SET_CODES, SET_GAIN and SET_RATIO change its fields. A write to SET_CODES marks the set as filled. A reload of a set that was never stored or written since reset is refused.

## Refused writes

A write is refused, and changes nothing but the refused flag in STATUS, when it is

- RATIO or SET_RATIO with a value outside 8 to 15 (the whole 16-bit word is compared),
- LOCKCFG with a zero count,
- CTRL with mode 3,
- CTRL starting a reload of an empty set.

The refused flag stays set until a write to STATUS with bit 8 set.
