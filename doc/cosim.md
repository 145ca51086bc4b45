# snipe_ctrl in ngspice through d_cosim

The harness `rtl/cosim/snipe_cosim.sv` wraps `snipe_ctrl` for the XSPICE `d_cosim` model. It is compiled by Verilator through `ngspice vlnggen` into one shared library per run, with the run's settings as Verilog parameters. After reset it writes the registers itself and, if asked, starts the loop in manual mode, so a deck only drives clocks, reset and the analog readings.

## Building a run

From Python (the loop bench imports `lib/snipe_cosim.py`, with `lib` on `PYTHONPATH` as the Makefile sets it):

```python
import snipe_cosim as cosim

library = cosim.build_cosim("build/cosim/example", n=10, band=52,
                            fine_word=cosim.fine_word(63.40625),
                            kp_m=3, kp_s=4, ki_m=7, ki_s=10, start=True)
deck_text += cosim.instance_lines(library, nodes={"clk": "ref"})
```

`build_cosim(out_dir, n, band, fine_word, kp_m, kp_s, ki_m, ki_s, start=True)` empties `out_dir`, builds there and returns the path of `snipe_cosim.so`. It raises on a setting out of range or a failed build (the Verilator log is `out_dir/build.log`). A build takes about 8 s. `fine_word(code)` turns a fine code with fraction into the integrator word (7 integer and 15 fraction bits), and a word read back from the debug frame can be passed on unchanged.

From the shell, the same build is

    python3 lib/snipe_cosim.py build/cosim/example --n 10 --band 52 --fine 63.40625 --kp 3 4 --ki 7 10

and underneath it runs, in the output folder,

    HOME=$PWD/home ngspice vlnggen -- --top-module snipe_cosim -GN=10 -GBAND=52 -GFINE_WORD=2077696 \
        -GKP_MANT=3 -GKP_SHIFT=4 -GKI_MANT=7 -GKI_SHIFT=10 -GSTART=1 \
        $ROOT/rtl/cosim/snipe_cosim.sv $ROOT/rtl/snipe_ctrl.sv $ROOT/rtl/snipe_pi.sv $ROOT/rtl/snipe_sd.sv

vlnggen names its output after the first `.v` source and finds none, so it writes `.so`, which `build_cosim` renames to `snipe_cosim.so`. `make rtl` builds the default harness (N = 10, band 64, fine 64.0, start) into `build/rtl/cosim/`.

| Parameter | Range | Register written |
|---|---|---|
| `N` | 8 to 15 | RATIO |
| `BAND` | 0 to 127 | MANUAL |
| `FINE_WORD` | 0 to 127·2^15 | MANUAL (integer part) and MANFRAC (15 fraction bits) |
| `KP_MANT`, `KP_SHIFT`, `KI_MANT`, `KI_SHIFT` | 0 to 15 | GAIN and LOCKGAIN, K = mantissa · 2^-shift fine LSB per half-step of d, which the logic scales by 10/N (SNIPE registers) |
| `START` | 0 or 1 | CTRL (enable and manual mode always, start if 1) |

## Pins

`instance_lines(library, name="ctrl", nodes=None, vdd="{vdd}", delay="10p", edge="12p")` returns the adc_bridge, d_cosim and dac_bridge lines. Inputs are read at vdd/2 with 1 ps bridge delays, the outputs swing from 0 to `vdd` with 12 ps edges, and `delay` is the clock-to-output delay of the logic. Analog node names default to the pin names below, and `nodes` renames any of them. The vectors are listed most significant bit first, which is the order that d_cosim takes its pins in.

| Vector bits | Input pin | | Vector bits | Output pin |
|---|---|---|---|---|
| in[22] | `clk` (the reference) | | out[31:25] | `band6` .. `band0` |
| in[21] | `clk_sd` | | out[24:18] | `fine6` .. `fine0` |
| in[20] | `rst_n` | | out[17:14] | `n3` .. `n0` |
| in[19:4] | `tdc15` .. `tdc0` | | out[13] | `arm` (fd_arm) |
| in[3] | `sign` (tdc_sign) | | out[12] | `mode` (fd_mode) |
| in[2] | `fast` (fd_fast) | | out[11] | `enable` (pfd_enable) |
| in[1] | `in_window` | | out[10] | `locked` |
| in[0] | `valid` (fd_valid) | | out[9:8] | `slot1`, `slot0` |
| | | | out[7:0] | `dbg7` .. `dbg0` |

The output vector is held to 32 bits because the vlnggen shim shifts a 32-bit integer to pick each bit, so the bits of a wider port come out wrong (seen in a 40-bit test). The sources carry `timescale 1ns / 1ps`, and the harness has no delays, so it is built without `--timing` and the model only steps on input events. The shim also frees its Verilator context at the end of set-up, so the harness keeps clear of system tasks that use it (`$time`, `$display`, `$finish`).

## Timing of a run

Edges are counted as rising reference edges after `rst_n` rises, r1 being the first. The logic only counts edges, so a deck may run the edges up to r9 at a shorter period to save time, as long as freqdet's restart (r9 to r10) still sees a few DCO cycles.

