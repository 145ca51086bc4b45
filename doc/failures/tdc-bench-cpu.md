# tdc bench over its CPU share

**What happened.** The tdc bench took 1757 s of CPU at tt (commit 085d7fd, `signoff sim` at tt with the machine shared), while the five own block benches together have 1800 s a corner and a longest chain of 600 s (the architecture, Run time); the bench is one ngspice run, so its chain is its whole CPU. None of the attempts below was kept: at commit 33b3b91 the same deck took 1510 s at tt with every figure unchanged, 14% less only because the machine was less loaded.

**Cause.** The cost is in the edges, not the idle time. Each of the 86 reference cycles takes about 640 accepted and 240 rejected steps at 3.3 Newton iterations each. Of the accepted steps about 130 fall while the start edge runs down the 17 taps and about 150 while the line flushes after the reset, and only about 130 at the 20 ps limit between edges; the rest follow the input edges. Every step evaluates the 492 devices of the block and the 64 of the kit cells. The sweep's 85 offsets are all needed: at 3 ps spacing every offset inside the range borders a code edge at some corner, the saturated ends (beyond ±94 ps at tt, ±120 ps at ss) give the range and the last code edge, and the counts (bubbles, settling, sign) are taken over every offset.

**Attempts.** A 6-cycle copy of the deck (offsets −100 to +100 ps in 40 ps steps, tt, schematic) against the bench's settings (gear, trtol 0.3, reltol 1e-4). The shift is the largest change, over the taps of a cycle, of a tap's crossing time less the sample clock's, the margin that decides a code.

| Setting | Accepted / rejected steps | Newton iterations | CPU (s) | Largest margin shift |
|---|---|---|---|---|
| bench settings | 4940 / 1854 | 22443 | 148 | – |
| trtol 0.6 | 4044 / 1430 | 18607 | 126 | 0.63 ps |
| trtol 1, trap, or reltol 3e-4 from the start | stopped at 79 to 99 ps on a 2e-23 s step in the ref buffer during the supply ramp | | | |
| gear to 0.4 ns, then trap | 3884 / 1286 | 17386 | 134 | 0.40 ps |
| gear to 0.4 ns, then trtol 1 | 3594 / 1189 | 16374 | 114 | 1.64 ps |
| gear to 0.4 ns, then reltol 1e-3 and trtol 0.03 | 4944 / 1853 | 21188 | 150 | 0.045 ps |
| reference period 1.6 ns (same offsets) | 4339 / 1874 | 21305 | 131 | 0.069 ps |
| trtol 3 outside each cycle's edges (stop and resume twice a cycle) | 7646 / 2761 | 35070 | 252 | – |
| `bypass=1` | unchanged, waveforms bit-identical | 22443 | – | 0 |

CPU times on this machine move by up to 15% with its load, so the iteration counts are the firmer measure. With 32 code edges on a 3 ps grid, a margin shift of 0.3 ps or more is likely to move one of them across a grid point, which changes step_ps by 0.2 ps, range_ps by 3 ps or the DNL and missing codes of the open rows; the two settings that shift the margins by less than 0.07 ps save only 5 to 6% of the iterations.

A second round on the same copy (tt, schematic); the bench settings were run again, since CPU moves with the machine's load:

| Setting | Accepted / rejected steps | Newton iterations | CPU (s) | Largest margin shift |
|---|---|---|---|---|
| bench settings, run again | 4940 / 1854 | 22443 | 126 | – |
| enable from its source through 50 Ω | 4927 / 1841 | 22349 | 123 | 0.022 ps in the second cycle, under 0.001 ps after |
| and the 17 kit-inverter loads as 0.62 fF, their Liberty A-pin capacitance (kept) | 4924 / 1852 | 22358 | 92 and 109 (two runs) | 0.14 ps in the first cycle, 0.013 ps in the second, under 0.001 ps after |
| kept setting, gear to 0.4 ns, then reltol 1e-3 and trtol 0.03 | 4917 / 1865 | 21122 | 106 | 0.023 ps |
| kept setting, ref and fb buffers as the kit's schematic (no extracted RC) | 4983 / 1870 | 22621 | 109 | 0.61 ps, and both edges 10 ps earlier |
| kept setting, 50 ps step limit | 4367 / 1830 | 21182 | 88 | 0.092 ps |
| kept setting, 50 ps, gear to 0.4 ns, then reltol 1e-3 and trtol 0.03 | 4365 / 1799 | 19856 | 94 | 0.092 ps |
| kept setting, fb high for one DCO period at 4.6875 GHz (213 ps) in place of half the reference period | 4860 / 1844 | 22072 | 100 | 0.064 ps |
| kept setting, `.save` of the written vectors only | unchanged | 22358 | 104 | 0 |

