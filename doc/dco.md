# DCO and phase buffers

The DCO is a ring of four pseudo-differential stages. Each stage has two main inverters, one per side, and a cross-coupled inverter pair that keeps the two sides in antiphase. Stage 1 takes the outputs of stage 4 crossed, so the ring runs in its 45° mode and its eight nodes are the eight phases. Every node carries one coarse bank and one fine bank of seven binary bits each. A bit is an ideal capacitor from the node to a plate, and an NMOS from the plate to vss. A code bit high closes the switch and adds the capacitor, so code 0 is the fastest setting and 127 the slowest.

We switch the bottom plate rather than the node because an open switch then adds only its plate parasitic in series with the capacitor, and a closed switch holds the plate at vss with the full gate drive of the code buffer. The open plate floats. When the node falls, it pushes the plate below vss until the open switch conducts, so the plate settles within a cycle after each code change and never leaves a DC path open. The parasitic still matters, because a bit adds C²/(C + Cp) and not C. Each capacitor is therefore solved for its own plate parasitic at wscale 1, which makes both banks binary at the nominal wire load (see the failure note on MSB steps).

The hold pair parks the ring for the frequency detector. Hold high pulls ph0 to vss through a 56-fin NMOS and ph4 to vdd through a 56-fin PMOS, whose gate is hold_b from an inverter inside the DCO. Every other stage carries the same pair with its gates tied off, so every node sees the same diffusion. With the ring parked, only stage 1 disagrees with its input, and ph0 rises first after hold falls, about 10 ps later at tt. ph0 is the divider tap, and it rises again one period later.

Each phase drives one phase buffer, a chain of four inverters of 3, 10, 30 and 90 fins into the 200 fF lane load. The 3-fin input adds about 0.25 fF to the ring node, against about 25 fF of node capacitance at the top band.

## Ports

| Port | Direction | Function |
|---|---|---|
| band0..band6 | in | coarse code, LSB first, high adds capacitance |
| fine0..fine6 | in | fine code, LSB first, high adds capacitance |
| hold | in | high parks the ring with ph0 low and ph4 high |
| ph0..ph7 | out | phases, ph[k] lags ph[k-1] by 45°, ph[k+4] is the complement of ph[k] |
| vdd, vss | supply | |

The phase buffer `phbuf` has ports `in out vdd vss`.

The phases map to the stage nodes as follows (p and n are the two sides of a stage).

| Phase | ph0 | ph1 | ph2 | ph3 | ph4 | ph5 | ph6 | ph7 |
|---|---|---|---|---|---|---|---|---|
| Node | stage 1 p | stage 2 n | stage 3 p | stage 4 n | stage 1 n | stage 2 p | stage 3 n | stage 4 p |

## Sizes

| Cell | Device | Size | Reason |
|---|---|---|---|
| snp_dco_stage | main inverters | 40 fins | top band at ss with doubled wires, wire loads a small part of the node |
| snp_dco_stage | cross-coupled pair | 14 fins | 0.35 of the main inverter, holds the sides in antiphase |
| snp_dco_hold | hold NMOS and PMOS | 56 fins each | beat the main inverter and latch of stage 1 |
| snp_inv8 | hold_b inverter | 8 fins | drives the 56-fin hold PMOS |
| snp_dco_coarse | bits 0 to 6 | 1.411, 2.697, 5.262, 10.36, 20.57, 41.00, 81.83 fF, switches 1, 2, 4, 7, 14, 28, 55 fins | 1.25 fF steps, switch RC near 9 ps |
| snp_dco_fine | bits 0 to 6 | 0.1311, 0.2066, 0.3380, 0.5780, 1.0343, 1.9517, 3.7765 fF, switches 1, 1, 1, 1, 1, 2, 4 fins | 0.055 fF steps, LSB under 0.1% at 3.125 GHz |
| snp_buf_chain | inverters | 3, 10, 30, 90 fins | taper of about 3 into 200 fF |

The DCO holds 154 devices and each phase buffer 8.

## Bench

The dco bench (`benches/dco.py`) holds the DCO with its eight phase buffers and 200 fF lane loads, the divider and retime clock dummies on every phase, and 1 fF wires between blocks. The band bits, the fine code and hold come from PWL sources with 15 ps edges through 200 Ω and a kit buffer each. The fine bits only take the values 0 and 127 here, so one buffer drives all seven. The sweep steps through all 128 bands, each at fine 0 and fine 127 in snake order, so that one bit group moves at a time.

