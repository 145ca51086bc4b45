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
| `divider`, `retime` | TSPC ÷2/3 prescaler, swallow counter, synchronous restart, ÷4 `clk_sd`; one flop that resamples the divider output on a DCO phase (ph7 in the divider bench, ph5 in the core: see the divider page) | [doc/divider.md](doc/divider.md) |
| `pfd_tdc` | flip-flop PFD with a delayed reset, 16-tap inverter-line TDC with a sign arbiter | [doc/pfd_tdc.md](doc/pfd_tdc.md) |
| `freqdet` | release sequencer and hold driver, one-cycle race with replicas of the release path and the divider output, sense-flop window pair | [doc/freqdet.md](doc/freqdet.md) |
| `snipe_ctrl` | TDC decode, PI filter, sigma-delta on `clk_sd`, start sequencer, band and fine searches, eight code sets, lock and loss of lock, calibration failure, registers | [doc/snipe_ctrl.md](doc/snipe_ctrl.md), [doc/registers.md](doc/registers.md) |
| loop | reference-cycle model, Verilog-A oscillator and divider, two-run loop bench | [doc/loop.md](doc/loop.md), [doc/bringup.md](doc/bringup.md) |
| model | block fits, loop in lock with the TDC staircase and injected noise, lock time through d_cosim, noise budget | [doc/model.md](doc/model.md), [doc/noise.md](doc/noise.md) |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 7a63caa, through `signoff run`, and from the schematic (transistors) unless it says model. A dash means that the bench gave no figure at that corner, and the reason is given below the table or in `signoff/pending`. The run ended SIGNOFF FAIL, only because the loop bench's ff stop left two rows (deterministic jitter and model agreement) without a figure at ff that were not yet listed; they are listed in `signoff/pending` since, with no other change, so the same run now ends SIGNOFF OPEN. The faults were caught 2 of 2, 25 of 52 spec items passed, and pytest passed 322 tests.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency, band 127 at fine 127 (GHz) | 1.355 | 0.835 | 2.226 | ≤ 2.5 | `dco` |
| DCO highest frequency, band 0 at fine 0 (GHz) | 11.90 | 7.93 | 17.40 | ≥ 4.6875 | `dco` |
| least adjacent-band overlap (%) | 3.39 | 3.44 | 3.36 | ≥ 1 | `dco` |
| same three with doubled wire loads | 1.335, 9.99, 3.02 | 0.823, 6.57, 3.05 | 2.194, 14.91, 2.99 | as above | `dco`, wscale 2 |
| divider count, clk_sd and retime errors, N = 8 to 15 at 4.6875 GHz | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | `divider` |
| retime setup, hold margin (ps) | 114.9, 93.2 | 79.5, 125.5 | 137.6, 72.3 | ≥ 30 | `divider` |
| divider replica error (ps) | 0.35 | 0.54 | 0.52 | ≤ 2 | `divider` |
| TDC step, range (ps) | 5.62, 88.8 | 7.21, 115.6 | 4.63, 70.9 | ≤ 8, ≥ 64 | `tdc` |
| TDC DNL (LSB), missing codes | 1.00, 1 | 0.75, 0 | 1.02, 1 | ≤ 0.5, 0 | `tdc` |
| TDC bubbles, outputs still moving after 300 ps | 0, 0 | 1, 6 | 0, 0 | 0, 0 | `tdc` |
| window errors; early, late window edge (ps) | 0; 38.7, 41.3 | 0; 43.5, 42.6 | 0; 36.1, 39.9 | 0; 32 to 48 | `window` |
| release start errors; tap error (ps) | 0; 22.8 | 0; 33.8 | 1; 14.0 | 0; ≤ 8 | `release` |
| detector cases with a wrong sign, of 4; worst start offset (ps) | 0; 6.3 | 1; 21.1 | 0; 13.5 | 0; ≤ 8 | `detector` |
| snipe_ctrl through d_cosim, known-answer errors | 0 | 0 | 0 | 0 | `cosim` |
| RTL unit, closed-loop and logic bench failures, unknown outputs after reset | 0, 0, 0, 0 | | | 0 | `logic` (Icarus) |
| settling run: compared cycles, last 8 PFD errors (ps) | 36, -0.5 to +1.3 | 36, -6.6 to -5.1 | 56, -0.0 to +1.0 | ±10 | `loop`, model oscillator and divider |
| settling run: integrator drift over the last 16 cycles (LSB), mean error over them (ps) | -0.041, +1.80 | +0.020, -4.65 | +0.009, +0.76 | < 0.05 | `loop`, model oscillator and divider |
| transistor run started in lock, PFD error over cycles 1 to 10 (ps) | -0.4 to +2.4 | -1.5 to +1.2 | – | ±10 | `loop` |
| transistor run start error (ps), drift (ps a cycle) | -0.11, 0.37 | -0.33, 0.19 | – | ±4, 0.5 | `loop` |
| loop locked on transistors | 1 | 1 | – | 1 | `loop` |
| deterministic jitter, TIE of ph0 over cycles 1 to 10 (ps pp) | 1.72 | 2.37 | – | ≤ 5 | `loop` |
| model agreement on a 40 ps reference step (%) | 3.7 | 12.8 | – | ≤ 20 | `loop`, transistors and model |
| transistor deck | 1603 devices | | | | `loop` |

