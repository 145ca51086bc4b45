# PI update misses the half cycle at the slow corner

The PI filter reads the TDC, valid at the rising reference edge, into flops on the falling edge, so its arithmetic has 1.6 ns. Before placement (Yosys 0.69 with read_slang and ABC with the stock flow's speed script on the asap7 RVT SS NLDM Liberty; OpenSTA, 3200 ps clock, TDC and register bus valid at the rising edge, 5% derate, no wires) commit a7fdc3a misses into the PI's flops by 2803 ps from `tdc` (101 cells) and 2481 ps from the window flop, and by 1193 and 1089 ps with the adders left to ABC.

Cause: the update ran the popcount, two magnitude × mantissa × s(N) products mapped as array multipliers, a variable shift and two subtract-and-clamp steps in series, after a mux of the gain words on the window flop, all inside the half cycle.

Fix (commit 12f9134, no added latency, the same codes at every cycle): the controller registers, beside the gain words and from their next state and the window's, the units of the pair in use (high part and low bits of mantissa · s(N) · 2^(15−shift)), three times each high part and the sum of the two high parts. The half cycle keeps the group counts of the thermometer, a multiple 0 to 8 of a high part for each group of four taps, and four carry-save sums side by side that give the integrator and the three codes among which its range picks (the SNIPE controller datasheet, PI timing and latency). The old and new controllers agree at every compared edge over 200,000 random cycles, and the unit, loop and logic benches, the cosim known answer and the planted slips give the same figures.

Each attempt, worst slack at SS into the PI's flops (from `tdc`, from rising-edge flops):

| Attempt | Stock adder mapping | Adders left to ABC |
|---|---|---|
| a7fdc3a | −2803, −2481 ps | −1193, −1089 ps |
| units beside the words, magnitude × unit as one sum, the sums as written | −1609 ps | |
| sums in carry-save form, popcount as a tree | −1383 ps | |
| multiples of the unit picked by group counts, three times the unit registered | −1659 ps (window mux fan-out) | −111, −224 ps |
| units of the pair in use registered from the window's next state | | −104, −190 ps |
| both terms of the code from the summed high parts, the cut low bits apart | | −278, −118 ps |
| ones of the complements on the integrator's operand | −1476, −849 ps | −131, −40 ps |
| the same with explicit carry-save trees (committed; Icarus twice as fast) | −1411, −742 ps | −292, −183 ps |

The last two are the same logic, so ABC's result moves by about 0.15 ns with the form of the netlist.

The flow's constraints hold the TDC valid 300 ps after the rising edge, so from `tdc` the half cycle is 1.3 ns less setup; the aim is +150 ps at SS before placement with that input delay. Commit ad1a07a misses by 592 ps from `tdc` there. The second round, each attempt with the adders left to ABC (same tools and settings), slack from `tdc` with the TDC at the rising edge and 300 ps after it, from the rising-edge flops, and the controller's cells:

| Attempt | From `tdc`, 0 / 300 ps | From flops | Cells, µm² |
|---|---|---|---|
| ad1a07a | −292 / −592 ps | −183 ps | 11679, 1461 |
| range of I − Ki·d for each count of ones 0 to 16 from the integrator and the units (17 compares), picked by the count; the low-side sum dropped, since a lowering update below the range and a raising one above give the clamp of the code's sum | −123 / −423 ps | −94 ps | 16868, 2014 |
| the same with the comparisons with the top code from each sum's carry-save pair | −136 / −436 ps | +28 ps | 16529, 1987 |
| the same with the cut low parts from a table by the count of ones | −117 / −417 ps | −42 ps | 17561, 2104 |
| the same with the 17 compares in 21 bits, since the range is only left above from a high part below 2^15 | −2 / −302 ps | +1 ps | 16335, 1988 |
| the 17 compares replaced by the carry-save comparison of I − Ki·d with the top code, beside the adders | −45 / −345 ps | +14 ps | 11748, 1476 |
| the same with the cut low parts from the multiplier | −141 / −441 ps | −59 ps | 11713, 1466 |
| the fifth in its committed text (75b3ede) | +4 / −296 ps | +82 ps | 11757, 1472 |

With the stock adder mapping the committed logic misses by 1290 ps from `tdc` (300 ps) and by 530 ps from the flops; at FF, with the adders left to ABC, it meets by +533 ps from `tdc` and +878 ps from the flops. Commit 75b3ede gives the same codes as a7fdc3a at all 918,651 compared edges of the controllers' 200,000-cycle comparison, and as ad1a07a in a 300,000-cycle comparison of the PI filters alone with presets above the range (1422 lowering updates that stay above it); its logic bench passes the same 1213 checks, its logs equal to those of 12f9134, the cosim known answer has no errors at tt, ss and ff, and the planted slips are caught, the proportional sign slip rewritten for the dropped low-side sum. The 17 compares gained 43 ps for 512 µm², a third of the controller's area, so they were not kept; the select that they took off the path now waits only for a carry tree of the same depth as the adders. Narrower sums were not tried: the terms reach 33 · (2^20 − 1) with the largest gain, and the code needs every bit of its 28-bit sum.

Open: the aim is missed by 446 ps from `tdc` and by 68 ps from the rising-edge flops. The path from `tdc` is 31 cells and 1558 ps: the group counts and their fan-out to the multiples, the popcount and the cut table (the cuts join the carry-save trees last), four carry-save levels, a 28-bit carry-propagate adder, the clamp and the word's hand-off. The rest of the gap needs fewer carry-save levels or a shorter carry chain: for example the constant high part of each term added to the integrator on the rising edge, and the low parts carried in four more fraction bits so that no cut table waits for the popcount. A full extra cycle, the last resort, was not taken.

Routed: on commit 75b3ede's RTL the stock flow closes the update only with LVT cells and the adders left to ABC (tree of e79bb7f, settings of b0d4211): +29.6 ps at the slow and +112.5 ps at the fast Liberty after the detailed route, against −366 ps after the global route with RVT cells (the snipe_ctrl datasheet, Flow; failure note on the PI setup miss). With the TDC valid 450 ps after the edge, as the pfd_tdc page's settling and range give, LVT cells alone route at −82.4 ps and LVT with SLVT at +24.8 ps (failure note on the TDC's valid time).
