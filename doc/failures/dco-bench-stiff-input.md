# dco bench transient stops at a code edge

**What happened.** The full band sweep at tt stopped at 273.7 ns with "Timestep too small" on the first gate net inside the band0 kit buffer, 71% of the way through the schedule. ngspice still wrote its partial waveform and a supply measurement. Run: dco bench at tt, wscale 1, trtol 2 (schematic, transistors).

**Cause.** The PWL source drove the kit buffer's extracted input network directly. That network has sub-femtofarad capacitors behind small resistors, and a 15 ps edge into it from an ideal source is stiff enough for the trapezoidal rule to give up. With trtol 1 the same schedule had passed by chance.

**Fix.** Every code and hold source now reaches its buffer through 200 Ω ({200*rscale}), which is also a realistic source impedance for the logic. The post-processing fails on any "Timestep too small" in the log, and on a waveform that ends before the last segment.