The kit cells carry their extracted RC, so the 17 inverters and the enable buffer held 832 of the 2382 circuit equations; without them the matrix load takes 25% less time at the same steps. The first two cycles are the only ones that move: the sample flops are clocked for the first time there from their start-up state, and at the bench's first offsets (−126 and −123 ps) every corner reads a saturated code. The 50 ps limit shifts the margins by 0.09 ps for 5 to 6% fewer iterations, a short fb pulse moves its falling edge into the flush but saves only 1.3%, and the kit buffers' schematic moves both edges and the margins, so none of these was kept. The looser Newton tolerance alone shifted the copy's margins by only 0.023 ps for 5.5% fewer iterations, so it went through the whole bench at tt and ss on top of the kept setting: at tt every figure held (1280 s, against 1183 s for the kept setting in an earlier run under another load), but at ss the offsets measured at the pins moved by up to 0.10 ps, and step_ps went from 7.208 to 7.205 ps, range_ps from 115.60 to 115.55 ps and dnl_max_lsb from 0.7455 to 0.7458 with every reading the same, so it was not kept; its ff run was stopped.

**Fix.** The kit-inverter loads are now their Liberty A-pin capacitance (0.62 fF at TT, scaled with cscale like every capacitor of the bench), enable comes from its source through 50 Ω, and the transient ends 100 ps after the falling ref edge of the last counted cycle, where before it ran one period further, through a cycle that no figure read. The step control chosen in the failure note on the tdc bench's solver (gear, trtol 0.3, reltol 1e-4, 20 ps limit), the 85 offsets and the 312.5 MHz reference stay. Through `signoff sim` at one corner each (commit 2d225f5, schematic, the machine shared):

| Corner | cpu_s, 25344e7 (clean-clone CI run) | cpu_s, 2d225f5 | Readings of the 85 cycles against 25344e7 |
|---|---|---|---|
| tt | 1674 | 1183 | every tap word, sign and settle flag the same; pin offsets within 0.001 ps |
| ss | 1565 | 1162 | the same; pin offsets within 0.002 ps |
| ff | 1828 | 1445 | the same; pin offsets within 0.001 ps but one, +93.5 ps (saturated), read 0.21 ps off |

A second run at tt wrote the same waveform file bit for bit in 1309 s, under another load of the machine. Every printed figure is that of 25344e7 at each corner (tt: step 5.622, step_min 5.426, range 88.83 ps, DNL 1 LSB, one missing code, offset 1.495 ps; ss: 7.208, 7.198, 115.6 ps, 0.7455 LSB, no missing code, one bubble, six settle errors, 1.568 ps; ff: 4.625, 4.426, 70.89 ps, 1.015 LSB, one missing code, 0.00038 ps). Not met: the bench is still one chain of 1160 to 1450 s against 600 s, and with the divider and window decks of 2d225f5 and the cosim bench of 25344e7 the own block benches take 2150 to 2550 s a corner before the release bench, against 1800 s for all five; a shorter chain needs the sweep split over runs side by side, which adds about 3% for their starts.

## The sweep in parts

**What happened.** In the clean-clone run of 8a4eb11 the deck took 567 s at tt, and 1422 s on the slowest machine seen (SNIPE architecture, Run time), where the own block benches have a longest chain of 600 s; one run is its whole chain.

**Attempt.** The sweep runs as three transients of the same deck side by side through the run pool (commit 56fa125): offsets −126 to −42 ps (29 cycles, from the start as the whole deck), −39 to +42 ps and +45 to +126 ps (28 each), each of the last two after two warm-up cycles at the two offsets before it, which no figure reads. The single deck of 6d0f16f was run beside it on the same day: at tt by the yardstick run (1607 s), at ss here (1416 s, every figure that of 2d225f5 to the printed digit). `signoff sim` at one corner at a time, schematic, the machine shared by five workers and slower than in the 8a4eb11 run:

| Corner | Parts' CPU (s) | cpu_s / cpu_chain_s (s) | Single deck (s) | Chain against the single deck |
|---|---|---|---|---|
| tt | 620, 593, 633 | 1849 / 636 | 1607 | 0.40 |
| ss | 512, 519, 520 | 1555 / 524 | 1416 | 0.37 |
| ff | 543, 493, 546 | 1586 / 550 | not run | – |

