# Preset fine code reaches the DCO after the release

In the restart fit at tt (whole transistor deck, both gains zero, integer preset 62 and 63 in two runs) the ph0 periods after the release read 321.45 ps, then nine periods of 320.30 ps, and only then 319.62 to 319.82 ps at code 62 (320.07 ps at code 63). The first nine periods after the release ran at code 64, the code from before the start (transistors, tt, N = 10).

Cause: the manual start loads the preset into the PI filter about one reference edge before the restart. The word is handed to the sigma-delta on clk_sd through the toggle synchroniser, which needs two to three clk_sd cycles. clk_sd stops while the ring is held, so the word lands two clk_sd cycles (eight DCO periods) after the release. The same holds for any restart that closes the loop from a preset, after a search or a reload.

Effect today: the first compared fb edge carries nine periods at the old code, about 2.2 ps for each LSB between the old code and the preset at tt (0.25 ps a period), and its error hardly depends on the preset (351.11 ps at code 62 and 351.14 ps at code 63). The loop bench measures the offset with this in place, so its transistor runs start in lock.

Fix: after a search or a reload the preset is handed to the sigma-delta three edges before the closing arm, while the ring still runs, and during a search the fine bits come straight from a reference-domain register. The manual start keeps the late preset, because the loop bench measures its restart offset with it in place and is signed off on that start.
