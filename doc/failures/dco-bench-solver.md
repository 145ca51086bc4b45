# dco bench stalls with the default solver

**What happened.** With all fifteen kit buffers in place (fourteen code bits and hold), the operating point of the dco bench failed in every homotopy (gmin and source stepping), and with `uic` the transient stalled at the hold release near 0.40 ns, taking ever smaller steps for more than five minutes. Run: dco bench at tt through signoff, and the same deck by hand (schematic, transistors).

**Cause.** Not found in the circuit. The dco alone, the dco with fourteen buffers, and the bench without the hold buffer or without the tap dummies all solved. The SPARSE solver's pivoting with the kit buffers' extracted networks is the likely cause, since KLU solves the identical matrix.

**Fix.** The bench ramps the supply over 100 ps, starts with `uic` and hold high, and sets `.options klu`. The release then takes 131 steps in 0.9 s.