The chain is 0.37 to 0.40 of the single deck, 510 to 560 s in the slowest machine's seconds (its single deck took 1422 s at tt and 1374 s at ss), inside the 600 s chain but by less than a tenth; the total is 10 to 15% higher than the single deck's, of which the four warm-up cycles and the three starts are about 5%, and the rest the machine's load.

Every tap word, sign and settle flag of the 85 cycles is that of the single deck at tt and ss. The first part's waveform is the single deck's bit for bit. In the other two, the offsets measured at the block pins differ from the single deck's by up to 0.30 ps at tt and 0.33 ps at ss (rms 0.11 and 0.14 ps), with no decay along the part: 19 cycles into the third part the difference is still 0.30 ps, and a few cycles (−3 to +9 ps, and +42 ps) agree to 0.0001 ps. The ref buffer's delay alone moves by 0.09 ps from one run to the other with the same input. This is the step control's own error (gear, trtol 0.3, about 0.3 ps from a tighter run, the failure note on the block decks' CPU), drawn again by any change of the run's start, not the flops' history: the third part at tt with 6 and with 14 warm-up cycles in place of 2 (656 and 810 s) read every word the same, and its offsets differed from the single deck's by up to 0.34 and 0.24 ps (rms 0.12 and 0.09 ps) and from the 2-cycle part's by up to 0.35 and 0.29 ps.

| Figure | tt single | tt parts | ss single | ss parts | ff single (2d225f5) | ff parts |
|---|---|---|---|---|---|---|
| step_ps | 5.622 | 5.622 | 7.208 | 7.209 | 4.625 | 4.627 |
| step_min_ps | 5.426 | 5.435 | 7.198 | 7.209 | 4.426 | 4.426 |
| range_ps | 88.83 | 88.83 | 115.6 | 115.6 | 70.89 | 70.89 |
| dnl_max_lsb | 1 | 1 | 0.7455 | 0.7316 | 1.015 | 1.023 |
| missing_codes | 1 | 1 | 0 | 0 | 1 | 1 |
| bubbles | 0 | 0 | 1 | 1 | 0 | 0 |
| sign_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| settle_errors | 0 | 0 | 6 | 6 | 0 | 0 |
| zero_taps | 0 | 0 | 0 | 0 | 0 | 0 |
| offset_ps | 1.495 | 1.495 | 1.568 | 1.556 | 0.00038 | 0.0016 |

The code edges are the midpoints of the pin offsets on either side of a code change, so the pins' 0.1 to 0.3 ps move the steps, the DNL and the offset in their last printed digits with every reading the same: step_min_ps at tt went to 5.427 and 5.423 with the 6 and 14 warm-up cycles. At ss two judged figures moved, step_ps from 7.208 to 7.209 ps and dnl_max_lsb from 0.7455 to 0.7316 LSB, and at ff the same two, from 4.625 to 4.627 ps and from 1.015 to 1.023 LSB against the single deck of 2d225f5 (the ff waveform of a single deck was not at hand, so its readings were not compared; moves of this size come from the pins, since one reading moved would shift a code edge by 1.5 ps). No verdict moved with them. A longer warm-up does not bring them back, since the single deck's figures are themselves one draw of the same 0.3 ps error; holding them to the printed digit needs the step control's error on the pin edges under about 0.01 ps, which was not tried.

**Status.** The bench runs in parts (commit 56fa125). Open: the two judged figures (step_ps, dnl_max_lsb) that move in their last digits at ss and ff while every reading stays, and a chain margin of under a tenth, which four parts would widen to about 0.3 of the single deck at two more warm-up cycles, not run since a corner would then take four cores at once.

## A looser reltol

**What happened.** In CI's run-time table of the run of 17d1675 (three corners) the own block benches took 149 yardstick units against the 85 of the architecture (Run time), and the tdc bench is the largest of them. It runs at `method=gear trtol=0.3 reltol=1e-4`, ten times tighter than ngspice's default reltol.

**Attempts.** The deck of 17d1675 with only the reltol changed, `signoff sim` at tt (schematic), the three parts run one after another on one core, on a machine shared with other runs, whose yardstick took 35.1 s alone. The deck as it is was run the same way beside the attempts. Points are the accepted time points of the three parts.