The loop locks on transistors at tt and ss. The settling run now starts from the model deck's own restart fit and runs until its integrator has settled, and the retime's output pair (`snp_div_fbbuf`) drives fb with an edge like the reference's, so the PFD decides within 1.5 ps of zero at tt and ss (see the loop page). At ff the settling run settles, but the transistor run stops on a collapsed time step at 16.85 ns since the new output pair went in, so the loop rows have no ff figure (see the note on the ff transistor run). At ss the detector reads fast for N = 15 with the DCO slow.

The loop bench's gains come from the loop model fitted at each corner: Kp 9/2^6 and Ki 3/2^10 at tt for 9.3 MHz and ζ 1.19 (linear model), written into both of the logic's gain pairs. The logic runs a second pair, LOCKGAIN (Kp 11/2^7, Ki 1/2^9 at reset), from the first lock until `lol` or a new start, and scales both pairs by 10/N ([doc/registers.md](doc/registers.md)). The model bench (`make model`, [doc/model.md](doc/model.md)) fits the blocks on transistors at its corner, measures the noise budget's sources ([doc/noise.md](doc/noise.md)), runs the behavioural loop with `snipe_ctrl` through d_cosim for the lock times, and runs the loop in lock with the measured TDC staircase, the logic's pairs, the latency at each N and the measured noise for bandwidth, peaking and jitter. It is run standalone and is not yet in the sign-off, whose run is at CI's time limit; at ff it passes its noise decks and stops where the loop in lock's sigma and transfer do not settle in 8 runs. Phase spacing, power and the logic's flow are not built yet and stand in `signoff/pending`.

| Figure (model bench, standalone runs of commits 79d5bec at tt and 240d468 at ss) | tt | ss | Limit | Source |
|---|---|---|---|---|
| lock time with both searches, worst of N = 8, 10, 15 (µs) | 0.566 | 0.592 | ≤ 2.0 | model |
| lock time from a stored set, worst of N = 8, 10, 15 (µs) | 0.397 | 0.394 | ≤ 1.0 | model |
| bandwidth at N = 10 (MHz) | 10.24 (linear model 5.67) | (11.88, row at tt only) | 8 to 12 | model |
| bandwidth, worst over N = 8 to 15 (MHz) | 11.42 | 13.38 | ≤ 31 | model |
| peaking, worst over N (dB) | 0.99 | 0.94 | ≤ 2 | model |
| random jitter, 10 kHz to 100 MHz at 4.6875 GHz (ps rms) | 0.733 | 1.101 | ≤ 5 | estimate |
| model bench CPU, in all and longest chain (s) | 2674, 1019 | 1904, 747 | | |

In lock the error's σ is 1.3 ps at tt and 1.9 ps at ss, inside the first tap edges, so the TDC acts nearly as a sign detector and the loop runs at about twice its linear design (the second design review, DR11); the pair in lock brings the bandwidth back to 10 MHz.

