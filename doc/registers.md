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
| 2 | GAIN | read/write | 15:12 | Kp mantissa, pair until the first lock | 1 |
| | | | 11:8 | Kp shift | 2 |
| | | | 7:4 | Ki mantissa | 1 |
| | | | 3:0 | Ki shift | 6 |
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
| 6 | LOCKCFG | read/write | 7:0 | lock count, 1 to 255 updates with taps ≤ 2; the reset value is chosen with GAIN's reset word (Gains, Acquisition gear) | 40 |
| | | | 11:8 | loss-of-lock count, 1 to 15 updates with taps > 2 (clears `locked`) or cycles outside the window (sets `lol`) | 4 |
| 7 | MANFRAC | read/write | 14:0 | fine code fraction for manual mode (bits 14:10 reach the sigma-delta, 9:0 are guard bits) | 0 |
| 8 | SET_INDEX | read/write | 2:0 | code set shown by SET_CODES, SET_GAIN, SET_RATIO and SET_LOCKGAIN, 0 to 7 (a write outside is refused) | 0 |
| | | read | 15:8 | filled flag of each set, bit 8 + i for set i | 0 |
| 9 | SET_CODES | read/write | 6:0 | band of the selected set | 64 |
| | | | 13:7 | fine code of the selected set | 64 |
| 10 | SET_GAIN | read/write | 15:0 | GAIN of the selected set | 0x1216 |
| 11 | SET_RATIO | read/write | 3:0 | N of the selected set, 8 to 15 (a write outside is refused) | 10 |
| 12 | LOCKGAIN | read/write | 15:0 | pair in lock, fields as in GAIN | 0x141A |
| 13 | SET_LOCKGAIN | read/write | 15:0 | LOCKGAIN of the selected set | 0x141A |

Addresses 14 and 15 read as zero.

The lock and loss-of-lock counts are compared with ≥, so a LOCKCFG write that lowers a count below a running one ends that count at the next update.

The lock count's reset value, 40, has margin against a false lock, a rise of `locked` while the PFD error will still leave ±10 ps: a count has margin when it is at least twice the longest run of updates with taps ≤ 2 that ends before a lock time in the lock runs of the lock-time model at tt, ss and ff and in the loop model's pull-ins (Acquisition gear, below). The lock time does not depend on the count, but the first lock switches the loop from GAIN to LOCKGAIN, so the count sets most of the loop bench's settling run, and it is chosen with GAIN.

## Gains

The register gains are K = mantissa · 2^-shift, in fine LSB per half-step of the TDC reading d. For example GAIN = 0x1216 gives Kp = 1/4 and Ki = 1/64, and LOCKGAIN = 0x141A gives Kp = 1/16 and Ki = 1/1024.

The loop runs GAIN from the closing restart until the first lock of a start, and LOCKGAIN from that lock until `lol` or a new start, exactly while freqdet is in its window mode (`fd_mode`). The first PI update after the edge that sets `locked` uses LOCKGAIN. When the tap rule clears `locked` the loop keeps LOCKGAIN; after `lol` it runs GAIN again, and the next lock returns it to LOCKGAIN. A write to either register takes effect at the next update.

Both pairs are scaled by s(N)/16 with the ratio in RATIO, so the loop gain, which grows with N, stays near its N = 10 value and the bandwidth near 10 MHz at every ratio:

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| s(N) | 20 | 18 | 16 | 15 | 13 | 12 | 11 | 11 |
| s(N)/16 against 10/N | 0% | +1.3% | 0% | +3.1% | −2.5% | −2.5% | −3.7% | +3.1% |

Each gain term is |d| · mantissa · s(N) · 2^-shift / 16, cut toward zero in the integrator's 15 fraction bits and given the sign of d, so both signs of a reading move the code by the same amount. The cut is exact for shifts up to 11; beyond, it drops the low bits of the term. At N = 10 the pairs act as written.

The reset pairs are the product's defaults and give a working loop with no register write. Every bench runs them unchanged at every corner, since a chip has one set of register values.

LOCKGAIN = 0x141A (Kp 1/16, Ki 1/1024) was chosen once, at tt, with the model bench's loop in lock (SNIPE model bench, Bandwidth and peaking): fixed probe of σ/4, the measured TDC staircase and the noise budget's sources, on the fits of a standalone tt run of the bench on commit 8cb83f6. In lock the TDC is nearly a sign detector, so the bandwidth goes about as Kp² over the DCO's noise, and one step of the Kp mantissa moves it by about 30%. Of the pairs whose scaled terms are whole integrator units at every N, with Ki 1/1024, Kp 7/128 gave 8.1 MHz at N = 10, 15/256 gave 9.2 MHz, 1/16 gave 10.4 to 10.8 MHz (two noise draws) and 9/128 gave 13.2 MHz; the pair before, Kp 11/128 and Ki 1/512, gave 20.5 MHz. With Kp 1/16, Ki 1/1024 gave the lower peaking (1.1 dB worst over N, against 1.3 dB for Ki 3/2048), which leaves margin to the 2 dB row at the corners where σ is larger. No bench writes either pair: every bench runs these reset words, the same at every corner, but for the loop bench, whose runs start in lock and run LOCKGAIN, written into GAIN as well.