| Setting | Result | cpu_s (cpu_yu) | cpu_chain_s (cpu_chain_yu) | Points |
|---|---|---|---|---|
| reltol 1e-4, the deck as it is | every figure that of the bench's tt run in parts (commit 56fa125) | 1396 (39.7) | 501 (14.3) | 58,177 |
| reltol 1e-3 | stopped at 79 ps, in the supply ramp, on a 2.5e-23 s step at node enable | – | – | – |
| reltol 3e-4 | stopped at 78 ps, the same | – | – | – |
| reltol 1e-4 to 0.3 or 0.4 ns, then 1e-3 (a copy of the first part, 1.5 cycles) | stopped at 4.01 ns, 0.31 ns after the second ref edge, on a 2.5e-23 s step at node enable; in the 60 ps before, enable_b, held low, moved by up to −49 mV | – | – | – |
| reltol 1e-4 to 0.3 ns, then 3e-4 (`stop`, `option`, `resume`) | ran; six readings moved | 1135 (32.3) | 422 (12.0) | 43,039 |
| reltol 1e-4 to 0.3 ns, then 3e-4 with trtol 0.1, the same truncation test as the deck's | ran; every reading and figure held | 1429 (40.7) | 521 (14.8) | 58,227 |

The switch at 0.3 ns comes after the supply ramp and before any part's first input edge. With the same reltol before and after it, a stop and resume gave the uninterrupted run's waveform within one time point (1613 points against 1612 in the copy).

