# Closing restart out of step with the reference

The design of attempts 2 to 4 (freqdet `close` input, `refdly`, retime on ph0, `fd_close` from the logic) is kept in the history at commit 5cb86c5 and is not in the netlist: its release bench took four times the bench's earlier CPU, stopped at ff, and the loop and detector benches were not run on it, so it would have pushed an unproven change and about 50 CPU-minutes into a sign-off run already at CI's limit. Today's netlist still lands fb about 343 ps late.

The restart that closes the loop released the divider's restart together with the hold, so the divider skipped the ring's first edge, and the retime on ph5 added 5/8 of a period. The first compared fb edge came about 343 ps after its reference edge at tt and N = 10 (see the note on the transistor run started one DCO period out of lock), and every loop start needed a pull-in. The target is ±20 ps at the PFD pins at N = 8, 10 and 15 at every corner, with the race unchanged.

## Parts of the path

Release bench at tt (schematic, `signoff sim` at commit 7b7f8af, closing restarts at codes within 0.05% of N·312.5 MHz). Times in ps, from the ref pin at half supply.

| N | band, fine | release flop | hold falls | first ph0 edge after hold | divider | retime | setup / hold at the retime flop |
|---|---|---|---|---|---|---|---|
| 8 | 64, 74 | 33.9 | 70.3 | 11.2 | 82.7 | 75.7 | 317 / 78 |
| 10 | 49, 62 | 33.9 | 70.3 | 7.8 | 80.4 | 73.5 | 240 / 76 |
| 15 | 28, 67 | 33.9 | 70.4 | 3.9 | 77.2 | 69.7 | 136 / 72 |

The ring's first edge grows with the band, and the retime delay follows the ph0 slope, so the fb side spreads by 14 ps over N = 8 to 15 at tt.

## Attempts

1. First edge counted, retime on ph5, no reference delay (computed from the parts above). The offset is t_release + t_first + t_retime − 3T/8: +8, +33 and +64 ps at N = 8, 10 and 15 at tt. The 3T/8 term moves by 70 ps over the ratios, so no fixed phase reaches ±20 ps.
2. First edge counted (the closing restart ends the divider's restart at the fall after k+1), retime on ph0, so the compared edge is e0 + N·T + t_retime with no fraction of T, and the PFD's reference delayed by a replica of the race's reference side (three inverters for the release flop, the hold driver, the eighth-size hold device and ring node, the divider's clock-to-output replica). Development runs at fine 64, offsets with N·T − T_ref taken out: −5.2, −10.0 and −15.8 ps at N = 8, 10 and 15 at tt, and −37.9 ps at N = 15 at ss. The start replica pulls its 10 fF node up through a five-fin PMOS and took 18 ps longer than the real hold and ring start at tt and 42 ps longer at ss.
3. As 2, with the replica's hold driver loaded by a copy of the hold net (the dco's hold inverter, a full hold pair and the same wires) and the clock-to-output replica started by the hold inverter's rise. Development runs: +2.7 ps at tt and −2.8 ps at ss, N = 15. This is the design (`refdly`).

## Result (commit 7b7f8af, before the fix of attempt 4)

| Corner | N = 8 (ps) | N = 10 (ps) | N = 15 (ps) | restart_offset_ps | first edge counted | CPU (s) |
|---|---|---|---|---|---|---|
| tt | +13.45 | +8.87 | +2.75 | 13.45 | 3 of 3 | 1386 |
| ss | +6.33 | +2.06 | −2.96 | 6.33 | 3 of 3 | 1381 |
| ff (development run) | +16.08 | +12.22 | +5.77 | 16.08 | 3 of 3 | 487 (closing restarts and their fine search only) |

Release bench through signoff at the corner named, schematic. At ff the bench has not finished. Its first run stopped in the race restart at band 54, N = 15, on a too-small time step at 10.50 ns in the kit buffer that holds the code bits at 1. A second run with damped trap (`xmu=0.45`, as the window bench) passed that case and stopped the same way in the race restart at band 127 at 3.78 ns, so the damping was taken out again. The ff row is from a development run of the three closing restarts alone (the bench's own code search and measurement, damped trap, the bands the bench had found at fine 64), not from signoff. The offsets are the first fb edge after the PFD opens less its `ref_loop` edge, with the codes' residual N·T − T_ref (under 1 ps) taken out. The spread over N is the ring's first edge and the retime's input slope, which the replica does not follow.

4. The race after attempt 3. The detector bench at tt (signoff, commit 7b7f8af) gave wrong_signs 0 and start_offset_ps 11.05, with start offsets of +11.05 (N = 8 slow) and −0.34 to −0.89 ps (N = 15), about 6 ps later on the feedback side than the earlier tt figures on the frequency detector page. A freqdet-only run at tt put the fall of `hold` 64.8 ps after the release edge before the change and 70.6 ps after it: the close flop's input and an inverter on the second release flop's output had slowed it. The close flop now samples `hold` and the cut gates follow the old NOR, so the second flop keeps its old loads, and `hold` falls 66.0 ps after the edge. Development closing restarts after this fix (plain trap, the bench's codes) gave +9.07 ps (N = 8) and +4.43 ps (N = 10) at tt, −9.33 ps (N = 15) at ss and +13.52 ps (N = 8) at ff, 4.4 to 6.4 ps earlier than in the table above, so the worst of the ends is now 13.5 ps. The detector bench and the release bench were not run again on the fixed netlist.

The offsets follow the release flop: the three-inverter replica is 4.3 ps faster than the flop at tt, 5.5 ps at ss and 3.9 ps at ff, and the replica's hold driver, without the release flops' other loads on its input, is faster again. ff leaves the least margin, 3.9 ps at N = 8. The stronger retime output stage planned for the PFD edge match makes fb a few ps earlier, which moves every offset towards zero at tt and ff.

Open: the release bench at every corner and the detector bench on the netlist after attempt 4; the ff bench run (time-step stop in the code buffer); the settling run of the loop bench still models the old restart (first edge skipped, ph5); the transistor runs now take the closing restart through pll_core with `close` tied high and measure their own offset.
