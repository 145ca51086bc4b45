# Frequency detector

The frequency detector `freqdet` restarts the ring and the divider on a reference edge, races the first reference period after the restart against the first N DCO periods, and tells the logic which was shorter. In lock it switches to a window mode and reports whether the feedback edge still falls within ±W of the reference edge. It is built from static flip-flops, the TDC's mutex, sense-amplifier flip-flops (a StrongARM stage into a NAND set-reset latch) for the window and inverters, with two ideal resistors, one that sets W and one in the replica of the ring node.

## Sequence

In mode 0 the logic raises `arm` for one reference cycle. The release flops form a two-stage shift register on `ref`, so the first rising edge that sees `arm` high (edge k) raises `restart`, the next one (k+1) raises `hold`, and the one after (k+2) drops both. `restart` is the OR of the two flops and `hold` is the second flop through its driver, so both fall from the same flop edge. The divider is reset synchronously while the ring still runs, the ring is then parked for one cycle, and the release at k+2 starts ring and divider as one wavefront.

The race compares two rising edges at an arbiter. The reference side starts from a copy of the release flop, clocked one edge later (k+3), and passes through copies of the hold driver, the hold pin's gate load, an eighth-size hold device on a replica of the ring node, the divider's clock input and output stages and the feedback-side toggle, each driving the load of its original (see Reference replica). The feedback side is the first `fb_div` edge after the release, through a toggle of the same cell. So both sides carry the same delays, and their difference is the difference between one reference period and N DCO periods.

`race_ref` and `race_fb` reach the two inputs of the TDC's mutex `snp_tdc_mutex` through equal inverter pairs. The mutex passes whichever input rises first, so it has no sampling instant of its own and its offset is mismatch alone; its two outputs carry equal loads. It holds its outputs only while both inputs stay high, so each output clocks a reset flop, cleared by `restart`: the one on the feedback-won output is `fast`, 1 when the feedback edge came first (DCO fast). `valid` rises when either flop is set, through a NOR and an inverter, so after `fast` has settled, and both stay as they are until the restart of the next `arm`.

In mode 1 the release and race parts stay idle and the window pair runs at every reference edge. The early flop samples `fb` delayed by W on the reference edge, and the late flop samples `fb` on the reference edge delayed by W. `in_window` is 1 when the early sample is low and the late sample is high, so a feedback edge between ref − W and ref + W reads as inside. `valid` is held high.

## Window delay

W is a resistor into the gate capacitance of an inverter, and the matching path is the same chain without the resistor, so the inverter delays cancel and W is set by the RC alone. Gate capacitance does not follow `cscale`, so W spreads with `rscale` only and the devices' speed barely enters. The `fb` input passes through two inverters that match the mode gate on the reference side, and their slower second stage moves the window centre onto the reference edge, because a sense flop samples its input a few picoseconds after its clock edge.

| Corner | W, clock path (ps) | W, data path (ps) |
|---|---|---|
| tt | 40.4 | 39.7 |
| ss | 42.8 | 42.1 |
| ff | 36.7 | 37.0 |

These are the delay differences of the window cells inside freqdet, from a short schematic run driven as in the window bench.

## Reference replica

The replica must carry what the release path carries, at every corner, with one netlist. A short run of the detector bench's rig at the raced codes of the clean-clone run of 544e465 (N = 8 and 15 slow, one race each at tt, ss and ff, schematic) timed each stage of both sides. The feedback side's ring start (hold edge to the first ph0 rise), its first N periods less N·T and its divider clock input stage follow the ring's period, which the search sets to N·T at every corner: together 18.1, 16.9 and 18.2 ps at tt, ss and ff as the mean of N = 8 and 15, ±5.6 ps between them. The old replica of the ring node, 10 fF charged through a 5-fin pmos, is a device delay, and it was the stage that moved with the corner. The other stages of the replica drove lighter loads than their originals, so the feedback side was slower there by 16.6, 25.6 and 10.1 ps.