The bench runs in two stages, each run a plain ngspice deck with one thread in its own folder. A short first run (`table`) holds both fine ends of bands 0, 8, 24, 64 and 127, with settling and windows of 1 and 1.4 expected periods, where the expected period is a fit of the tt sweep scaled for the corner and the wire setting. Its periods, interpolated in band, place the windows of the sweep, which is split into four runs of consecutive bands (`run0` to `run3`), started together and waited for. The table's bands are closest below band 24, where the period bends most: interpolation reads the periods of the sweep between 1.1% short and 2.2% long at tt with wscale 1.

Each run holds its first code from time 0, parks the ring with hold, releases it at 400 ps and then steps through its bands. After a code edge a window opens once the switches have settled. Where a switch opens, this takes 0.6 periods of band 0 at fine 0 (the code buffer's delay, which follows the corner as that period does) and 0.5 periods of the code, since an open plate floats until its node has pushed it below vss. Where switches only close, it takes 1.2 and 0.15 periods. A window lasts 1.1 periods. A run's first window opens no earlier than 1.5 periods after the release, which leaves out the ring's first period (5% off at band 0 and 0.4% at band 127), and lasts 3 periods, since at band 0 the period still moves by 0.1% from one to the next in the first periods after the release. The split points give each run an equal share of the sweep's CPU at tt.

A window's frequency comes from every full period in it of ph0 to ph3, at 30, 50 and 70% of vdd, rising and falling. These are 24 crossings a period, no two more than 0.07 periods apart, so a window of 1.1 periods holds at least one full period while the table's period is up to 2.8% short. The bench merges the runs and prints `fmin_ghz` (band 127 at fine 127), `fmax_ghz` (band 0 at fine 0) and `overlap_pct` (least overlap of adjacent bands), the CPU time of each run, `cpu_s` (all five) and `cpu_chain_s` (the table, then the longest sweep run). It writes the band table `dco_bands.csv` and its tuning plot `dco_tuning.png` into the bench folder; the plot's title names its run (commit, corner and wire setting, transistors). A failed run, an ngspice error or abort in a log, a missing or garbled file, a window without a full period, a table whose periods do not rise with the band, or a code missing from the runs or in two of them fails the bench. `benches/dco.py --post` gives the figures again from a bench run's folders.

| Run | Bands | CPU, tt, wscale 1, 085d7fd | CPU, tt, wscale 1, 1bec6b9 | CPU, tt, wscale 2, 085d7fd | CPU, tt, wscale 2, 1bec6b9 |
|---|---|---|---|---|---|
| table | 0, 8, 24, 64, 127 | – | 30 s | – | 47 s |
| run0 | 0 to 39 | 458 s | 197 s | 528 s | 222 s |
| run1 | 40 to 73 | 493 s | 202 s | 569 s | 210 s |
| run2 | 74 to 103 | 559 s | 226 s | 645 s | 230 s |
| run3 | 104 to 127 | 528 s | 197 s | 608 s | 213 s |
| `cpu_s` | | 2038 s | 852 s | 2350 s | 922 s |
| `cpu_chain_s` | | 559 s | 256 s | 645 s | 277 s |

The CPU times are those of each ngspice process (`wait4`), from one run of the bench through signoff sim for each column (schematic, transistors). The columns marked 085d7fd are the bench of that commit, with 0.4 expected periods of settling and windows of 3 on ph0's rising edges, run with much of the machine busy (load about 20 on 8 cores); the others are the bench of commit 1bec6b9, as this page describes it, run with a load of 4 to 7. At ss with wscale 1 it took 645 s (table 39 s, runs 146, 156, 154 and 150 s) with a longest chain of 196 s, under the same load. The bench's budget (the architecture, Run time) is 1200 s of CPU a run and a longest chain of 600 s.

| Figure | Tolerance | tt, wscale 1, 085d7fd | tt, wscale 1, 1bec6b9 | tt, wscale 2, 085d7fd | tt, wscale 2, 1bec6b9 | ss, wscale 1, 7a63caa | ss, wscale 1, 1bec6b9 |
|---|---|---|---|---|---|---|---|
| `fmin_ghz` | ±0.05% | 1.3548 | 1.3548 | 1.3354 | 1.3357 | 0.835 | 0.83462 |
| `fmax_ghz` | ±0.16% | 11.899 | 11.893 | 9.9888 | 9.9887 | 7.93 | 7.9247 |
| `overlap_pct` | ±0.1 | 3.3893 | 3.3774 | 3.0171 | 3.0047 | 3.44 | 3.4376 |

A reading depends on the run's step history and on where its window falls after the code edge. The figures are held to the scatter of the former four-run split against the single transient: 0.05% of a code from band 40 on, which gives `fmin_ghz` its tolerance and `overlap_pct` its 0.1 percentage points (two codes of the top bands, where the least overlap lies), and 0.16% at band 0 for `fmax_ghz`. In runs of 16 codes with segments of 8 periods (bands 0 to 7, 60 to 67, 78 to 85 and 104 to 111, tt), one window of 1.1 periods, one to four periods after the code edge, reads a code within 0.056% (under 0.02% rms) from band 60 on and within 0.16% (0.04% rms) at bands 0 to 7 of the mean over the segment's last 3.5 periods. Against the bench of 085d7fd, the table reads each code from band 40 on within 0.083% at wscale 1 and 0.094% at wscale 2, and each overlap of adjacent bands from band 40 on within 0.11 percentage points; the least overlap stays at bands 126 to 127 (wscale 1) and 123 to 124 (wscale 2). Below band 40 the former readings carried a settling error, since their windows opened before the switches had settled at the top bands: against the 8-period run they read band 1 at fine 0 0.81% low and band 4 at fine 127 0.81% high, where the bench of 1bec6b9 reads every code of bands 0 to 7 within 0.13%. The ss column of 7a63caa is the CI run of the README, to the digits printed there; the DCO, its loads and the bench were not changed from there to 085d7fd.

The table, and with it the settling and the windows, follows each corner's own periods, so ss takes less CPU than tt and reads its figures within their tolerance of the CI run. ff was not run with this bench. There the ring runs at 0.78 to 0.97 of the expected period at the bands the former runs read, with either wire setting, well inside the 1.3 that the table's windows allow, and the code buffer is faster, which the settling follows through band 0's period.

The transient uses trap with trtol 2, KLU, abstol 1e-10, rshunt 1e10 and a 20 ps step limit (see the failure note on the split-run abort for abstol and rshunt). No step reaches the limit, since the truncation error sets them: about 32 steps a period at band 0, 65 at band 64 and 95 at band 127. In a 14-code trial against 1 ps steps this read band 0 1.0% low, band 20 0.4% low and every band from 40 on within 0.1%, so `fmax_ghz` is slightly pessimistic. A step limit of 40 or 80 ps stopped the run on a kit buffer's input, and trtol 4 moved the periods by up to 3.2% (see the failure note on the bench's CPU).

