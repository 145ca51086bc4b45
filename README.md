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

The analog blocks are transistors on the kit's BSIM-CMG models: leaf cells are xschem schematics in `cells/`, and the blocks above them are SPICE subcircuits in `blocks/`. The loop logic is synthesisable SystemVerilog in `rtl/`, joined to ngspice through d_cosim. Capacitors and resistors are ideal elements that follow the corner's `cscale` and `rscale`, and every net carries its stated wire load and every drain and source its diffusion load. Nothing is drawn yet on this kit, so doubled wire loads (`wscale = 2`) stand in for layout in the DCO's range, overlap and spacing rows. The other blocks run at the stated wire loads, and with somewhat heavier wire loads than those the core's ph5 retime gives no `fb` at ss near 4.6875 GHz.

| Block | Contents | Page |
|---|---|---|
| `dco` | four pseudo-differential stages with cross-coupled pairs, 7-bit coarse and 7-bit fine banks on all eight nodes, differential hold pair on stage 1 | [doc/dco.md](doc/dco.md) |
| `phbuf` | tapered inverter chain, one per phase, into the 200 fF lane load | [doc/dco.md](doc/dco.md) |
| `divider`, `retime` | TSPC ÷2/3 prescaler, swallow counter, synchronous restart, ÷4 `clk_sd`; one flop that resamples the divider output on a DCO phase (ph7 in the divider bench, ph5 in the core: see the divider page) | [doc/divider.md](doc/divider.md) |
| `pfd_tdc` | flip-flop PFD with a delayed reset, 16-tap inverter-line TDC with a sign arbiter | [doc/pfd_tdc.md](doc/pfd_tdc.md) |
| `freqdet` | release sequencer and hold driver, one-cycle race with replicas of the release path and the divider output, sense-flop window pair | [doc/freqdet.md](doc/freqdet.md) |
| `snipe_ctrl` | TDC decode, PI filter, sigma-delta on `clk_sd`, start sequencer, band and fine searches, eight code sets, lock and loss of lock, calibration failure, registers | [doc/snipe_ctrl.md](doc/snipe_ctrl.md), [doc/registers.md](doc/registers.md) |
| loop | reference-cycle model, Verilog-A oscillator and divider, loop bench with a settling run and one transistor run | [doc/loop.md](doc/loop.md), [doc/bringup.md](doc/bringup.md) |
| model | block fits, loop in lock with the TDC staircase and injected noise, lock time through d_cosim, noise budget | [doc/model.md](doc/model.md), [doc/noise.md](doc/noise.md) |

## Results

