# DCO bank steps grow at the MSB transitions

**What happened.** The first coarse bank was plainly binary (1.3 fF times 2^k, each bit switched at its bottom plate). The step from band 63 to band 64 was 2.1% (2.573 to 2.519 GHz) while neighbouring single-LSB steps near that band were about 0.8%. Run: exploratory flat netlist, tt, wscale 1, bands 63 and 64 at fine 0 (schematic, transistors).

**Cause.** An open bit still loads the node through its plate parasitic Cp (0.15 fF wire, 0.02 fF per fin of diffusion, about 0.011 fF per fin of switch overlap). The change when a bit closes is C²/(C + Cp), not C, so small bits lose proportionally more than large ones, and the MSB step exceeds the sum of the lower bits. The fine bank is hit harder: its 0.05 fF LSB is a quarter of Cp, which made the fine step at code 63 to 64 worth about 47 LSB steps in the hand calculation.

**Fix.** Each bit's capacitor is solved from C²/(C + Cp) = 2^k·D with its own Cp at wscale 1 (D = 1.25 fF coarse, 0.065 fF fine). The bank is then binary at the nominal wire load. With doubled wires the fine LSB shrinks by 31% and the fine MSB by 3%, so the step at code 64 grows to 7.7 LSB steps of that setting (hand calculation). The loop runs at wscale 1, where the bank is binary.
