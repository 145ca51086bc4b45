# DCO hold pair too weak to park the ring

**What happened.** With 20-fin hold devices against 40-fin main inverters and a 14-fin latch, raising hold parked the ring in the wrong state: ph0 sat at 0.55 V and ph4 at 0.08 V, the opposite of what the hold pair forces. Run: exploratory flat netlist of the ring with phase buffers and lane loads, tt, hold raised at 0.80 to 0.86 ns (schematic, transistors).

**Cause.** When hold arrives with ph0 high, the hold NMOS fights the main PMOS and the latch PMOS of stage 1 together (54 fins, at about 0.73 of an NMOS fin each). Twenty fins cannot pull ph0 below the latch's trip point, so the latch keeps its state and the hold PMOS loses against the main NMOS in the same way.

**Fix.** Hold devices of 56 fins, the same on both nodes so that the p and n nodes carry equal diffusion. Held levels then are ph0 0.135 V and ph4 0.46 V at tt, 0.12 V and 0.41 V at ss, the same for any hold arrival time, and ph0 rises about 10 ps after hold falls. The 1.1 fF that the larger dummies add to every node costs about 5% of the top frequency, inside the margin at ss.