Every figure in the tables below and under Run time comes from one run of `.ci/run` on a clean clone of commit ea43293, with an empty HOME and CI=true, through `signoff run`, and from the schematic (transistors) unless it says model or estimate. That run ended SIGNOFF OPEN: lock PASS, spec 39 of 56 items passed (every failed item is on the pending list), faults 2 of 2 caught, and pytest passed 955 tests with 3 listed misses (below); `.ci/run` took 2737 s (spec stage 2480 s, faults 95 s) and 318 CPU-minutes, with a yardstick of 19.4 s.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| DCO lowest frequency, band 127 at fine 127 (GHz) | 1.355 | 0.835 | 2.226 | ≤ 2.5 | `dco` |
| DCO highest frequency, band 0 at fine 0 (GHz) | 11.89 | 7.92 | 17.40 | ≥ 4.6875 | `dco` |
| least adjacent-band overlap (%) | 3.38 | 3.44 | 3.32 | ≥ 1 | `dco` |
| same three with doubled wire loads | 1.336, 9.99, 3.00 | 0.823, 6.57, 3.05 | 2.194, 14.91, 2.99 | as above | `dco`, wscale 2 |
| divider count, clk_sd and retime errors, N = 8 to 15 at 4.6875 GHz | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | `divider` |
| retime setup, hold margin on ph7, the divider bench's tap (ps) | 114.8, 93.2 | 79.4, 125.5 | 137.5, 72.3 | ≥ 30 | `divider` |
| divider replica error (ps) | 0.35 | 0.54 | 0.54 | ≤ 2 | `divider` |
| TDC step, range (ps) | 5.62, 88.8 | 7.21, 115.6 | 4.62, 70.9 | ≤ 8, ≥ 64 | `model` (TDC sweep) |
| TDC DNL (LSB), missing codes | 1.00, 1 | 0.72, 0 | 1.03, 1 | ≤ 0.5, 0 | `model` (TDC sweep) |
| TDC bubbles, outputs still moving after 300 ps | 0, 0 | 1, 6 | 0, 0 | 0, 0 | `model` (TDC sweep) |
| window errors; early, late window edge (ps) | 0; 38.7, 41.4 | 0; 43.5, 42.7 | 0; 36.3, 37.9 | 0; 32 to 48 | `window` |
| release start errors; tap error (ps), every race and bands 0 and 127 | 0; 22.8 | 0; 33.8 | 1; 14.0 | 0; ≤ 8 | `detector` |
| detector cases with a wrong sign, of 4; worst start offset (ps) | 0; 6.0 | 0; 6.5 | 0; 6.7 | 0; ≤ 8 | `detector` |
| snipe_ctrl through d_cosim, known-answer errors | 0 | 0 | 0 | 0 | `cosim` |
| RTL unit, closed-loop and logic bench failures (92, 20 and 1224 checks), unknown outputs after reset | 0, 0, 0, 0 | | | 0 | `logic` (Icarus) |
| PI updates that take a TDC reading not settled within the flow's 450 ps input delay; the same after a 300 ps slip in lock | 0; 1 | | | 0; 0 | `logic` (Icarus) |
| PI case: edges that differ from the update's equations (33,164 edges, 22,877 updates), bins not reached (of 8,321) | 0, 0 | | | 0 | `logic` (Icarus) |
| settling run: compared cycles (all settled at the first length); `locked` from cycle | 69; 47 | 67; 46 | 69; 48 | | `loop`, model oscillator and divider |
| settled test over the run's last 16 updates: readings late and early, error trend (ps a cycle), integrator move (LSB), worst error (ps) | 6 and 10, 0.054, 0.004, 1.15 | 2 and 14, 0.057, 0.012, 0.82 | 10 and 6, -0.020, -0.004, 1.35 | both signs, < 0.1, < 0.05, ±10 | `loop`, model oscillator and divider |
| transistor run start error (ps), drift (ps a cycle) | -0.03, 0.12 | -0.34, 0.15 | -0.14, 0.16 | ±4, 0.5 | `loop` |
| loop locked on transistors | 1 | 1 | 1 | 1 | `loop` |
| deterministic jitter, TIE of ph0 over held cycles 1 to 10 against T_ref/N (ps pp) | 1.57 | 2.61 | 1.31 | ≤ 5 | `loop` |
| the model's settled TIE at the run's fraction (ps pp); the least share a 10-cycle window shows | 1.83; 45% | 2.85; 52% | 1.06; 47% | (5 ps a design fault) | `loop`, DCO-edge model |
| model agreement: the fitted loop gains of the transistor and behavioural 40 ps step responses, larger over smaller less one (%) | 5.0 | 4.8 | 5.2 | ≤ 20 | `loop`, transistors and behavioural model |
| transistor deck | 1410 devices | | | | `loop` |

The core clocks the retime on ph5, which leaves 26 ps of setup at ss and 4.6875 GHz (the divider page, Retime), under the row's 30 ps.