At 3e-4 after the start, six of the 85 readings went down by one tap, each at a code edge: −84.36, −66.47 and −51.25 ps (15 to 14, 12 to 11 and 9 to 8 taps) and +72.35, +84.30 and +90.60 ps (13 to 12, 15 to 14 and 16 to 15). Every sign and settle flag stayed. The pin offsets moved by up to 0.34 ps (rms 0.14 ps). This is the shift that trtol 0.6 gave (the failure note on the tdc and divider decks' share of the run time, attempt 2), since the truncation test scales with reltol as with trtol.

| Figure | reltol 1e-4 | 1e-4, then 3e-4 |
|---|---|---|
| step_ps | 5.622 | 5.628 |
| step_min_ps | 5.435 | 5.627 |
| range_ps | 88.83 | 88.88 |
| dnl_max_lsb | 1 | 1 |
| missing_codes | 1 | 1 |
| bubbles | 0 | 0 |
| sign_errors | 0 | 0 |
| settle_errors | 0 | 0 |
| zero_taps | 0 | 0 |
| offset_ps | 1.495 | 1.522 |

With trtol 0.1 beside reltol 3e-4 only the Newton test is looser: every reading of the 85 cycles and every figure stayed (range_ps 88.8313 against 88.8312 ps, offset_ps 1.49487 against 1.49489 ps unrounded), the pin offsets moved by up to 0.21 ps (rms 0.023 ps), and the run took as many points and no less CPU.

**Status.** Not kept. reltol 1e-3 gives no run on this deck, and 3e-4 after the start saves 19% of the CPU (26% of the points) but moves step_min_ps by 0.19 ps, range_ps by 0.05 ps and offset_ps by 0.03 ps with six readings, so it fails "every figure within its printed tolerance" at tt. Held at the deck's truncation test, the looser Newton test keeps every figure and saves nothing. The ss and ff corners, where the settle and bubble counts are the sensitive figures, were not run. The deck stays at reltol 1e-4.

## Where the steps go, and one warm-up cycle

**What happened.** In the clean-clone CI run of b8bed6b the tdc bench took 1398, 1281 and 1525 s at tt, ss and ff (yardstick 43.1 s), the largest share of the own block benches' 152 yardstick units over three corners against 85 (the architecture, Run time).

**Where the CPU goes.** A copy of the first part with three counted cycles at −9 to −3 ps (tt, schematic, `rusage all`) took 2249 accepted and 763 rejected points and 9834 Newton iterations in 49.0 s, of which 43.2 s load the matrix (the devices), 2.1 s factor it and 0.6 s solve it. The deck writes every accepted point, and in the CI run at tt a counted cycle takes 644 of them:

| Part of the cycle (from the ref edge) | Points | What moves |
|---|---|---|
| −0.2 to +0.3 ns | 251 | input buffers, PFD, start edge down the line, sample clock, sign |
| +0.3 to +0.5 ns | 170 | reset: the line flushes while the 16 sample flops' masters are open, and each master follows its tap there and back |
| falling ref and fb edges | 91 | input buffers and the PFD flops' clocks |
| the rest, at the 20 ps limit | 132 | nothing |

Every node that moves in the first three rows is the block's or the input buffers'. With enable from an ideal source in place of 50 Ω the copy took the same 2249 accepted points (760 rejected, 9828 iterations), so no bench node sets the steps, and the CPU follows the block's 492 devices at the deck's step control, which moves readings when it is loosened (the sections above). What is left to the bench are the cycles that no figure reads: each part's start (the supply ramp and one disabled cycle, about 0.85 of a cycle in points) and the warm-up cycles, 6.6 of the 91.6 cycles run.

**Attempt.** One warm-up cycle before the second and third parts in place of two (commit 64d2df5), against the CI run of b8bed6b: `signoff sim` at each corner (schematic), on a machine shared with other runs (yardstick 51.3 s alone); the bench as it is ran beside it at tt (1461 s, every waveform bit for bit that of the CI run). The first part is the same deck and gave the same waveform at every corner. Points are the accepted points of the three parts.

| Figure | tt, b8bed6b | tt, 64d2df5 | ss, b8bed6b | ss, 64d2df5 | ff, b8bed6b | ff, 64d2df5 |
|---|---|---|---|---|---|---|
| step_ps | 5.622 | 5.624 | 7.209 | 7.209 | 4.627 | 4.625 |
| step_min_ps | 5.435 | 5.423 | 7.209 | 7.207 | 4.426 | 4.426 |
| range_ps | 88.83 | 88.83 | 115.6 | 115.6 | 70.89 | 70.89 |
| dnl_max_lsb | 1 | 1 | 0.7316 | 0.7201 | 1.023 | 1.027 |
| missing_codes, bubbles, sign, settle, zero_taps | 1, 0, 0, 0, 0 | 1, 0, 0, 0, 0 | 0, 1, 0, 6, 0 | 0, 1, 0, 6, 0 | 1, 0, 0, 0, 0 | 1, 0, 0, 0, 0 |
| offset_ps | 1.495 | 1.508 | 1.556 | 1.537 | 0.0016 | −2.8e-7 |
| readings moved of 85 | – | 0 | – | 0 | – | 0 |
| pin offsets, largest move (rms) | – | 0.29 (0.08) ps | – | 0.33 (0.10) ps | – | 0.17 (0.06) ps |
| points | 57,677 | 56,418 | 53,301 | 52,107 | 63,059 | 61,729 |
| cpu_s (cpu_yu) | 1398 (32.4) in CI, 1461 (28.5) here | 1451 (28.3) | 1281 (29.7) | 1347 (26.3) | 1525 (35.4) | 1479 (28.8) |
| cpu_chain_s | 529 in CI, 515 here | 517 | 443 | 459 | 559 | 526 |

Every tap word, sign and settle flag of the 85 cycles is the CI run's at every corner. The figures move only with the offsets measured at the block pins, by the scatter that any change of a part's start draws (0.1 to 0.3 ps, the section on the sweep in parts), and no verdict moves. The parts hold 2.2% fewer points; the CPU times, on a machine under other load, do not resolve that.

**Status.** Kept (commit 64d2df5): two of 91.6 cycles, about 2% of the bench. Not met: the bench is still about 30 yardstick units a corner, and with its steps set by the block itself the remaining levers are the step control, which moves readings, and fewer offsets, which changes verdicts (the sections above).

## The sweep in the model bench

**What happened.** The TDC was swept three times a corner (DR42): here, in the model bench's 32-offset staircase on the loop bench's TDC deck, and in the loop bench's 10-offset fit. In the clean-clone CI run of 76b0554 this bench took 156 yardstick units over three corners.

**Fix.** The bench, its [[bench]] entry and its script are gone. Its deck is the model bench's TDC sweep (`benches/model_tdc.sp`, with a `step` parameter), its measurement is in `model/block_fits.py` with its tests, and the TDC rows take the model bench's figures (pfd_tdc, Bench). The three 3 ps parts are the same runs of the same deck, so every row stays: through `signoff sim` of the model bench on commit acbfe9d at tt the rows' figures are those of the bench of 64d2df5 to the printed digit (step 5.624, step_min 5.423, range 88.83 ps, DNL 1 LSB, one missing code, offset 1.508 ps; ss: 7.209, 7.207, 115.6 ps, 0.7201 LSB, no missing code, one bubble, six settle errors, 1.537 ps; ff: 4.625, 4.426, 70.89 ps, 1.027 LSB, one missing code, −2.8e-7 ps). The model bench's 1 ps part near zero (20 offsets) replaces its 32-offset staircase. The loop bench's 10-offset fit stays there.

**Status.** Done (commit acbfe9d). The sweep's four parts took 850, 914 and 782 s of CPU at tt, ss and ff in the model bench (SNIPE model bench, Run time), its longest part 235 to 254 s, outside that bench's chain. The 3 ps parts are this bench's runs at their former cost, which the block's devices at the deck's step control set, as the sections above found.
