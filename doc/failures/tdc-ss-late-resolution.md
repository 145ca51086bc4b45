# Boundary sample flops still resolving 300 ps after the later edge at ss

**What happened.** At ss, 6 of the 85 cycles had an output that was not within 10% of a rail 300 ps after the later edge, or that changed after that time. Each was the flop of the boundary tap (tdc1, tdc5, tdc9 and tdc11 at 0.48 to 0.59 V against 0.665 V) or the sign at zero offset (0.08 V). Code, step and sign were right in every cycle, and tt showed none. Run: tdc bench at ss (schematic, transistors).

**Cause.** A tap that passes inside the aperture leaves the master near its trip point. The master regenerates through a 1-fin inverter and a 1-fin keeper, which at 125 °C and 0.665 V take longer than 300 ps from a small start.

**Fix.** Open. A 2-fin master inverter and keeper shorten the time constant at the cost of master load, which the setup balance of the master stack must then absorb. The bench keeps the 300 ps check as it is.