| Stage, N = 8 (ps, tt / ss / ff) | Feedback side | Replica, commit a637a35 | Replica, commit 55e9453 |
|---|---|---|---|
| release flop | 32.3 / 47.8 / 22.7 | 28.1 / 41.6 / 19.8 | 32.1 / 47.6 / 22.5 |
| hold driver | 32.4 / 47.3 / 22.9 | 26.7 / 39.1 / 19.1 | 31.8 / 46.4 / 22.3 |
| ring start, to the first ph0 rise or the replica node | 11.5 / 9.0 / 12.4 | 34.8 / 57.5 / 20.4 | 7.0 / 6.2 / 7.5 |
| first N periods less N·T | 0.1 / 0.7 / 0.3 | | |
| divider clock input | 36.0 / 47.4 / 27.7 | 24.0 / 35.4 / 16.7 | 34.8 / 45.9 / 26.4 |
| divider output | 47.2 / 71.6 / 32.1 | 42.8 / 64.3 / 29.7 | 48.1 / 73.2 / 32.3 |
| toggle | 35.2 / 52.3 / 24.5 | 32.4 / 47.6 / 22.4 | 35.4 / 52.3 / 24.3 |
| start offset, N = 8 | | +5.47 / −10.19 / +13.46 | +5.74 / +4.42 / +6.94 |
| start offset, N = 15 | | −5.76 / −20.21 / +2.42 | −5.54 / −5.54 / −4.70 |

At N = 15 the feedback side's ring start is 4.2, 3.6 and 4.8 ps, its first periods 2.4, 4.5 and 1.8 ps over N·T and its divider clock input 30.0, 39.5 and 22.9 ps. Commit 55e9453 is the netlist of the bench runs below but for q2's load by the replica flop's data pin, there a second flop with its clock held high and now its wire.

