# TDC tap delay too long in the first sizing

**What happened.** The first line (4-fin slvt inverters with 2 kΩ series resistors, transmission-gate sample flops) gave 9.0 ps a tap at tt and 12.1 ps at ss, against 8 ps at ss. At −100 ps only 9 of 16 taps were passed. Runs: tap-timing deck with the block and ideal edges at tt and ss, and the first tdc bench cycles at tt (schematic, transistors).

**Cause.** The wire loads (0.15 fF in each cell on both ends of a tap net and 0.3 fF between cells) and the transmission gate, which put the master node of each sample flop on the tap, were a larger share of the tap load than the hand sizing assumed. A plain inverter line also spreads 2.2 to 1 from ss to ff, so no single inverter size meets both the 8 ps step at ss and the 64 ps range at ff.

**Fix.** 16-fin slvt taps with an 800 Ω series resistor, whose RC part spreads only with rscale and cscale, and sample flops with a gate-only data input. The same deck then gave 5.44, 7.04 and 4.43 ps a tap at tt, ss and ff (range 71 ps at ff).
