# One calibration holds too small a temperature swing

**What happened.** The architecture's budget (Temperature after calibration) asks the fine range to cover the ring's drift from the calibration temperature to either end of −40 to 125 °C, or a tracking mode that steps the band. Held at the codes that the search leaves, the ff chip calibrated at −40 °C runs out of fine range after 25.7, 26.8 and 55.7 °C of warming at N = 8, 10 and 15, the ss chip calibrated at 125 °C runs out on cooling below 11.6 °C at N = 8, and tt at N = 8 holds only from −9.1 to 98.6 °C. Run: `scripts/dco_temperature.py` of commit 19b2e19 (the command of `make temperature`) at tt, ss and ff, wscale 1 (schematic, transistors, with the dco bench's loads). The whole table is on the DCO page.

**Cause.** At one code the ring slows by about 12% from −40 to 125 °C (band 88 at fine 0 at ff, 3.225 to 2.835 GHz), fastest when cold, while fine 0 is only 5.7% above fine 127 at that band. The search keeps the highest band that is fast at fine 64, so it leaves the fine code between 64 and about one coarse step above it, with at most 63 codes for cooling and 64 to about 90 for warming.

**Next step.** No design change was tried. The fix is DR24's tracking mode: when the fine code nears an end for a set time, the logic steps the band by one and presets the fine code across the measured overlap, checked with the model on a temperature ramp. A fine bank wide enough on its own would have to reach about 14% above the calibrated frequency at ff, about four times the 3.2% that band 88 gains from fine 70 to fine 0.