So each replica now drives the load of its original: the release flop copy also drives a restart NOR input and the data pin's load, the hold driver copy the 1.3 fF route to the dco's hold pin (the rig's 1 fF and the dco's 0.3 fF) beside the hold pin's gate load, and the divider output copy the 1 fF `fb_div` route and the retime flop's 1-fin input inverter. The ring node is a 7 kΩ resistor into 14 + 14 fins of gate load, held low by the one-eighth hold nmos. Gate capacitance does not follow `cscale`, so its ramp spreads with the resistor only, as the ring's follows its tuned period. The resistor is weak enough against the nmos that the node starts to rise early in the hold edge, as the ring's node does, where the 56-fin hold nmos only just beats the 40-fin stage pull-up (see the failure note on the replica's late release). It ramps into the divider clock input copy as ph0 does, so that stage sees a slope like the divider's. The spread of ±5.6 ps between N = 8 and 15 is the ring's start and the divider's input slope at the bands of the two rates, which a fixed replica cannot follow; the replica sits at their mean.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | 312.5 MHz reference |
| fb_div | in | divider output, raced in mode 0 |
| fb | in | retimed feedback, sampled in mode 1 |
| arm | in | high for one reference cycle starts a restart and race |
| mode | in | 0 search and restart, 1 lock window |
| restart | out | to the divider, high from edge k to k+2 |
| hold | out | to the dco, high from edge k+1 to k+2 |
| fast | out | 1 when the feedback won the race |
| in_window | out | 1 when fb rose within ±W of ref |
| valid | out | race resolved (mode 0), always high in mode 1 |
| vdd, vss | supply | |

## Results

All figures are from schematic (transistor) runs through signoff at the corner named.

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| window | window_errors | 0 | 0 | 0 |
| window | window_early_ps | 38.7 | 43.5 | 36.3 |
| window | window_late_ps | 41.4 | 42.7 | 37.9 |
| detector | wrong_signs | 0 | 0 | 0 |
| detector | start_offset_ps | 6.01 | 6.49 | 6.74 |
| detector | start_errors (row `release_start`) | 0 | 0 | 1 |
| detector | tap_error_ps (row `release_tap`) | 22.8 | 33.8 | 14.0 |

The detector figures are from the detector bench of commit 0b1ae7c (`signoff sim` at each corner: ss alone, then tt and ff side by side, the machine shared with other runs); the clean-clone sign-off run of 8a4eb11 printed the same `wrong_signs`, `start_offset_ps`, `start_errors` and `tap_error_ps` at every corner, and its window bench window_errors 0 with the same edges at tt, ss and ff (38.74 and 41.435 ps, 43.51 and 42.715 ps, 36.25 and 37.93 ps). Its release lines are those of the clean-clone sign-off run of 544e465 at every corner, to 0.01 ps, with the same codes raced. The window figures at tt are from the window bench of commit 0b1ae7c (`signoff sim` at tt), and at ss and ff from commit 414a7d2; at tt every placement at the pins moved by at most 0.06 ps against the clean-clone run of 544e465, window_errors is 0 in both, and the edges moved from 38.77 and 41.445 ps to 38.74 and 41.435 ps. The window pair and its cells are unchanged; the race's new cells share its `ref` and supplies.

The window bench drives `ref` and `fb` through kit buffers. Its `fb` buffer stands in for the retime flop's output. `mode`, `arm` and `fb_div` hold one level for the whole run and come from their sources through 50 Ω. The feedback edge is placed at 0, +30, −30, +50 and −50 ps from the reference edge, as measured at the freqdet pins, and then swept across both window edges, in 2 ps steps from 32 to 48 ps (the limits of both edges) and 4 ps steps out to 24 and 60 ps, so an edge inside the limits is found to 2 ps and one outside them fails. The outputs are loaded with the Liberty D-pin capacitance of the logic's input flops, and `restart` and `hold` with the gate loads of the divider and dco inputs. The bench runs damped trap (`xmu=0.45`), without which the ff run stopped on a too-small time step in the reference buffer, at a 16 ps step limit (200 steps a cycle) with `chgtol=1e-17`. The default chgtol is far above the cells' node charges, so without it the step control never shortens the step at an edge; with it the edges take steps of 1 to 3 ps and the quiet parts of each cycle the limit. The window figures are from `signoff sim` of commit 414a7d2 at each corner (schematic). Against the 4 ps bench of the clean-clone run of b2b461f, every judgement at tt and ss is the same, the placements at the pins move by at most 0.20 ps and the edges by 0.04 to 0.175 ps. At ff the placement at +38.9 ps now reads outside, so the late edge moves from 39.87 to 37.91 ps: the late edge lies within about 0.1 ps of that placement, and the same deck at a 1 ps limit also reads it outside (late edge 37.79 ps, the other 32 judgements the same), so the 4 ps figure was the step's (see the failure note on the window step limit).

The detector bench also makes the release checks. Its rig holds the dco with its phase buffers and lane loads, the divider, the retime flop, the tap dummies and freqdet, and the ring is released by freqdet's own hold. Every race deck writes the eight phases and `hold`, and two releases of the bench's own run at fine 64 at the end bands, band 0 with N = 15 and band 127 with N = 8, where the ring's start delay is shortest and longest. They start when the first round of free runs has ended, band 127 first, and run beside the later rounds. A release is read over N + 3.5 periods after edge k+2. Its run lasts N + 3.5 periods of a bound on the band's period, the start table scaled by the nearest band run at fine 64 and 20% over at band 0, 10% over at band 127 (at ff band 0 runs 9.5% slower than that scaling, and band 127 is within 1% of it at every corner in the sign-off run of b2b461f). The bench then reads the run up to N + 3.5 of the last four periods that it ran. ngspice gives the same waveform up to an earlier stop: a band 0 release at ff stopped at 8.084 ns and at 8.400 ns agreed at every time point before 8.084 ns, so the end bands read what a run stopped at N + 3.5 periods reads.

Each release's first period after the hold edge must be in 45° order with every spacing within 25% of T/8, and the N-th tap edge, ph0's (N+1)-th rise after the hold edge since its own release rise is edge 0, is compared with N·T after the hold edge. It comes late by the ring's start delay, which grows with the band. At tt (schematic, detector bench of commit c3ebdf5):

| Release | Band, fine | N | T (ps) | First-period spacing error (ps) | Ring start (ps) | Tap edge less N·T (ps) |
|---|---|---|---|---|---|---|
| race, N = 8 fast | 64, 58 | 8 | 396.15 | 0.23 | 11.14 | +11.32 |
| race, N = 8 slow | 65, 69 | 8 | 403.96 | 0.20 | 11.49 | +11.60 |
| race, N = 15 fast | 28, 60 | 15 | 211.44 | 1.16 | 4.06 | +6.59 |
| second race, N = 15 fast | 27, 82 | 15 | 211.26 | 1.16 | 4.06 | +6.67 |
| race, N = 15 slow | 29, 56 | 15 | 215.44 | 1.14 | 4.16 | +6.60 |
| end band | 0, 64 | 15 | 93.30 | 2.90 | 0.72 | +6.38 |
| end band | 127, 64 | 8 | 723.12 | 1.80 | 25.65 | +22.80 |

At ss the races give +8.10 to +9.76 ps and band 127 +33.77 ps. At ff they give +6.51 to +12.72 ps and band 127 +14.01 ps, and band 0's first period is in order but one spacing is 2.47 ps off T/8, beyond the 2.0 ps of the tolerance, which is the one start error there.

Up to commit 1cfaa65 a release bench of its own made these checks at bands 0 and 127 and at the bands at fine 64 nearest 2.5 and 4.6875 GHz (64 and 28 at tt, 35 and 13 at ss, 114 and 54 at ff), after a band search of its own free runs, with the stop of each release from a free run of its band. The races now take the place of the two bands near the rates: they release the ring at codes within 1% of N = 8 and 15, in those bands or the bands next to them (113, 115, 53 and 55 at ff). In the clean-clone sign-off run of b2b461f those two releases gave tap errors of +6.50 to +12.56 ps and spacing errors of 0.22 to 1.41 ps, the races here +6.51 to +12.72 ps and 0.20 to 1.48 ps.

The detector bench races each case at a code whose error is 0.90 to 1.00% on the asked side, since a smaller error is the harder case. The search brackets the period of the 1.00% error to two adjacent bands at fine 64, then to two adjacent fine codes in the nearest band, and takes the code inside the window nearest to 1.00%. When that band has no code in the window, its two neighbours are searched. Each step runs the code expected at the target. At fine 64 this comes from a short table of tt periods (bands 0, 24, 28, 61, 64 and 127) scaled by the bands already run, and the two bands next to it are run together once it lies within three bands of one run. In a band, one fine code is run at a time, interpolated between the codes run on either side of the target, or on from the nearest code by a fine step of 0.24 ps scaled as the band's period and by the steps measured so far. A bracket that keeps more than half its width three steps in a row is halved, and a search that still finds every code on one side after three steps reaches twice as far at each further step. Since the period rises with band and fine code, which the bench checks on the codes run, the search picks the code that a search over every code would pick, whatever the path. The raced DCO runs slower than its free run, so when its own frequency in the race falls outside the window, the search is done again with that shift added to every free-running error and the new code is raced. The last race must lie in its window. That second search keeps its codes 0.01% inside both edges, since the shift repeats from code to code to 0.001 to 0.009% (Every divide ratio). Where the three bands hold no code in the window, as at ss, where the fine step near the targets is about 0.1% at N = 8 and 0.2% at N = 15, the window's inner edge moves in to 1.00% less the finest step at the 1.00% point of the three bands (and twice the margin on a second search), by 0.50% at most, and the code nearest to 1.00% within it is taken; the code next to the 1.00% point on the inner side of that band then lies in it. This is no easier than 1%: the outer edge stays at 1.00% on the asked side, so every raced DCO is at most 1% off, and a smaller error gives the arbiter a smaller gap to resolve. Where the window holds a code, as at N = 8 and 15 at every corner in the runs below, the rule picks the code it picked before: run at ss, and at tt and ff every second race recorded below lies more than 0.01% inside both edges. A step wider than 0.50% fails the case with the nearest codes found. The cases share their free runs: the bench runs in rounds the codes that the cases ask for next, each code once, and a case ready to race waits one round while another still searches, so that the races run together. The search and checks take any N from 8 to 15. The sign-off runs N = 8 and 15; `--ratios` runs others (Every divide ratio).

The bench reads `fast` and `valid` after each race, and a case with any wrong race counts as one wrong sign. The start offset is the feedback side's delay after the release less the reference side's, each less its ideal time (N·T and one reference period). The bench also prints the feedback edge less the reference edge at the arbiter's inputs, the margin that the arbiter resolves.

| Corner | N | DCO | Band, fine | Free run | Raced | fast | Start offset (ps) | fb after ref at the arbiter (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | fast | 64, 58 | +0.985% | +0.972% | 1 | +5.18 | −25.62 |
| tt | 8 | slow | 65, 69 | −0.966% | −0.980% | 0 | +5.54 | +37.20 |
| tt | 15 | fast | 28, 60 | +0.919% | +0.894% | 1 | −6.01 | −34.42 |
| tt | 15 | fast | 27, 82 | +1.001% | +0.977% | 1 | −5.93 | −36.88 |
| tt | 15 | slow | 29, 56 | −0.955% | −0.980% | 0 | −5.73 | +25.95 |
| ss | 8 | fast | 35, 65 | +0.964% | +0.914% | 1 | +3.21 | −25.76 |
| ss | 8 | slow | 36, 62 | −0.971% | −1.019% | 0 | +3.96 | +36.90 |
| ss | 8 | slow | 36, 61 | −0.869% | −0.916% | 0 | +3.96 | +33.55 |
| ss | 15 | fast | 12, 69 | +0.995% | +0.933% | 1 | −6.49 | −36.08 |
| ss | 15 | slow | 13, 62 | −0.949% | −1.008% | 0 | −5.99 | +26.61 |
| ss | 15 | slow | 14, 41 | −0.870% | −0.928% | 0 | −5.91 | +24.07 |
| ff | 8 | fast | 113, 61 | +0.975% | +0.974% | 1 | +6.19 | −24.67 |
| ff | 8 | slow | 115, 72 | −0.970% | −0.972% | 0 | +6.74 | +38.17 |
| ff | 15 | fast | 53, 71 | +0.959% | +0.954% | 1 | −5.22 | −35.51 |
| ff | 15 | slow | 55, 57 | −0.992% | −1.001% | 0 | −4.89 | +27.40 |
| ff | 15 | slow | 55, 56 | −0.925% | −0.932% | 0 | −4.12 | +25.95 |

These are from the detector bench of commit 0b1ae7c (schematic, `signoff sim` at each corner). Every case raced the codes of the clean-clone run of 544e465, so the free runs, the raced errors and the second races are the same. At ss the bench of commit 12d02ff, with the window that reaches in and the second search's margin (below), raced the same codes with the same figures through `signoff sim`: every line of the ss rows above, `wrong_signs` 0, `start_offset_ps` 6.489, `start_errors` 0 and `tap_error_ps` 33.766, those of the clean-clone run of 8a4eb11. The fine step is about 0.1% of the period at N = 8 and 0.2% at N = 15 at ss, so the window often holds no code of the nearest band, and the N = 15 slow case at ss took its code from the next band. The offsets lie within +3.2 to +6.7 ps at N = 8 and −4.1 to −6.5 ps at N = 15, and the arbiter resolves edges 24 ps or more apart. With the sense flop and the 10 fF replica of commit a637a35 the same codes gave −10.2 and −20.3 ps at ss and +13.5 ps at ff, and N = 15 slow read fast at ss (the failure note on the wrong sign at ss).

At tt with the freqdet of that time, the sense flop and the 10 fF replica (schematic, `signoff sim` at tt, run of commit 01f8c6d: this bench before it moved onto the shared module `lib/snipe_bench.py`, with the same search, free runs and decks):

| N | DCO | Band, fine | Free run | Raced | fast | Start offset (ps) | fb after ref at the flop (ps) |
|---|---|---|---|---|---|---|---|
| 8 | fast | 64, 58 | +0.985% | +0.972% | 1 | +4.90 | −25.90 |
| 8 | slow | 65, 69 | −0.966% | −0.980% | 0 | +5.47 | +37.13 |
| 15 | fast | 28, 60 | +0.919% | +0.894% | 1 | −6.25 | −34.66 |
| 15 | fast | 27, 82 | +1.001% | +0.977% | 1 | −6.21 | −37.16 |
| 15 | slow | 29, 56 | −0.955% | −0.980% | 0 | −5.76 | +25.92 |

The N = 15 fast case raced twice: at band 28 its raced DCO came out 0.006% short of the window, and with that shift bands 28 and 29 hold no code inside it, so the second race is in band 27. The bench of commit 085d7fd raced the same codes with the same race figures; its longer free runs put the free-run column up to 0.011% away from these.

The 11 ps spread between N = 8 and 15 comes from the ring's start delay and the divider's input slope, both of which follow the band; the replica sits at their mean at every corner (Reference replica).

## Every divide ratio

`make detector-ratios` runs the detector bench at N = 8 to 15 at one corner (`CORNER=ss` by default), standalone into `build/work/detector-ratios/CORNER` with its log beside it, and prints the table of cases at the end; a failing case does not stop the others, and the target fails when one does. `RATIOS` runs fewer. The bench takes the ratios as an argument (`--ratios 8,9,10`), not from the environment, so the sign-off always runs N = 8 and 15.

At ss (schematic, transistors), commit 12d02ff (whose bench is that of 312be89): N = 9 to 14 from `make detector-ratios RATIOS=9,10,11,12,13,14`, and N = 8 and 15 from `signoff sim` of the detector at ss, each run with `DETECTOR_JOBS=1` so that the two held two cores. Each row is the case's last race; the window is that of its search.

| N | DCO | races | band, fine | window | free run | raced | fast | sign | start offset (ps) | release | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | fast | 1 | 35, 65 | +0.90 to +1.00% | +0.964% | +0.914% | 1 | right | +3.21 | ok, tap +9.56 ps | pass |
| 8 | slow | 2 | 36, 61 | −0.90 to −1.00% | −0.869% | −0.916% | 0 | right | +3.96 | ok, tap +9.76 ps | pass |
| 9 | fast | 1 | 30, 60 | +0.90 to +1.00% | +0.955% | +0.906% | 1 | right | +0.90 | ok, tap +8.74 ps | pass |
| 9 | slow | 1 | 31, 56 | −0.90 to −1.00% | −0.904% | −0.953% | 0 | right | +1.58 | ok, tap +8.86 ps | pass |
| 10 | fast | 1 | 26, 58 | +0.90 to +1.00% | +0.954% | +0.904% | 1 | right | −0.92 | ok, tap +8.24 ps | pass |
| 10 | slow | 1 | 26, 72 | −0.90 to −1.00% | −0.901% | −0.951% | 0 | right | −0.31 | ok, tap +8.35 ps | pass |
| 11 | fast | 2 | 21, 86 | +0.90 to +1.00% | +1.011% | +0.956% | 1 | right | −2.87 | ok, tap +8.11 ps | pass |
| 11 | slow | 1 | 23, 59 | −0.90 to −1.00% | −0.937% | −0.997% | 0 | right | −1.79 | ok, tap +8.11 ps | pass |
| 12 | fast | 1 | 20, 46 | +0.90 to +1.00% | +0.964% | +0.902% | 1 | right | −4.05 | ok, tap +7.90 ps | pass |
| 12 | slow | 1 | 21, 39 | −0.90 to −1.00% | −0.923% | −0.981% | 0 | right | −3.54 | ok, tap +7.93 ps | pass |
| 13 | fast | 1 | 17, 60 | +0.83 to +1.00% | +0.896% | +0.835% | 1 | right | −4.93 | ok, tap +8.00 ps | pass |
| 13 | slow | 1 | 17, 70 | −0.90 to −1.00% | −0.912% | −0.975% | 0 | right | −4.44 | ok, tap +7.98 ps | pass |
| 14 | fast | 1 | 14, 69 | +0.90 to +1.00% | +0.971% | +0.905% | 1 | right | −5.90 | ok, tap +7.93 ps | pass |
| 14 | slow | 2 | 16, 45 | −0.90 to −1.00% | −0.870% | −0.935% | 0 | right | −5.19 | ok, tap +8.09 ps | pass |
| 15 | fast | 1 | 12, 69 | +0.90 to +1.00% | +0.995% | +0.933% | 1 | right | −6.49 | ok, tap +8.10 ps | pass |
| 15 | slow | 2 | 14, 41 | −0.90 to −1.00% | −0.870% | −0.928% | 0 | right | −5.91 | ok, tap +8.15 ps | pass |

Every case reads the right sign, and the search settled on a code at every N. Only N = 13 fast took the window that reaches in: bands 16, 17 and 18 hold no code within +0.90 to +1.00% (band 17 steps from +1.064% at fine 59 to +0.896% at fine 60, 0.169%, the finest of the three), so the window was +0.831 to +1.00% and its race came out at +0.835%. Four cases raced twice: N = 11 fast (band 22, fine 65, free run +0.955%, raced +0.891%, start offset −2.96 ps), N = 14 slow (band 15, fine 62, −0.955% and −1.018%, −5.27 ps) and, in the sign-off run, N = 8 and 15 slow as in the table above. The raced DCO's shift from its free run repeated to 0.002% between the two races of N = 8, 14 and 15 slow, but to 0.009% at N = 11 fast, whose second race moved from band 22 to band 21 (−0.064% and −0.055%), close to the second search's 0.01% margin. The start offset runs from +3.96 ps at N = 8 through +0.90 to +1.58 ps at N = 9 to −6.49 ps at N = 15, the spread of the ring's start and the divider's input slope with the band (Reference replica), inside 8 ps at every N. The release of every race is in order within the spacing tolerance, and the tap edge of the last race of each case is +7.90 to +9.76 ps late, over the 8 ps of the `release_tap` row in 11 of the 16 cases (the row's figure at ss is band 127's +33.77 ps, and it is missed there already). The ratios run took `cpu_s` 3947 and `cpu_chain_s` 927 s for 12 cases (70 free runs, 14 races and both end releases, which it runs as the sign-off does); the sign-off run of N = 8 and 15, 1758 and 820 s. Not run: tt and ff.

The free runs settle 2 ns and measure the next 1.2 ns at every band, three periods at N = 8. A run's period comes from one period at least, and a run whose span shows fewer than two rising edges, a slow band far from the targets at a slow corner, is run again with a 2.4 ns span. Up to commit 085d7fd they measured 2 ns (bands up to 64), or settled 3.5 ns and measured 3 ns above. ngspice gives the same waveform up to the earlier stop, so the tt runs of 085d7fd show that the shorter runs read −0.0018 to −0.0073% off the longer ones at bands up to 64 and −0.009 to −0.013% at bands 65 and 66, below each run's own drift from its first to its last period (+0.002 to +0.043% at the bands raced). The race measures its period about 3 ns after the release, and the raced DCO runs 0.013 to 0.025% slower than its free run at tt.

| Detector bench at tt (schematic) | 085d7fd | 01f8c6d | 01ec55e |
|---|---|---|---|
| free runs | 42 | 19 | 19 |
| races | 5 | 5 | 5 |
| CPU of the five races (s) | 632 | 524 | 444 |
| CPU in all, `cpu_s` (s) | 2104 | 959 | 834 |
| longest chain, `cpu_chain_s` (s) | 848 | 414 | 353 |

Each figure is held to a tolerance. The same codes run the same race decks, so the race figures may not move at all; the free-running error of a raced code may move by what the shorter free runs read off the longer ones.

| Figure | Tolerance | tt, 085d7fd | tt, 01f8c6d and 01ec55e |
|---|---|---|---|
| `wrong_signs` | none (a count) | 0 | 0 |
| `start_offset_ps` | none | 6.252 | 6.252 |
| raced codes (band, fine) | none | 64, 58; 65, 69; 28, 60 and 27, 82; 29, 56 | the same |
| raced error, start offset, fb after ref at the flop | none | the table above | the same |
| free-running error of the raced codes (%) | 0.013 | +0.983, −0.977, +0.916 and +0.999, −0.958 | +0.985, −0.966, +0.919 and +1.001, −0.955 |
| release `start_errors` | none (a count) | 0 | 0 |
| release `tap_error_ps` | none | 22.802 | 22.802 |

With the release checks (commit c3ebdf5, `signoff sim` at each corner) the end-band releases ran the same waveform as the release bench's runs in the clean-clone sign-off run of b2b461f at every time point before that run's stops, at every corner, and every release line and both figures are those of that run: `start_errors` 0, 0 and 1 and `tap_error_ps` 22.802, 33.766 and 14.014 at tt, ss and ff. Every race and free-run line is that of the detector bench in the same sign-off run.

Commit 01ec55e is the bench on the shared module, run through `signoff sim` at tt beside the release bench and two other benches' runs; the same codes were raced with the same race figures as in the clean-clone sign-off run of 25344e7, whose detector bench was still that of 085d7fd.

The same five race decks took 17% less CPU in the later run, which had fewer runs beside it, so at the load of the run of 085d7fd the bench would take about 1150 s. Each round starts when its last run has ended, so the longest chain is the sum of each round's longest run. The bench asks for up to `DETECTOR_JOBS` runs at once (ten by default, the most a round holds and the two end-band releases), and the machine-wide run pool of the shared module holds them to the cores; the run above had four at once.

Before the search was shared, at ss (schematic, `signoff sim` at one corner, two runs side by side):

| Runs at ss | CPU (s) |
|---|---|
| free run, one code | 24 to 42 |
| race, one code | 94 to 133 |
| N = 8 fast, 7 runs | 273 |
| N = 8 slow, 10 runs | 438 |
| N = 15 fast, 8 runs | 392 |
| N = 15 slow, 15 runs | 691 |
| longest chain (both end bands, then N = 15 slow) | 733 |
| whole bench | 1868 |

The window bench prints its CPU time (`cpu_s`). Through `signoff sim` at tt, with the machine shared, it took 480 s with 45 placements at commit 085d7fd and 279 s with the 33 above at commit 33b3b91 (window_errors 0, edges 38.73 and 41.27 ps against 38.73 and 41.30 ps). Larger step limits than 4 ps with the default chgtol stopped on a too-small step or moved the placements at the pins by up to 0.6 ps (see the failure notes). At commit 2d225f5, with `mode`, `arm` and `fb_div` from their sources in place of three kit buffers, it took 176 s at tt, 290 s at ss and 221 s at ff (`signoff sim` at one corner each, the machine shared), against 346, 357 and 350 s in the clean-clone run of commit 25344e7; every placement and judgement is the same at ss and ff, one placement at tt moves by 0.001 ps, and those figures were the ones of the table above before commit 414a7d2. At commit 414a7d2, with the 16 ps limit and `chgtol=1e-17`, its deck run under ngspice with `rusage` took 51,571 Newton iterations at tt (14,304 accepted and 3,163 rejected steps) against 68,116 (29,216 steps, none rejected) at 4 ps, 57,373 at ff against 67,734, and 45,056 at ss, where the 4 ps bench was not rerun with its counts. Run side by side at tt, the two took 184 and 256 s. Through `signoff sim`, the three corners side by side in the run pool, it took 131 s at tt, 116 s at ss and 160 s at ff, against 294, 302 and 295 s in the clean-clone run of b2b461f. The fault that swaps the window taps took 51,559 iterations at tt against 68,118 (135 s through `signoff sim`), and still gives window_errors = 3 at tt, ss and ff (`signoff sim` of 414a7d2 with the patch applied). In the clean-clone `.ci/run` of commit cf2c148 the bench took 164, 146 and 202 s at tt, ss and ff with the figures above, and the fault 129, 113 and 140 s, with window_errors = 3 at each corner.

The release checks cost the detector bench its two end-band releases, which start when the first round has ended and run beside the rounds, so the chain is the longer of the rounds and the first round followed by the longer release. In the run of commit c3ebdf5 (`signoff sim`, the three corners side by side beside other benches' runs) the bench printed `cpu_s` 1160, 1374 and 1196 s and `cpu_chain_s` 392, 618 and 374 s at tt, ss and ff. In the clean-clone sign-off run of b2b461f the detector and release benches took 743 + 618, 905 + 620 and 760 + 589 s (chains 299, 498 and 284 s, and 204, 244 and 218 s). The free runs and races are those of that run with the same time points, and together they took 21 to 30% more CPU here on the busier machine (single runs 0.8 to 1.8 times as much, the races 93 to 105 s against 67 to 80 s at tt). The chain of the rounds is that of the sign-off run, 299, 498 and 284 s there, and the first round with the band 127 release is shorter (under 200 s at ss there). The bench ran 26, 25 and 30% fewer time points than the two benches together (35,796 against 48,664 at tt), and its end releases, run to their bounds, 1 to 8% more than the release bench's. At the CPU of each run in the sign-off run of b2b461f, with the end releases scaled by their time points, it takes about 940, 1120 and 910 s a corner, against 1361, 1525 and 1349 s for the two benches. The release bench's band search and its two releases near the rates, which are gone, took 432, 422 and 446 s there.

In the clean-clone sign-off run of 8a4eb11, on a faster machine, the bench took 494, 611 and 501 s (chains 167, 290 and 160 s) at tt, ss and ff. With the arbiter and the loaded replica (commit 0b1ae7c, `signoff sim`: ss alone, then tt and ff side by side, the machine shared with other runs) the bench printed `cpu_s` 1578, 1853 and 1576 s and `cpu_chain_s` 499, 831 and 470 s at tt, ss and ff, against 1158, 1366 and 1146 s (chains 393, 618 and 372 s) in the clean-clone sign-off run of 544e465. It ran the same runs at the same codes. Its free runs, which hold no freqdet, took 1.37 to 1.44 times their CPU in that run, and its races and end releases 1.32 to 1.35 times, so the rise is the machine's load. The race and release decks carry 17 more devices (952 against 935, 44 more circuit equations) with the same time points and Newton iterations (8945 in the band 0 release at ss); those two band 0 decks run side by side took 117.9 and 95.1 s, then 125.9 and 116.5 s. At the CPU of each run in the clean-clone run, the added devices cost under 2% of the races and releases, about 15 s a corner, and at ss the bench stays over its 1200 s budget as before. At commit 12d02ff (`signoff sim` at ss, `DETECTOR_JOBS=1`, beside other benches' runs in the pool) it printed `cpu_s` 1758 and `cpu_chain_s` 820 s with the same 19 free runs, 6 races and 2 end releases as 0b1ae7c, against 1853 and 831 s there and 611 and 290 s in the clean-clone run of 8a4eb11 on a faster machine. Its chain is the sum of eleven rounds, five of them holding a race (106 to 132 s each), since a case ready to race waits one round at most and the four first races fell in four rounds.

Since commit d59ee43 every rig deck keeps only the vectors it writes and solves on KLU in place of Sparse 1.3, with the same time points and Newton iterations. Run with the header, cells netlist and ngspice setup of the clean-clone sign-off run of b8bed6b (schematic, commit d329ed3), every line that the bench printed at tt, ss and ff was that run's but the CPU lines and the runs at once (one here), and beside the bench of 34276b7 at tt it took 1170 s against 1287 s of CPU (failure note on the detector and release benches' CPU, Step limit and solver).