The loop locks on transistors at tt, ss and ff. The settling run (the model oscillator and divider around the transistor pfd_tdc, retime and freqdet) starts 40 ps late from a preset that the loop model picks, writes no gain, and runs as the chip does: GAIN until `locked` sets and LOCKGAIN from then on. It counts as settled only when, over its last 16 updates, the logic's readings take both signs, the error's trend is under 0.1 ps a cycle, the integrator moves less than 0.05 LSB and every error is within ±10 ps (DR22); the window ends at the run's last update, and the run is planned from the loop model so that the window lies wholly after the switch to LOCKGAIN. The transistor run starts from the transistor restart fit's word in lock with LOCKGAIN in both words, holds 10 cycles (count, signs, DJ against the reference's grid) and then answers a 40 ps reference step over 10 more. The same step runs on the lock-time models (the ngspice behavioural loop, `snipe_ctrl` through d_cosim), and `agreement_pct` compares the loop gain that the reference-cycle model fits to each response from its own state (DR44; the loop page, Agreement and DJ). Beside DJ the bench prints the settled limit cycle's peak-to-peak TIE from a DCO-edge model of the locked loop at the run's fit and fraction (DR45).

Every bench runs the logic's reset gain words, the same at every corner ([doc/registers.md](doc/registers.md), Gains): GAIN 0x1216 (Kp 1/2^2, Ki 1/2^6) from a start until the first lock, and LOCKGAIN 0x141A (Kp 1/2^4, Ki 1/2^10) from that lock until `lol` or a new start, both scaled by 10/N in sixteenths, with LOCKCFG's lock count at 40. GAIN and the count were chosen together from the loop model over twelve words and four counts (DR42; the registers page, Acquisition gear); LOCKGAIN was chosen at tt with the model bench's fixed-probe transfer (DR14). The model bench ([doc/model.md](doc/model.md)) sweeps the TDC once a corner for its own rows and the model's staircase, fits the other blocks on transistors at its corner, measures the noise budget's sources ([doc/noise.md](doc/noise.md)) and the race's start offset, runs the behavioural loop with `snipe_ctrl` through d_cosim for the lock times, and runs the loop in lock with the measured TDC staircase, the reset words, the latency at each N and the measured noise for bandwidth, peaking and jitter.

| Figure (`model` bench, same run) | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| lock time with both searches, worst of N = 8, 10, 15 and both signs of the measured race offset (µs) | 0.352 | 0.346 | 0.381 | ≤ 2.0 | model |
| lock time from a stored set, worst of N = 8, 10, 15 and the table as stored and moved by ±0.3% (µs) | 0.179 | 0.170 | 0.230 | ≤ 1.0 | model |
| bandwidth at N = 10, probe σ/4 (MHz); with σ/8 | 10.32; 10.16 | (11.95, row at tt only) | (7.57, row at tt only) | 8 to 12 | model |
| bandwidth at N = 10 with the DCO's noise halved, doubled (MHz) | 18.78, 5.43 | 17.83, 6.62 | 13.56, 4.35 | | model |
| bandwidth, worst over N = 8 to 15 (MHz) | 10.40 | 13.09 | 7.91 | ≤ 31 | model |
| peaking, worst over N (dB) | 1.12 | 1.15 | 1.06 | ≤ 2 | model |
| random jitter, 10 kHz to 100 MHz at 4.6875 GHz (ps rms) | 0.884 | 1.355 | 0.627 | ≤ 5 (stretch 4) | estimate |
| race start offset at the N = 10 band, fb side late (ps) | +0.59 | −2.29 | +2.29 | | transistors |
| false locks over the lock runs' 14 phases; longest run of updates with taps ≤ 2 before a lock time (lock count 40) | 0; 6 | 0; 12 | 0; 3 | 0 | model |
| GAIN's linear phase margin, worst over N = 8 to 15 at the corner's fit (°) | 45.9 | 41.1 | 48.5 | floor 40 | model |

In lock the error's σ is 0.91 ps at tt, 1.37 ps at ss and 0.64 ps at ff, inside the first tap edges, so the TDC acts nearly as a sign detector and the loop runs at about 2.5 times its linear design (DR11, DR14). The DCO gives 84 to 87% of the jitter's power at every corner.

Not yet in the sign-off, each with its rows in `signoff/pending`: the power bench (not built), the flow bench (`make flow-bench`; in its run of 2850127 the block routes with 0 violations and meets setup and hold at both Liberty corners, 34.3 and 29.4 ps slow, 112.8 and 14.1 ps fast, and the routed logic takes 5.090 mW at TT with a lock run's activity; [doc/snipe_ctrl.md](doc/snipe_ctrl.md), Flow) and the phase spacing (`make spacing`).

The phase spacing runs as `make spacing` (`benches/spacing.py`, the DCO page, Phase spacing). Its run of commit 1b83baa (schematic, ten threshold-mismatch seeds at σ = 27 mV/√nfin, seeds 1 to 10, no trim, worst gap of adjacent phases from T/8 at the lane loads) misses at tt and ss and meets at ff:

| Worst spacing error over ten seeds (ps) | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| at 4.6875 GHz; with doubled wire loads | 3.35; 3.38 | 4.50; 4.51 | 2.75; 2.79 | ≤ 3 | `spacing` (make spacing) |
| at 2.5 GHz; with doubled wire loads | 5.09; 5.07 | 5.96; 5.99 | 4.47; 4.53 | ≤ 5 | `spacing` (make spacing) |

The seed-free runs are within 0.03 ps of T/8. The misses come from the phase buffer's 3-fin input stage; in trial runs of the same bench a chain of 12, 24, 48 and 90 fins gave 1.91 and 2.74 ps at tt and 2.55 and 3.23 ps at ss (failure note on the phase spacing over mismatch), and that sizing is the next change to the design.

One calibration holds a limited temperature swing, since the loop tracks with the fine bank alone after the searches. `make temperature` runs the DCO with its loads at each corner's lock codes for N = 8, 10 and 15 over -40 to 125 °C (the DCO page, transistors, commit 19b2e19): at ff, calibrated at -40 °C, the fine range stops reaching the target after 25.7, 26.8 and 55.7 °C of warming, and at ss, calibrated at 125 °C, below 11.6 °C at N = 8. A tracking mode that steps the band is later work (DR24).

### Known issues

- `logic_slip_settle`: a 300 ps phase step in lock puts fb beyond the TDC's range, and the next update takes a reading that settles after the flow's 450 ps input delay (DR40); the TDC's conversion is not yet bounded in the circuit.
- The TDC's DNL, missing codes, ss bubble and ss settling, the release rows and the ff release start stay open as in `signoff/pending`.
- The agreement figure reads a Kp error of exactly a fifth as 20.0%, on the row's inclusive limit, so that case of DR44 stays a listed miss in the loop bench's tests at each corner (failure note on the loop agreement figure); errors of 0.8 and 1.21 in Kp and of 0.8 and 1.2 in the fine step read above 20%.
- At ff the settling start's preset excess sits at the end of the loop model's search range (−0.20 LSB); that run settled at its first length.

### Run time

Every bench is a command whose ngspice runs wait in a machine-wide pool (`lib/snipe_bench.py`) until fewer ngspice processes run than there are cores, the loop's runs first, the model's next. Every bench prints its CPU (`cpu_s`) and its longest chain of runs in sequence (`cpu_chain_s`), and, in units of the yardstick (`make yardstick`, a fixed ring of kit inverters that `make check` runs first, alone), `cpu_yu` and `cpu_chain_yu`. The architecture (Run time) budgets each bench in yardstick units over the three corners, and the whole specification, spec and faults, at 1400 units. `.ci/run` ends with `scripts/run_time.py`: each bench and fault run in s and units, then each budget line against its budget.

The clean-clone run of ea43293 (yardstick 19.4 s alone, before the benches) in units:

| Budget line | Units, three corners | Budget | Longest chain | Chain budget | Verdict |
|---|---|---|---|---|---|
| `loop` | 448 (tt 153, ss 125, ff 170) | 540 | 106.5 (ff) | 100 | within, chain over by 7 |
| `model` with the tdc rows | 255 (tt 85, ss 76, ff 94) | 320 | 22.8 | 30 | within |
| `dco`, both wire settings | 109 | 145 | 6.5 | 10 | within |
| `spacing` | not in the sign-off | 100 | | 15 | |
| `detector` | 84 | 95 | 14.1 | 20 | within |
| own block benches (`divider`, `window`, `cosim`) | 52 | 70 | 7.8 | 15 | within |
| `flow` with `power` and `logic` | 1 (logic alone) | 100 | 1.0 | 60 | flow and power not in |
| faults | 14 | 30 | 4.8 | 30 | within |
| total | 963 (spec 949, faults 14) | 1400 | | | within |

The benches took 18,637 s of CPU there, the loop 8670 s (2953, 2427 and 3290 s at tt, ss and ff) and the model with the TDC sweep 4926 s; the spec stage took 2480 s and `.ci/run` 2737 s, 46 minutes of CI's 120. The machine ran the yardstick in 28% less time than that of the run of 76b0554 (26.9 s), whose benches, the tdc bench among them, counted 1512 units, so units of the two runs compare only to about a fifth (the architecture, Run time). The loop bench at tt, run through `signoff sim` beside the loop bench of 4fec337 on one machine with nothing else running (commit ea43293), took 2659 s against 3254 s, 0.82 of it against the 0.80 that the run-time plan asks for: the settling run 902 s against 1284 s (69 cycles against 100), the transistor run 1162 s against 1338 s, the restart fit 299 s against 331 s. The room comes from the acquisition gear, which ends the settling runs at 67 to 69 cycles against 100 to 104 (DR42), the settled window ending at the run's last update, the toggling control pins driven through a resistor (1410 devices against 1510), the loop's block fits on KLU, and one TDC sweep a corner in the model bench in place of the tdc bench; a shorter preamble and park moved the ss restart offset by 15.5 ps and is not kept (failure notes on the loop bench's CPU, attempts 35 to 39, and on the sign-off's run time, where the tables of earlier runs are kept). The flow bench, outside the sign-off, took 6106 s of CPU at four cores on commit 2850127 (174 units by the yardstick of that build), against its budget of 100 with power and logic. The 30-minute aim of CI is missed.

## Running it

The machine needs ngspice 45 with OSDI and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the project's sign-off command (`signoff help`). The build makes a Python environment under `build/venv` with the packages of `requirements.txt`, so on a fresh machine the two commands below do all the set-up.

    make loop
    make check

`make loop` builds everything and runs the closed loop at the typical corner, printing the lock and jitter figures and writing `doc/plots/lock_transient.png`. The plot in the tree is the one that the loop bench wrote at tt in the clean-clone run of commit ea43293: the settling run (model oscillator and divider around the transistor pfd_tdc, retime and freqdet) on the left, and on the right the transistor run with the same 40 ps step on the lock-time models beside it:

![Lock transient at tt](doc/plots/lock_transient.png) `make model` runs the model bench at the typical corner (lock times, bandwidth, peaking and the jitter estimate), and `make noise` and `make lock` run its noise budget and lock-time model alone. `make spacing` runs the spacing bench at every corner and both wire settings, outside the sign-off, and prints each run's figures (logs in `build/work/spacing-logs`). `make flow-bench` runs the flow bench, outside the sign-off: the stock OpenROAD flow on `snipe_ctrl` from nothing (`make flow`, four cores by default, `NUM_CORES`), its routing and slack figures and the routed logic's power at TT (log in `build/work/flow-bench.log`). `make detector-ratios` runs the detector bench at every divide ratio from 8 to 15 at one corner (`CORNER=ss` by default) and ends with a table of its cases (the frequency detector page, Every divide ratio). `make check` is the test command: it runs the yardstick (`make yardstick`, Run time above) alone on the machine, then the project's own tests and then `signoff run` on every configuration in `signoff/`.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and SIGNOFF FAIL or ERROR means that something failed that is not listed there. `.ci/run` checks that the tools are there, runs `make check`, prints `signoff/pending` and then the run-time table of `scripts/run_time.py`: each bench's CPU and longest chain at each corner, and each fault's runs, in seconds, in yardstick units and in the slowest machine's seconds, their sum, the yardstick's CPU and the spec and fault stages' wall times; then each budget line of the architecture's Run time (loop, model, dco, spacing, detector, the own block benches, flow with power and logic, faults) in yardstick units over the three corners with its longest chain, each against its budget, and the whole sign-off against 1400 units.

The benches import the shared module `lib/snipe_bench.py` and the model's code under `model/`, so the Makefile exports `PYTHONPATH=lib:model`; a bench run by hand (`signoff sim signoff/snipe.toml BENCH --corner tt --out build/sim/BENCH`) needs the same in its environment. Every ngspice run of a command bench waits in a machine-wide pool until fewer ngspice processes run than there are cores (`SNIPE_SLOTS` sets another count); the loop bench's runs go first, then the model bench's, then the others in order of arrival.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics, kept by hand, and the project's ASAP7 device symbols ([doc/cells.md](doc/cells.md)) |
| `blocks/` | SPICE subcircuits of the blocks and of `pll_core` |
| `rtl/` | `snipe_ctrl`, its Icarus benches and its d_cosim harnesses (`rtl/cosim/`) |
| `model/` | Verilog-A oscillator and divider, reference-cycle loop model, block fits, lock-time model, noise budget |
| `benches/` | the benches, one file each as named in `signoff/snipe.toml`, the model bench, and the spacing and flow benches (`make spacing`, `make flow-bench`, outside the sign-off for now) |
| `lib/` | what the benches share (`snipe_bench.py`: corner, runner and run pool, measurements) and the d_cosim harness builder (`snipe_cosim.py`) |
| `scripts/` | the window deck's generator, the yardstick deck and its runner, CI's run-time table |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `snipe_ctrl`, its hooks, the power script and the layout plot's generator |
| `signoff/` | sign-off configuration, the locked limits, and `pending` |
| `tests/` | tests of our own measurement code, the window deck generator and logic; `cases/` and `faults/` |
| `doc/` | datasheet pages, the design review table, failure notes |
