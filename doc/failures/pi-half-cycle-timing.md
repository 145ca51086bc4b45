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

The last two are the same logic, so ABC's result moves by about 0.15 ns with the form of the netlist. At FF the committed logic meets by +153 and +481 ps (stock mapping) and +696 and +753 ps.

Open: the +150 ps aim at SS is missed. With the adders left to ABC the path from `tdc` is 40 cells and 1855 ps, 46 ps a cell: the group counts, the multiple select and its fan-out, four carry-save levels, a 28-bit carry-propagate adder, the range select and the word's hand-off, which ABC merges so that no boundary between them can be read off the netlist. The stock flow's adder mapping adds 1.1 ns, since its full- and half-adder cells cut every sum into pieces that ABC maps alone, and the carry-propagate adders come out as chains of half adders; leaving the adders to ABC for this design is a flow setting. Further steps that keep the latency are the range checks from a carry tree without the full sums and narrower sums. A full extra cycle, the last resort, was not taken.
