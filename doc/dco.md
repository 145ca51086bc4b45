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

The sweep is split into four runs of consecutive bands, each a plain ngspice deck with one thread in its own folder (`run0` to `run3`), started together and waited for. Each run holds its first code from time 0, parks the ring with hold, releases it at 400 ps and then steps through its bands. A segment lasts 0.4 expected periods of settling and 3 of measurement, where the expected period is a fit of the tt sweep scaled for the corner and the wire setting. A run's first window opens no earlier than 1.5 expected periods after the release. This leaves out the ring's first period after the release, which reads 5% off at band 0 and 0.4% at band 127, and run 0 keeps the times of the former single transient. With 1 ps steps, band 0 and band 127 hold their frequency within 0.02% from the second period on, so the ring needs no longer settling than this. The split points give each run an equal share of the time steps that the single transient took at tt. A band from 104 up costs about 2.4 times the steps of one below 10.

| Run | Bands | CPU, tt, wscale 1 | CPU, ff, wscale 2 |
|---|---|---|---|
| run0 | 0 to 39 | 461 s | 545 s |
| run1 | 40 to 73 | 507 s | 619 s |
| run2 | 74 to 103 | 579 s | 600 s |
| run3 | 104 to 127 | 546 s | 643 s |

The CPU times are those of each ngspice process (`wait4`), from one run of the bench through signoff sim for each setting, with four runs side by side (schematic, transistors). A full sign-off run shared the machine for the second half of the ff run. The single transient took about 2290 s at tt on the same machine. The post-processing (in `benches/dco.py`, `--post` alone) measures the mean frequency of ph0 in each window, merges the runs and prints `fmin_ghz` (band 127 at fine 127), `fmax_ghz` (band 0 at fine 0) and `overlap_pct` (least overlap of adjacent bands). It writes the band table `dco_bands.csv` into the bench folder and prints the longest run's CPU time as `cpu_longest_s`. A failed run, an ngspice error or abort in a log, a missing or garbled file, or a code missing from the runs or in two of them fails the bench.

| Figure | tt, wscale 1, single transient | tt, wscale 1, four runs | ff, wscale 2, single transient | ff, wscale 2, four runs |
|---|---|---|---|---|
| `fmin_ghz` | 1.3547 | 1.3548 | 2.194 | 2.1943 |
| `fmax_ghz` | 11.898 | 11.899 | 14.92 | 14.909 |
| `overlap_pct` | 3.3916 | 3.3893 | 2.99 | 2.985 |

The single transient at tt ran through signoff sim on the same machine as the four runs. The one at ff with wscale 2 is the CI run of the README (commit 946767f), to the digits printed there. There `fmax_ghz` reads 14.909 GHz against 14.92. Run 0's first window lies where it did, and run 0 alone up to 1.2 ns reads band 0 at 14.916 GHz with the former default abstol and at 14.909 GHz with 1e-10. So the shift comes from the step history at band 0, the band that the 20 ps step limit reads worst, and not from the settling.

The transient uses trap with trtol 2, KLU, abstol 1e-10 and a 20 ps step limit (see the failure note on the split-run abort for abstol). In a 14-code trial against 1 ps steps this read band 0 1.0% low, band 20 0.4% low and every band from 40 on within 0.1%, so `fmax_ghz` is slightly pessimistic. A reading also depends on the run's step history. At tt the four runs read each code within 0.16% of the single transient in bands 0 to 19, within 0.07% in bands 20 to 39 and within 0.05% from band 40 on (schematic, transistors).

## Results

All figures are from the schematic (transistors). The sweep figures come from the dco bench at tt and wscale 1 in its former single-transient form, run through signoff sim at tt (908 s of CPU; 1015 s in an earlier run by hand under a heavier load, same figures). The four-run bench gives the same range and overlap figures, and its other readings lie within the scatter given under Bench: it reads the largest coarse step at 4.25%, the step from band 48 to 49 at 1.79% and the step from band 7 to 8 at 0.92%. The end points, the power and the fine gain come from single-code runs of the same load with 1 ps steps.

| Figure | Corner | Value | Run |
|---|---|---|---|
| band 0 at fine 0 | tt, wscale 1 | 11.90 GHz | dco bench |
| band 127 at fine 127 | tt, wscale 1 | 1.355 GHz | dco bench |
| least band overlap | tt, wscale 1 | 3.39% (band 126 to 127) | dco bench |
| largest coarse step | tt, wscale 1 | 4.26% (band 11 to 12) | dco bench |
| top coarse step | tt, wscale 1 | 3.11% (band 0 to 1) | dco bench |
| fine range at band 127 | tt, wscale 1 | 4.12% | dco bench |
| band 0 at fine 0 | ss, wscale 2 | 6.63 GHz | single code |
| band 0 at fine 0 | ss, wscale 1 | 8.04 GHz | single code |
| band 127 at fine 127 | ff, wscale 1 | 2.229 GHz | single code |
| band 127 at fine 127 | ff, wscale 2 | 2.197 GHz | single code |
| fine gain at band 48, fine 60 to 68 | tt | 2.49 MHz per LSB (0.080%) | single code |
| coarse step at band 48 to 49, fine 0 | tt | 1.76% (57.5 MHz) | dco bench |
| code for 3.125 GHz | tt | band 48, fine 83 (from the gain above) | single code |
| DCO power at 3.17 GHz (band 48) | tt | 1.18 mW | single code |
| DCO power at 4.71 GHz (band 28, fine 64) | tt | 1.22 mW | single code |
| eight phase buffers at 4.71 GHz | tt | 4.14 mW | single code |

The coarse steps are least regular in the top 32 bands, where the steps at multiples of 8 are smaller than their neighbours (0.97% at band 7 to 8). The switch resistance of the larger bits takes a bigger share of the top band's short edges, so those bits add less than their design value. The fine range at the top band (23%) covers this many times over. Of the other sweeps, only ff with wscale 2 was run here (see Bench).