## Results

All figures are from the schematic (transistors). The sweep figures come from the dco bench of commit 1bec6b9 at tt and wscale 1, run through signoff sim (852 s of CPU, the run of the tables under Bench). The former bench of commit 085d7fd gives the same range and overlap figures within their tolerance; its steps at the top bands differ, since it read band 1 at fine 0 0.81% low against an 8-period run and band 8 at fine 0 0.5% above the bench of 1bec6b9 (see Bench): it gave 3.11% for the top coarse step and 0.92% for the step from band 7 to 8. The end points, the power and the fine gain come from single-code runs of the same load with 1 ps steps.

| Figure | Corner | Value | Run |
|---|---|---|---|
| band 0 at fine 0 | tt, wscale 1 | 11.89 GHz | dco bench |
| band 127 at fine 127 | tt, wscale 1 | 1.355 GHz | dco bench |
| least band overlap | tt, wscale 1 | 3.38% (band 126 to 127) | dco bench |
| largest coarse step | tt, wscale 1 | 4.33% (band 11 to 12) | dco bench |
| top coarse step | tt, wscale 1 | 2.18% (band 0 to 1) | dco bench |
| fine range at band 127 | tt, wscale 1 | 4.12% | dco bench |
| band 0 at fine 0 | ss, wscale 2 | 6.63 GHz | single code |
| band 0 at fine 0 | ss, wscale 1 | 8.04 GHz | single code |
| band 127 at fine 127 | ff, wscale 1 | 2.229 GHz | single code |
| band 127 at fine 127 | ff, wscale 2 | 2.197 GHz | single code |
| fine gain at band 48, fine 60 to 68 | tt | 2.49 MHz per LSB (0.080%) | single code |
| coarse step at band 48 to 49, fine 0 | tt | 1.73% (56.7 MHz) | dco bench |
| code for 3.125 GHz | tt | band 48, fine 83 (from the gain above) | single code |
| DCO power at 3.17 GHz (band 48) | tt | 1.18 mW | single code |
| DCO power at 4.71 GHz (band 28, fine 64) | tt | 1.22 mW | single code |
| eight phase buffers at 4.71 GHz | tt | 4.14 mW | single code |

