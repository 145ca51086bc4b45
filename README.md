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

Every figure below comes from one run of `.ci/run` on a clean clone of commit cf2c148, through `signoff run`, and from the schematic (transistors) unless it says model. The run ended SIGNOFF OPEN (every failed item is on the pending list): lock PASS, spec 28 of 52 items passed, faults 2 of 2 caught, and pytest passed 431 tests.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency, band 127 at fine 127 (GHz) | 1.355 | 0.835 | 2.226 | ≤ 2.5 | `dco` |
| DCO highest frequency, band 0 at fine 0 (GHz) | 11.89 | 7.92 | 17.40 | ≥ 4.6875 | `dco` |
| least adjacent-band overlap (%) | 3.38 | 3.44 | 3.32 | ≥ 1 | `dco` |
| same three with doubled wire loads | 1.336, 9.99, 3.00 | 0.823, 6.57, 3.05 | 2.194, 14.91, 2.99 | as above | `dco`, wscale 2 |
| divider count, clk_sd and retime errors, N = 8 to 15 at 4.6875 GHz | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | `divider` |
| retime setup, hold margin (ps) | 114.9, 93.2 | 79.5, 125.5 | 137.6, 72.3 | ≥ 30 | `divider` |
| divider replica error (ps) | 0.35 | 0.54 | 0.52 | ≤ 2 | `divider` |
| TDC step, range (ps) | 5.62, 88.8 | 7.21, 115.6 | 4.63, 70.9 | ≤ 8, ≥ 64 | `tdc` |
| TDC DNL (LSB), missing codes | 1.00, 1 | 0.75, 0 | 1.02, 1 | ≤ 0.5, 0 | `tdc` |
| TDC bubbles, outputs still moving after 300 ps | 0, 0 | 1, 6 | 0, 0 | 0, 0 | `tdc` |
| window errors; early, late window edge (ps) | 0; 38.8, 41.4 | 0; 43.5, 42.7 | 0; 36.3, 37.9 | 0; 32 to 48 | `window` |
| release start errors; tap error (ps), every race and bands 0 and 127 | 0; 22.8 | 0; 33.8 | 1; 14.0 | 0; ≤ 8 | `detector` |
| detector cases with a wrong sign, of 4; worst start offset (ps) | 0; 6.3 | 1; 21.1 | 0; 13.5 | 0; ≤ 8 | `detector` |
| snipe_ctrl through d_cosim, known-answer errors | 0 | 0 | 0 | 0 | `cosim` |
| RTL unit, closed-loop and logic bench failures, unknown outputs after reset | 0, 0, 0, 0 | | | 0 | `logic` (Icarus) |
| settling run: compared cycles, last 8 PFD errors (ps) | 36, -0.4 to +0.8 | 36, -8.3 to -5.6 | 44, +0.1 to +1.1 | ±10 | `loop`, model oscillator and divider |
| settling run: integrator drift over the last 16 cycles (LSB), mean error over them (ps) | -0.029, +1.28 | +0.029, -5.45 | -0.035, +0.98 | < 0.05 | `loop`, model oscillator and divider |
| transistor run start error (ps), drift (ps a cycle) | -0.23, 0.21 | -0.32, 0.37 | -0.83, 0.21 | ±4, 0.5 | `loop` |
| loop locked on transistors | 1 | 1 | 1 | 1 | `loop` |
| deterministic jitter, TIE of ph0 over cycles 1 to 10 (ps pp) | 1.86 | 2.41 | 0.64 | ≤ 5 | `loop` |
| model agreement on a 40 ps reference step (%) | 6.3 | 13.4 | 4.3 | ≤ 20 | `loop`, transistors and model |
| transistor deck | 1603 devices | | | | `loop` |

The loop locks on transistors at tt, ss and ff. The settling run starts from the model deck's own restart fit and runs until its integrator has settled, and the retime's output pair (`snp_div_fbbuf`) drives fb with an edge like the reference's (see the loop page). Every loop deck now takes `trtol=0.3` and the KLU solver: with the default trtol the ff transistor restart fit stopped on a collapsed time step at 10.17 ns in the run of 25344e7, so that run gave no loop figure at ff. The settling figures are unchanged to the printed digits, while the transistor restart word moved by 0.08 LSB at tt and 0.18 LSB at ss, and with it the transistor runs' figures against the run of 25344e7: DJ 1.56 to 1.86 ps at tt and 2.69 to 2.41 ps at ss, the gap to the model 1.7 to 6.3% and 9.7 to 13.4%, the drift 0.29 to 0.21 and 0.10 to 0.37 ps a cycle, each inside its limit (the loop page). The loop, dco, tdc, divider, cosim and detector figures are those of the clean-clone run of b2b461f to the last printed digit. The detector bench now also prints the release rows, from the release in each of its races and from two releases of its own at bands 0 and 127, which ran the same waveforms as the release bench of b2b461f (the frequency detector page). The window deck now runs at a 16 ps step limit with chgtol 1e-17, so that the truncation-error control shortens the steps at the edges: its 33 decisions are those of b2b461f at tt and ss, and the placements moved by up to 0.27 ps. At ff the late edge lies within 0.1 ps of the placement at +38.9 ps, which now reads outside, so the late edge moved by one sweep step, from 39.87 to 37.91 ps; a run at a 1 ps limit reads it outside too (37.79 ps), so the new figure is the more accurate one (the failure note on the window step limit). At ss the detector reads fast for N = 15 with the DCO slow.

