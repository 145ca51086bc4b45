# Retime on ph2 sampled fb_div on its own edge

The first pll_core clocked the retime flop with ph2, 90 degrees after the divider tap. In the DCO fit run at band 48 (3.1 GHz, transistors, tt) fb_div rose 76 ps after its ph0 edge and ph2 rose 75 ps after ph0, so the flop sampled fb_div during its transition. The retimed fb came 96 ps after ph2 instead of the usual 74 ps and moved with the setup margin.

Cause: the divider's clock-to-output (78 ps at tt, more at ss) is as long as a quarter of the DCO period at 3.125 GHz.

Fix: the retime is clocked by ph5. fb_div is high for one DCO period from about 80 ps after ph0, so ph5 at 200 ps samples it 120 ps after its rise and about 180 ps before its fall at tt. With ph5, fb follows the N-th ph0 edge by 5/8 of a period plus the retime delay, which also sets the phase error that a restart leaves.