The coarse steps are least regular in the top 32 bands, where the steps at multiples of 8 are smaller than their neighbours (1.46% at band 7 to 8). The switch resistance of the larger bits takes a bigger share of the top band's short edges, so those bits add less than their design value. The fine range at the top band (23%) covers this many times over. Of the other sweeps, tt with wscale 2 and ss with wscale 1 were run with this bench (see Bench).

## Phase spacing

The spacing bench (`benches/spacing.py`, `make spacing`) holds the DCO with its eight phase buffers into the 200 fF lane loads, the divider and retime clock dummies on every phase, and 1 fF wires, as the dco bench does. The codes come from DC sources through 200 Ω, and hold through 200 Ω and a kit buffer; the supply and the codes are at their values from time 0 (failure note on the spacing bench's stops). The bench finds its own codes at its corner and wire setting: one run (`table`) reads both fine ends of bands 0, 8, 16, 24, 32, 48, 64, 96 and 127, and for each target the band whose fine range holds the target nearest its middle is taken, with the fine code interpolated in period. A seed-free run at that code that lands more than 0.2% off the target runs once more one step of the table's local fine gain closer.

Mismatch is a threshold draw on every transistor of the DCO, the phase buffers and the dummies: `delvtrand` = σ/√nfin times a standard normal draw, σ = 27 mV, from NumPy's generator seeded with the seed, in the order of the flattened netlist. The seeds are 1 to 10. The kit buffer on hold takes no draw. Each run releases the ring at 400 ps and reads the rising edges of the eight lane loads at vdd/2 over three whole cycles from 2.5 ns after the release, with a step limit of a period over 200. The spacing error of a run is the largest gap of any adjacent interval (phase k to k+1, phase 7 to the next phase 0) from T/8 over those cycles, T the cycles' mean period. The bench prints `error_4g6875_ps` and `error_2g5_ps`, the worst over the ten seeds with no trim, beside them `systematic_4g6875_ps` and `systematic_2g5_ps` from the seed-free run, each seed's gap, and the duty cycle at every lane load in the seed-free run. A failed run, an ngspice error in a log, a table whose periods do not rise with band and fine, a target that no band reaches, too few cycles in the window or phases out of order fails the bench.

The bench is not in the sign-off yet: with 720 to 900 s of CPU a corner and wire setting (4920 s in all, longest chain 290 s) it does not fit beside the present benches in CI's 120 minutes (README, Run time). So the four spacing rows stay open in `signoff/pending`.

| Corner | wscale | 4.6875 GHz: code, f (GHz) | worst over seeds (ps) | seed-free (ps) | 2.5 GHz: code, f (GHz) | worst over seeds (ps) | seed-free (ps) | duty at the lane load, 4.6875 and 2.5 GHz (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 28/69, 4.6835 | 3.35 | 0.003 | 64/74, 2.5007 | 5.09 | 0.004 | 47.8, 48.7 | 826 |
| tt | 2 | 25/64, 4.6941 | 3.38 | 0.003 | 61/81, 2.5005 | 5.07 | 0.002 | 47.7, 48.7 | 719 |
| ss | 1 | 13/58, 4.6848 | 4.50 | 0.008 | 36/53, 2.4974 | 5.96 | 0.007 | 42.0, 47.2 | 795 |
| ss | 2 | 8/74, 4.6881 | 4.51 | 0.009 | 32/68, 2.4985 | 5.99 | 0.007 | 41.8, 47.2 | 901 |
| ff | 1 | 54/66, 4.6855 | 2.75 | 0.002 | 114/65, 2.5019 | 4.47 | 0.024 | 49.3, 49.6 | 817 |
| ff | 2 | 51/69, 4.6899 | 2.79 | 0.002 | 112/52, 2.4995 | 4.53 | 0.023 | 49.3, 49.6 | 863 |

All figures are from the schematic (transistors), from one run of `make spacing` on commit 1b83baa (the six corner and wire settings side by side, each run through the project's run pool), with the limits 3 ps at 4.6875 GHz and 5 ps at 2.5 GHz. The duty cycle is the same at every lane load in a seed-free run, and the seed-free error under 0.03 ps, so the error is the mismatch's. The misses at tt and ss come from the phase buffer's 3-fin input stage (failure note on the phase spacing over mismatch), which the next sizing of the chain answers.

## Margins

Each figure against its limit, at every corner and both wire settings. The range and overlap come from the dco bench in the clean-clone CI run of cdb994f (README, Results), the spacing from the run of `make spacing` above. A negative margin is a miss.

| Corner | wscale | Lowest frequency (GHz), margin to 2.5 | Highest (GHz), margin to 4.6875 | Least overlap (%), margin to 1 | Spacing at 4.6875 GHz (ps), margin to 3 | Spacing at 2.5 GHz (ps), margin to 5 |
|---|---|---|---|---|---|---|
| tt | 1 | 1.355 (+45.8%) | 11.89 (+153.7%) | 3.38 (+2.38) | 3.35 (-0.35) | 5.09 (-0.09) |
| tt | 2 | 1.336 (+46.6%) | 9.99 (+113.1%) | 3.00 (+2.00) | 3.38 (-0.38) | 5.07 (-0.07) |
| ss | 1 | 0.835 (+66.6%) | 7.92 (+69.0%) | 3.44 (+2.44) | 4.50 (-1.50) | 5.96 (-0.96) |
| ss | 2 | 0.823 (+67.1%) | 6.57 (+40.2%) | 3.05 (+2.05) | 4.51 (-1.51) | 5.99 (-0.99) |
| ff | 1 | 2.226 (+11.0%) | 17.40 (+271.2%) | 3.32 (+2.32) | 2.75 (+0.25) | 4.47 (+0.53) |
| ff | 2 | 2.194 (+12.2%) | 14.91 (+218.1%) | 2.99 (+1.99) | 2.79 (+0.21) | 4.53 (+0.47) |

The frequency margins are shares of the limit. The least overlap and the lowest frequency at ff are the tightest range figures; the spacing is the design's open item.

## Temperature swing of one calibration

The band and fine searches run once, at start, and the loop then tracks with the fine bank alone. One calibration therefore keeps its clock only while the band's fine range still reaches the target, and a die that warms or cools after the search can run the fine code into an end (DR24). `make temperature` (`scripts/dco_temperature.py`, not a sign-off bench) measures how far the temperature may move.

The deck is the dco bench's: the DCO, the eight phase buffers into their 200 fF lane loads, the divider and retime clock dummies on every phase and 1 fF wires between blocks (wscale 1), at each corner's own process, supply and cscale. Every code bit, the seven fine bits too, comes through 200 Ω and a kit buffer. Each run copies the corner's header with its `.temp` line set to the run's temperature. For N = 8, 10 and 15 the script first finds the codes that the search leaves at the corner's own temperature (tt 25 °C, ss 125 °C, ff −40 °C), taking the ideal sign of the frequency error: the highest band that is faster than N · 312.5 MHz at fine 64, then the last fine code faster than the target on the band's fine curve, read at fine 0, 32, 64, 96 and 127 and linear between them. A table of nine bands at fine 64 places five candidate bands around each target. The band is then held over −40 to 125 °C at the fine end that the drift uses up: fine 0 above the calibration temperature, since warming slows the ring, and fine 127 below it. The grid is −40, −20, 0, 25, 45, 65, 85, 105 and 125 °C. Each crossing of the target is read linearly between grid points, run again at that temperature, and read between the new point and the grid point beyond it. A code is read over 3.5 expected periods after 1.5 periods of settling, from every full period of ph0 to ph3 at 30, 50 and 70% of vdd, with 50 steps a period of the run's fastest code at most.

| Corner | N | Band | Fine | Lowest (°C) | Highest (°C) | Swing (°C) |
|---|---|---|---|---|---|---|
| tt | 8 | 64 | 72 | −9.1 | 98.6 | 107.7 |
| tt | 10 | 48 | 82 | −10.2 | 125, range end | 135.2 |
| tt | 15 | 28 | 68 | −37.2 | 125, range end | 162.2 |
| ss | 8 | 35 | 73 | 11.6 | 125, range end | 113.4 |
| ss | 10 | 26 | 64 | −14.3 | 125, range end | 139.3 |
| ss | 15 | 12 | 75 | −24.2 | 125, range end | 149.2 |
| ff | 8 | 113 | 85 | −40, range end | −14.3 | 25.7 |
| ff | 10 | 88 | 70 | −40, range end | −13.2 | 26.8 |
| ff | 15 | 53 | 86 | −40, range end | 15.7 | 55.7 |

The figures are from the schematic (transistors) with the loads above, from one run of the script of commit 19b2e19 with the command of `make temperature`, in build/sim/temperature. It took 2221 s of CPU (tt 739, ss 640, ff 842 s) and 586 s of wall time, with at most four runs at once.

The ff chip, calibrated cold, keeps its clock over only 26 to 56 °C of warming, so a receiver that starts at −40 °C loses its lanes' clock before the die reaches −13 °C at N = 8 and 10. The ss chip, calibrated hot, loses it below 11.6 °C at N = 8, and tt at N = 8 holds from −9.1 to 98.6 °C. None of them meets the architecture's budget (Temperature after calibration), which asks the fine range to cover the drift to either end of the range. At one code the ring slows by 12% from −40 to 125 °C (band 88 at fine 0 at ff, 3.225 to 2.835 GHz), most steeply when cold (0.12% a degree near −40 °C at tt, 0.03% near 125 °C), while fine 0 lies only 5.7% above fine 127 at ff's band 88 and 10.1% at tt's band 48. The search also splits that range unevenly. It leaves the fine code between 64 and about one coarse step above it (64 to 86 in this run), so a calibration keeps at most 63 codes for cooling. A tracking mode that steps the band by one when the fine code nears an end, and presets the fine code across the overlap, is later work (DR24). Until it is built, the table is what one calibration holds.

Three figures differ from the bare DCO deck of DR24 (no wires, at 3.125 GHz).

| Corner | Bare deck | This run | Why |
|---|---|---|---|
| ff | band 88, fine 73, warming limit about −11 °C | band 88, fine 70, −13.2 °C | The wires slow the ring, so the target falls three codes lower, which is about 1.2 °C less room for warming. The step bias below puts the limit about 0.7 °C early. |
| ss | band 24, fine 107, cooling limit about 65 °C | band 26, fine 64, −14.3 °C | Bands 24 to 26 all run faster than the target at fine 64, and the search keeps the highest of them. That leaves 63 codes for cooling, where band 24 at fine 107 leaves 20. |
| tt | band 49, fine 62, about −20 to 119 °C | band 48, fine 82, −10.2 to 125 °C | With the wires band 49 at fine 64 is slower than the target, so the search leaves band 48, as in Results, with 45 codes for cooling and 82 for warming. |

At ss and N = 10 the target lies only 0.06% below band 26 at fine 64 (0.12% at 1 ps steps), well inside the detector's start offset at ss. A real search there may just as well leave band 25, with about 20 codes fewer for cooling, since a coarse step at band 26 spans about 20 fine codes.

The readings carry the transient's step error. Nine codes read again with the same deck and schedule at a 1 ps step limit (three codes a corner at its own temperature, development runs of the script of commit 19b2e19, 344 s of CPU for both settings) came out 0.05 to 0.10% higher at bands 26 to 88, and 0.21% higher at ss's band 12 at fine 0 (5.4 GHz), which no crossing uses. With a drift of 0.04 to 0.12% a degree at the crossings, a warming limit reads early and a cooling limit late by about 0.4 to 2.4 °C, most where the drift is slowest (tt at N = 8 near 99 °C). Two readings of one code at close temperatures repeat within about 0.02% (tt band 64 at fine 0 gave 2.49611 GHz at 101.6 °C and 2.49634 GHz at 105 °C), which is about 0.5 °C at that crossing.