### Run time

The whole `.ci/run` of commit 7a63caa took about 80 minutes on this machine: the spec check 4422 s and the faults 238 s, with every bench started at once. It is shorter than a full run, since the ff loop bench stopped in its first transistor run; the ff transistor runs took 794 and 2460 s of CPU in the run of commit 10e1be0, which took 123 minutes here. The CPU times below are as the benches print them, with the whole sign-off sharing eight cores; the CPU budget of a sign-off run (400 CPU-minutes) is missed, as the failure notes on the sign-off's run time and the loop bench's CPU share record.

| Bench | CPU time |
|---|---|
| `loop`, longest chain of runs (`cpu_chain_s`) | 1790 s (tt), 1473 s (ss), – (ff) |
| `loop`, runs at tt | fits 144, 93, 123 and 19 s side by side, model restart fit 156 s, settling 974 s, transistor restart fit 434 s, transistor 1109 s and 1119 s |
| `dco`, longest of its four runs | 381 s (tt), 339 s (ss), 347 s (ff); 450, 396 and 405 s with doubled wires |
| `detector`, longest chain and all runs | 594 and 1509 s (tt), 532 and 1422 s (ss), 443 and 1407 s (ff) |

The deck benches (`divider`, `tdc`, `window`, `cosim`) and `release` print no CPU time; the last bench, the dco sweep at a lowered priority, ended about 75 minutes into the run. The deck benches have printed their CPU time (`cpu_s`, `cpu_chain_s`) since; their single-bench runs at tt are on the divider, pfd_tdc, freqdet and cosim pages.

## Running it

The machine needs ngspice 45 with OSDI and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the project's sign-off command (`signoff help`). The build makes a Python environment under `build/venv` with the packages of `requirements.txt`, so on a fresh machine the two commands below do all the set-up.

    make loop
    make check

`make loop` builds everything and runs the closed loop at the typical corner, printing the lock and jitter figures and writing `doc/plots/lock_transient.png`. The plot in the tree is from development runs at tt before the retime's new output pair went in (settling run of commit ddd6dfd, transistor runs of commit 1246904), with both runs settled:

![Lock transient at tt](doc/plots/lock_transient.png) `make model` runs the model bench at the typical corner (lock times, bandwidth, peaking and the jitter estimate), and `make noise` and `make lock` run its noise budget and lock-time model alone. `make check` is the test command: it runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and SIGNOFF FAIL or ERROR means that something failed that is not listed there. `.ci/run` checks that the tools are there, runs `make check` and prints `signoff/pending`.

The benches import the shared module `lib/snipe_bench.py` and the model's code under `model/`, so the Makefile exports `PYTHONPATH=lib:model`; a bench run by hand (`signoff sim signoff/snipe.toml BENCH --corner tt --out build/sim/BENCH`) needs the same in its environment. Every ngspice run of a command bench waits in a machine-wide pool until fewer ngspice processes run than there are cores (`SNIPE_SLOTS` sets another count); the loop bench's runs go first, then the others in order of arrival.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics, kept by hand, and the project's ASAP7 device symbols ([doc/cells.md](doc/cells.md)) |
| `blocks/` | SPICE subcircuits of the blocks and of `pll_core` |
| `rtl/` | `snipe_ctrl`, its Icarus benches and its d_cosim harnesses (`rtl/cosim/`) |
| `model/` | Verilog-A oscillator and divider, reference-cycle loop model, block fits, lock-time model, noise budget |
| `benches/` | the benches, one file each as named in `signoff/snipe.toml`, and the model bench |
| `lib/` | what the benches share (`snipe_bench.py`: corner, runner and run pool, measurements) and the d_cosim harness builder (`snipe_cosim.py`) |
| `scripts/` | the window deck's generator |
| `signoff/` | sign-off configuration, the locked limits, and `pending` |
| `tests/` | tests of our own measurement code, the window deck generator and logic; `cases/` and `faults/` |
| `doc/` | datasheet pages, the design review table, failure notes |