| Edge | Event |
|---|---|
| r1, r2 | reset synchroniser |
| r4 to r8 | writes of RATIO, GAIN, MANUAL, MANFRAC, CTRL (`n` changes after r4) |
| r8 | start: `band` and the preset load, `arm` rises |
| r9 | write of LOCKGAIN with the GAIN word, so the harness runs one pair before and after lock |
| r9 | freqdet sees `arm` (its edge k), `arm` falls |
| r11 | release (k + 2), `enable` rises |
| r12 | first compared reference edge (k + 3), whose reading the logic does not take (SNIPE design review, DR36) |
| falling edge after r13 | first TDC sample and PI update |

Each PI update is made on a falling reference edge and reaches `fine` two to three `clk_sd` cycles later, through the toggle synchroniser (4.2 to 5.4 ns after the measured edge at N = 10). The preset reaches `fine` in the same way, shortly after r8. `locked` rises at the 64th consecutive update with taps ≤ 2, and `mode` rises with it and stays high until loss of lock or a new start, even when `locked` falls again.

A run always goes through this sequence, so the loop closes after a restart of the ring and divider on r11. A deck that resumes from a settled state without a restart can leave freqdet's `arm` input low: the logic then still raises `enable` after r11 and runs the PI from the preset, while the ring keeps its initial state.

## Debug frame

The settled state is read from the `slot` and `dbg` pins. At every rising edge where `slot` wraps to 0 the harness takes a snapshot, and shows it one byte per reference cycle, most significant byte at slot 0.

| Frame bits | Contents |
|---|---|
| [31:10] | integrator word, 7 integer and 15 fraction bits |
| [9:3] | last d (two's complement, half-steps) |
| [2:0] | sequencer state (5 = loop running) |

The snapshot holds the integrator after the update of the falling edge just before the slot-0 edge, and the d of that update. `decode_frames(samples)` takes the outputs sampled at each falling reference edge (a list of dicts of pin name to 0 or 1) and returns each whole frame with its starting cycle. To hand a settled state on, the next run is built with `fine_word` set to that integrator word.

## Known answer

The d_cosim path itself was first checked with a 3-bit counter built the same way, clocked at 312.5 MHz from an ideal pulse source: every bit toggled once per expected edge, 17 ps after the clock (1 ps bridge, 10 ps model delay, half of a 12 ps edge), with no glitch.

The cosim bench, `benches/cosim.sp`, runs the harness with a fixed TDC reading (3 taps, fb late, so d = +7) and checks the sequence, the bit order of every output and the integrator's slope. Its figures are printed by `benches/cosim.py`. The deck sets `abstol=1e-10`, without which the three kit buffers hold trap near 1 ps steps: at tt the bench took 425 s of CPU at commit 085d7fd and 54 s with it at commit 33b3b91 (`signoff sim` at tt, errors = 0 in both, fine-mean error −0.0072 and −0.0071 LSB). It prints its CPU time as `cpu_s`.

## Lock-time harness

`snipe_lock_cosim.sv` is the variant that the lock-time model uses. It writes RATIO and GAIN, leaves LOCKGAIN at its reset value, starts a search (CTRL = 0x0003) two edges later, stores the code set into set 0 (CTRL = 0x0081) `STORE_CYCLE` reference cycles after that start, and starts a reload of set 0 (CTRL = 0x0007) at `RELOAD_CYCLE`. It also holds the event model of freqdet's sequence and race, so that the deck only has to supply the analog readings.

`build_lock_cosim(out_dir, n, kp_m, kp_s, ki_m, ki_s, store_cycle, reload_cycle)` builds it, and `instance_lines(..., inputs=cosim.LOCK_INPUTS, outputs=cosim.LOCK_OUTPUTS)` joins it to a deck.

| Vector bits | Input pin | | Vector bits | Output pin |
|---|---|---|---|---|
| in[22] | `clk` | | out[28:22] | `band6` .. `band0` |
| in[21] | `clk_sd` | | out[21:15] | `fine6` .. `fine0` |
| in[20] | `rst_n` | | out[14:11] | `n3` .. `n0` |
| in[19:4] | `tdc15` .. `tdc0` | | out[10] | `restart` |
| in[3] | `sign` | | out[9] | `hold` |
| in[2] | `in_window` | | out[8] | `mode` |
| in[1] | `fb_div` | | out[7] | `enable` |
| in[0] | `ref_race` | | out[6:4] | `locked`, `lol`, `cal_fail` |
| | | | out[3:0] | `state3` .. `state0` |

freqdet's model follows the architecture, Operation: `restart` rises at the edge k that sees `fd_arm`, `hold` at k + 1, and both fall at k + 2. The race is decided at the first rising edge of `ref_race` after edge k + 3, and `fd_fast` is high when the divider's first output edge after the release came before it. `ref_race` is the reference delayed by the replica delay, so that the race compares N DCO periods with one reference period. The harness has no notion of time, so the race is resolved to the order of the two bridge events, which is within one time step.
