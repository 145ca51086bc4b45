# Sample flops took falling taps later than rising ones

**What happened.** With 1-fin and then 2-fin clocked-inverter masters, the bench read 1111111111110100 at −98 ps: taps 13 and 15 (falling when passed) were read as not passed while tap 14 was passed. Runs: tdc bench, first three cycles at tt, and a setup sweep of one flop behind a tap cell (schematic, transistors).

**Cause.** The master node rises through two stacked PMOS and falls through two stacked NMOS. The PMOS stack is slower, and its clocked device is gated by ck itself, which turns it off early in a slow clock edge. A falling tap needed about 10 ps more setup than a rising one, two steps of the line, so alternate taps were sampled at different times.

**Fix.** 6-fin PMOS in the master stack against 2-fin NMOS (setup points within 1 ps of each other in the sweep), and a 32-fin clock buffer behind an 8-fin NAND so that the sample clock edge is sharp at all 17 flops. The three cycles then read clean thermometers.
