# SNIPE

SNIPE is an integer-N all-digital PLL that makes the eight-phase receive clock shared by the lanes of a multi-lane serial receiver. From a 312.5 MHz reference and a divide ratio of 8 to 15 it covers 2.5 to 4.6875 GHz, and its four-stage pseudo-differential ring gives the eight phases 45° apart. Before the loop closes, an adaptive frequency calibration restarts the ring and the divider on a reference edge and races the half-rate reference against the half-rate feedback in a one-cycle frequency detector, and a binary search sets the band code from the sign. The design is pre-layout on the ASAP7 0.7 V FinFET predictive models, at 0.7 V ±5% and -40 to 125 °C.

```
 ref ──┬──────────────┬───────────────────────────┐
       v              v                           v clk
  ┌──────────┐  ┌───────────┐ tdc[15:0], sign ┌─────────────────────┐
  │ freqdet  │  │ pfd_tdc   │────────────────>│ snipe_ctrl (RTL)    │<── register bus
  │ release, │  │ 16 taps   │                 │ PI, sigma-delta,    │──> locked
  │ race,    │  └───────────┘                 │ lock, sequencer     │
  │ window   │        ^ fb                    └─────────────────────┘
  └──────────┘        │                         │band   │fine   │n   │arm, mode
   ^   │ restart  ┌────────┐                    v       v       │    │
   │   │ hold     │ retime │<── ph          ┌──────────────────┐ │    │   ┌───────────┐
   │   │          └────────┘                │ dco: 4-stage ring│────────────>│ phbuf x8  │──> phase[7:0]
   │   └──────────────────────────────────> │ coarse + fine    │ │    │   └───────────┘    200 fF each
   │ fb_div   ┌───────────┐  ph0            │ banks, hold pair │ │    │
   └──────────│ divider ÷N│<────────────────└──────────────────┘ │    │
              │ ÷4 clk_sd │<───────────────────────────────────────┘    │
              └───────────┘
```

The analog blocks are transistors on the kit's BSIM-CMG models: leaf cells are xschem schematics in `cells/`, and the blocks above them are SPICE subcircuits in `blocks/`. The loop logic is synthesisable SystemVerilog in `rtl/`, joined to ngspice through d_cosim. Capacitors and resistors are ideal elements that follow the corner's `cscale` and `rscale`, and every net carries its stated wire load and every drain and source its diffusion load. Nothing is drawn yet on this kit, so doubled wire loads (`wscale = 2`) stand in for layout.

| Block | Contents | Page |
|---|---|---|
| `dco` | four pseudo-differential stages with cross-coupled pairs, 7-bit coarse and 7-bit fine banks on all eight nodes, differential hold pair on stage 1 | [doc/dco.md](doc/dco.md) |
| `phbuf` | tapered inverter chain, one per phase, into the 200 fF lane load | [doc/dco.md](doc/dco.md) |
| `divider`, `retime` | TSPC ÷2/3 prescaler, swallow counter, synchronous restart, ÷4 `clk_sd`; one flop that resamples the divider output on ph7 | [doc/divider.md](doc/divider.md) |
| `pfd_tdc` | flip-flop PFD with a delayed reset, 16-tap inverter-line TDC with a sign arbiter | [doc/pfd_tdc.md](doc/pfd_tdc.md) |
| `freqdet` | release sequencer and hold driver, one-cycle race with replicas of the release path and the divider output, sense-flop window pair | [doc/freqdet.md](doc/freqdet.md) |
| `snipe_ctrl` | TDC decode, PI filter, sigma-delta on `clk_sd`, lock flag, start sequence, registers | [doc/snipe_ctrl.md](doc/snipe_ctrl.md), [doc/registers.md](doc/registers.md) |
| loop | reference-cycle model, Verilog-A oscillator and divider, two-run loop bench | [doc/loop.md](doc/loop.md), [doc/bringup.md](doc/bringup.md) |

## Results

Figures below come from the schematic (transistors) unless they say model, from single development runs of each bench through `signoff sim` at the corner named. The CI run replaces them with its own figures as each bench is run at every corner.

| Figure | Value | Limit | Bench, corner, source |
|---|---|---|---|
| DCO lowest frequency, band 127 at fine 127 | 1.35 GHz | ≤ 2.5 GHz | `dco`, tt, transistors |
| DCO highest frequency, band 0 at fine 0 | 11.9 GHz | ≥ 4.6875 GHz | `dco`, tt, transistors |
| least band overlap | 3.39 % | ≥ 1 % | `dco`, tt, transistors |
| fine gain at 3.125 GHz | 2.49 MHz per LSB (0.080 %) | ≤ 0.1 % | single-code run, tt, transistors |
| divider count errors, N = 8 to 15 at 4.6875 GHz | 0 | 0 | `divider`, tt, transistors |
| TDC step, range | 5.62 ps, 88.8 ps | ≤ 8 ps at ss, ≥ 64 ps at ff | `tdc`, tt, transistors |
| window errors, fb at 0, ±30, ±50 ps | 0 | 0 | `window`, tt, transistors |
| detector wrong signs, ±1 % at N = 8 and 15 | 0 (start offset 6.25 ps) | 0 | `detector`, tt, transistors |
| loop lock on transistors, N = 10 | 1 (development run) | 1 | `loop`, tt, transistors |
| deterministic jitter, TIE of ph0 | 4.6 ps pp (development run) | ≤ 5 ps | `loop`, tt, transistors |
| model agreement on a 40 ps step | 19.7 % (development run) | ≤ 20 % | `loop`, tt, transistors and model |
| loop deck | 1603 devices, 1830 s CPU | | `loop`, tt |

Phase spacing, the model's lock time, bandwidth, peaking and jitter estimate, power, and the logic's flow are not built yet and stand in `signoff/pending`.

## Running it

The machine needs ngspice 45 with OSDI and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). Python 3 with the packages in `requirements.txt` runs the scripts:

    python3 -m pip install -r requirements.txt

`make loop` builds everything and runs the closed loop at the typical corner, printing the lock and jitter figures and writing `doc/plots/lock_transient.png`. `make check` is the test command: it runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

    make loop
    make check

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and SIGNOFF FAIL or ERROR means that something failed that is not listed there. `.ci/run` installs the Python packages, runs `make check` and prints `signoff/pending`.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics, the project's ASAP7 device symbols, and `gen/`, the scripts that write most of the schematics ([doc/cells.md](doc/cells.md)) |
| `blocks/` | SPICE subcircuits of the blocks and of `pll_core` |
| `rtl/` | `snipe_ctrl` and its Icarus benches |
| `model/` | Verilog-A oscillator and divider, reference-cycle loop model |
| `benches/` | block benches and the d_cosim harness |
| `scripts/` | loop bench, shared measurements, schematic writer |
| `signoff/` | sign-off configuration, the locked limits, and `pending` |
| `tests/` | tests of our own measurement code, generators and logic; `cases/` and `faults/` |
| `doc/` | datasheet pages, the design review table, failure notes |