### Acquisition gear

GAIN = 0x1216 (Kp 1/4, Ki 1/64) and the lock count of 40 are chosen together (SNIPE design review, DR42). GAIN pulls the loop in from the restart offset, at first with the TDC saturated, and it must leave the integrator settled, in its limit cycle, by the time the lock rule switches the loop to LOCKGAIN, since inside the first tap LOCKGAIN moves the integrator by Ki an update only. After `lol` the loop runs GAIN near lock, so GAIN keeps a floor on its linear phase margin. The pair meets every rule of the choice:

| Rule | Bound | GAIN 0x1216, count 40 | Source |
|---|---|---|---|
| worst lock time with both searches, tt, ss, ff | ≤ 0.40 µs | 0.355, 0.352, 0.378 µs | lock-time model |
| worst lock time from a stored set, tt, ss, ff | ≤ 0.25 µs | 0.182, 0.163, 0.234 µs | lock-time model |
| false locks; longest run of updates with taps ≤ 2 before a lock time, tt, ss, ff | 0; at most half the count | 0; 5, 12, 3 | lock-time model |
| false locks; longest such run in the loop model's pull-ins | 0; at most half the count | 0; 12 | loop model (grid) |
| GAIN's linear phase margin, worst over N = 8 to 15 and the three fits | about 40° | 42.2° | loop model (grid) |
| the loop bench's settling run as the bench plans it, tt, ss, ff | about 70 cycles | 69, 67, 69 | loop model (grid) |