The loop bench's gains come from the loop model fitted at each corner: Kp 9/2^6 and Ki 3/2^10 at tt for 9.3 MHz and ζ 1.19 (linear model), written into both of the logic's gain pairs. The logic runs a second pair, LOCKGAIN (Kp 11/2^7, Ki 1/2^9 at reset), from the first lock until `lol` or a new start, and scales both pairs by 10/N ([doc/registers.md](doc/registers.md)). The model bench (`make model`, [doc/model.md](doc/model.md)) fits the blocks on transistors at its corner, measures the noise budget's sources ([doc/noise.md](doc/noise.md)), runs the behavioural loop with `snipe_ctrl` through d_cosim for the lock times, and runs the loop in lock with the measured TDC staircase, the logic's pairs, the latency at each N and the measured noise for bandwidth, peaking and jitter. It is run standalone and is not yet in the sign-off, which waits for the chip's gain plan; at ff it passes its noise decks and stops where the loop in lock's sigma and transfer do not settle in 8 runs. Phase spacing, power and the logic's flow are not built yet and stand in `signoff/pending`.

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

The architecture (Run time) gives every bench a CPU budget, so that the whole specification ends inside 100 minutes on the CI machine, and asks for today's benches at 60% of the 866.8 CPU-minutes that the sign-off of commit 085d7fd took, 520 CPU-minutes. Every bench is a command whose ngspice runs wait in a machine-wide pool (`lib/snipe_bench.py`) until fewer ngspice processes run than there are cores, the loop's runs first. The deck benches (`tdc`, `divider`, `window`, `cosim`) are plain decks that `lib/snipe_bench.py deck` builds as the sign-off builds a deck bench's run (the corner's header and cells, the blocks copied in) and runs through the pool. Every bench prints its CPU (`cpu_s`) and its longest chain of runs in sequence (`cpu_chain_s`). The table gives each bench's CPU at each corner from the clean-clone `.ci/run` of commit cf2c148, against its budget, and beside it the same bench at tt on commit 085d7fd, run on this machine with every bench started at once (user time of the whole bench).

| Bench | tt (s) | ss (s) | ff (s) | Budget a corner (s) | tt at 085d7fd (s) | Longest chain, tt, ss, ff (s) |
|---|---|---|---|---|---|---|
| `loop` | 4644 | 3881 | 5764 | 4500 | 6004 | 2090, 1656, 2592 (budget 2400) |
| `dco`, both wire settings | 712 + 787 | 720 + 766 | 670 + 789 | 2400 | 4393 | 240, 233, 235 |
| `detector`, with the release rows | 1028 | 1250 | 1047 | 1200 | 2103, and 829 for the release bench | 340, 547, 327 |
| `tdc` | 1153 | 1066 | 1174 | | 1757 | one run |
| `divider` | 686 | 652 | 697 | | 1441 | one run |
| `window` | 164 | 146 | 202 | | 480 | one run |
| `cosim` | 47 | 61 | 46 | | 425 | one run |
| own block benches together (`tdc`, `divider`, `window`, `cosim`) | 2050 | 1925 | 2119 | 1800 | 4103 | 1174 (budget 600) |
| `logic` (once) | 9 | | | in the 1200 of power, flow and logic | 9 | 9 |
| sum of the benches (`logic` at tt) | 9230 | 8542 | 10,389 | 9,900 for these benches | | |

The benches took 28,161 s of CPU in all (469 CPU-minutes), and the whole `.ci/run` 486 CPU-minutes of user and system time (`times`; the rest is the fault stage, with `window` at every corner and `logic` again, pytest and the builds), against 594 in the run of b2b461f and the 520 asked for. The run took 69 minutes (4115 s: spec stage 3837 s, faults 143 s). Bench by bench, the loop is still over its budget at tt and ff and over its chain at ff, the detector is over at ss, and the own block benches are over theirs, since the tdc and divider decks are single runs of 650 to 1180 s; the dco bench is inside its budget. The 30-minute aim of CI is missed.

What came down since 085d7fd: the dco sweep places its windows from a short first table and reads 1.1 periods at three levels of four phases (the DCO page); the detector's cases share their free runs in rounds, with shorter free runs, from a short start table, and the detector prints the release rows from the release in each race and from two releases of its own at bands 0 and 127, in place of a release bench with a band search of its own (the frequency detector page); the deck benches take the solver settings of their failure notes (the divider KLU and 200 steps a cycle, cosim abstol 1e-10, the window deck a 16 ps limit with chgtol 1e-17), the kit cells that only load a node or hold a level are their Liberty pin capacitance or a source through 50 Ω (the tdc loads, the tdc enable, the divider's ratio inputs, the window's held controls), the tdc transient ends after its last counted cycle and the window sweep is coarse outside its limits; the loop's decks take KLU, and its runs stop once their figures are read and share harnesses; the deck benches run through the pool, and the logic fault no longer rebuilds the RTL before its rerun, which compiles the patched sources itself. Every figure of these benches is unchanged within the tolerance that its page states, except the loop's transistor figures, which `trtol=0.3` moved in the run of b2b461f, and the window's late edge at ff, which moved by one sweep step to the figure that a 1 ps run gives (Results).

Against the run of b2b461f the loop, dco, tdc and divider ran the same decks, and took 13 to 16%, 1 to 23%, 22 to 26% and 19 to 21% less CPU. In that run the sign-off ran the twelve deck runs itself, outside the pool, at once with the first pooled runs, so the machine ran more ngspice processes than it has cores at the start; here no more than eight ran at once. The machine itself may also have been quieter, and one run does not tell the two apart (the failure note on the sign-off's run time).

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