The grid below is the output of `scripts/gain_grid.py` (`make gain-grid`), which generates it (366 s of CPU on the tree that ends the window at the run's last update), over twelve GAIN words and four counts, with LOCKGAIN at 0x141A. It runs the reference-cycle loop model (SNIPE closed loop, Model) on the loop bench's block fits of the clean-clone run of b8bed6b, equal to those of the run of 76b0554: t_fine 238.3, 406.4 and 140.6 fs and t_tdc 5.69, 7.78 and 4.60 ps at tt, ss and ff. Each cell gives the loop bench's first settling run at tt/ss/ff as the bench plans it (its own functions: `settling_start`, `lock_settling` and `first_length`, N = 10, the 40 ps start with its ±5 ps spread; a dash where the model does not settle within 200 cycles), then the worst pull-in (cycles until the error stays within ±10 ps, over N = 8, 10 and 15, the three fits, starts of ±300 ps and presets −0.5, 0 and +0.5 LSB from the settled word, the first update held), then the longest run of updates with taps ≤ 2 before that, and the false locks among those 54 pull-ins. The phase margin is that of the linear z-domain loop (TDC gain 2/t_tdc, the latency at each N), worst over N = 8 to 15 and the three fits. A cell marked (met) has a margin of at least 40°, no false lock, a count at least twice its longest run and every settling run within 80 cycles; of those the chosen one, in bold, has the shortest pull-in. All are model figures.

| GAIN | Kp, Ki | PM worst (°) | count 32 | count 40 | count 48 | count 64 |
|---|---|---|---|---|---|---|
| 0x347A | 3/16, 7/1024 | 53.9 | 63/61/-; 101; 65, 8 false | 71/68/192; 80; 22 | 79/76/140; 80; 22 | 95/93/98; 80; 22 |
| 0x3438 | 3/16, 3/256 | 46.9 | 65/61/156; 61; 10 | 69/68/71; 61; 10 (met) | 79/76/102; 61; 10 | 93/93/95; 61; 10 |
| 0x3416 | 3/16, 1/64 | 41.9 | 62/60/149; 73; 22 | 69/69/-; 73; 22 | 76/75/80; 73; 22 (met) | 94/91/96; 73; 22 |
| 0x3437 | 3/16, 3/128 | 32.8 | 62/59/181; 83; 17 | 69/68/-; 83; 17 | 78/76/96; 83; 17 | 93/92/113; 83; 17 |
| 0x127A | 1/4, 7/1024 | 50.0 | 61/59/64; 158; 118, 38 false | 69/67/72; 158; 126, 36 false | 77/75/80; 154; 124, 36 false | 93/91/96; 80; 34 |
| 0x1238 | 1/4, 3/256 | 45.6 | 61/59/199; 104; 77, 4 false | 69/67/124; 61; 18 | 77/75/78; 61; 18 (met) | 93/91/95; 61; 18 |
| 0x1216 | 1/4, 1/64 | 42.2 | 60/59/175; 52; 12 | **69/67/69; 52; 12** | 76/75/78; 52; 12 (met) | 92/91/93; 52; 12 |
| 0x1237 | 1/4, 3/128 | 35.9 | 60/59/130; 52; 11 | 68/67/79; 52; 11 | 76/75/90; 52; 11 | 92/91/94; 52; 11 |
| 0x547A | 5/16, 7/1024 | 43.8 | 60/59/65; 190; 113, 54 false | 68/67/75; 187; 126, 54 false | 76/77/78; 189; 135, 54 false | 92/91/94; 173; 147, 32 false |
| 0x5438 | 5/16, 3/256 | 40.8 | 60/59/155; 146; 119, 36 false | 68/67/99; 139; 120, 28 false | 76/75/85; 132; 115, 10 false | 91/91/93; 61; 27 |
| 0x5416 | 5/16, 1/64 | 38.5 | 60/59/190; 123; 105, 18 false | 68/67/73; 52; 24 | 76/75/77; 52; 24 | 91/91/93; 52; 24 |
| 0x5437 | 5/16, 3/128 | 33.9 | 59/59/61; 42; 15 | 68/66/69; 42; 15 | 75/74/77; 42; 15 | 91/90/93; 42; 15 |

The landscape is irregular at ff, the corner with the smallest fine step: there a switch to LOCKGAIN before GAIN has settled the integrator leaves it walking back at 1/1024 LSB an update, so a count of 32 plans 175 cycles with 0x1216 and 0x347A plans 192 at a count of 40. Words with Ki 7/1024 and a Kp of 1/4 or more lock falsely at the lower counts: their proportional path holds the error in the first taps while the integrator is still short of the frequency, and the error leaves them again. The word before, 0x347A at a count of 64, is the grid's first line: a margin of 53.9°, a pull-in of 80 cycles and settling runs of 95, 93 and 98 cycles as the bench now plans them.

The lock times come from the lock-time model alone, `model/lock_time.py --corner C --race-offset-ps X` with `--jobs 3` at tt and ss and `--jobs 2` at ff, one corner after another, on the tree of commit ce7d51c (the words and counts as above), with its own block fits at the corner and the race offsets of the model bench (+0.59, −2.29 and +2.29 ps; SNIPE model bench, Lock time): at N = 8, 10 and 15 a search, the reload of the stored set into the table as stored and moved ×1.003 and ×0.997, and at N = 8 and 15 a second search with the other sign of the offset. All 14 phases at each corner locked with `cal_fail` and `lol` low. These are model figures on transistor fits; the runs took 546, 523 and 657 s of CPU at tt, ss and ff. The model bench (`signoff sim signoff/snipe.toml model --corner C`, tt on commit b6b22a6, ss and ff on f760150, one corner after another) gave with its own fits:

| Model bench | tt | ss | ff |
|---|---|---|---|
| `lock_search_us`, `lock_reload_us` | 0.352, 0.182 | 0.346, 0.163 | 0.384, 0.230 |
| `false_locks`, `pre_lock_run` | 0, 6 | 0, 11 | 0, 3 |
| `gain_phase_margin_deg` (worst N), floor 40 | 45.7 (8) | 41.3 (8) | 48.5 (8) |
| `cpu_s` | 1201 | 1141 | 1260 |

Every row of the bench was met at its corner but `bandwidth_typical` at ff (7.57 MHz), a row of tt alone, which LOCKGAIN sets and these words do not change. In the logic bench with these words every search at reset and every DR3 case locks (336 ns at every N, 413 to 634 ns for DR3), and the DR4 reloads, 65 codes off, still slip two cycles (SNIPE snipe_ctrl datasheet, Verification). The linear design at N = 10 and tt, 0x963A (Kp 9/64, Ki 3/1024), pulls in too slowly for the DR3 cases at ±32 ps (failure note on the DR3 pull-in).

## Starts

A start is a write to CTRL with enable and start set, and its mode and set index in the same write.

| CTRL value | Start |
|---|---|
| 0x0003 | search with the N and gains in RATIO and GAIN |
| 0x0007 + 16·i | reload of set i |
| 0x000B | manual, from MANUAL and MANFRAC, which must be written first |

A start while the loop runs begins the sequence again. Writing enable = 0 returns the sequencer to idle and lowers `pfd_enable` and `fd_arm`. A reload copies the set's gains and ratio into GAIN, LOCKGAIN and RATIO, so they read what the loop uses.

## Code sets

A set holds band, fine code, both gain pairs and ratio (50 bits). The 10/N scaling is not stored: it follows the set's ratio. A set can be filled in two ways. A store (CTRL bit 7, with enable kept as it is, for example 0x00B1 to store into set 3 while a search-mode loop runs) copies the band in use, the integer part of the integrator (the search register during a search), GAIN, LOCKGAIN and RATIO into the set named in the same write. A store in the same write as a start takes the values from before the start. A set can also be written directly: SET_INDEX selects it, and writes to SET_CODES, SET_GAIN, SET_LOCKGAIN and SET_RATIO change its fields. A write to SET_CODES marks the set as filled. A reload of a set that was never stored or written since reset is refused.

## Refused writes

A write is refused, and changes nothing but the refused flag in STATUS, when it is

- RATIO or SET_RATIO with a value outside 8 to 15 (the whole 16-bit word is compared),
- SET_INDEX with a value outside 0 to 7 (the whole 16-bit word is compared, so the filled flags are written as zero),
- LOCKCFG with either count zero (bits 15:12 are not compared),
- CTRL with mode 3, whatever its other bits,
- CTRL starting a reload of an empty set (a write with start but not enable is no start, and is taken).

A refused CTRL write therefore neither starts nor stores. The refused flag stays set until a write to STATUS with bit 8 set.
