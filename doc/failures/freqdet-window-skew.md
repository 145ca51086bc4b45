# Window off centre and too wide

The first window pair put the window edges near −30 ps and beyond +49 ps (window bench at tt, schematic), so −30 ps read as outside and +50 ps as inside.

Cause: the delay cell drove the late flop's clock with a slow edge (40 ps rise against 17 ps on the early flop's clock), because its output inverter was driven straight from the RC node. A sense flop samples its input later when its clock edge is slow, so the late edge moved out by about 5 ps more than the early edge. The sense flops also sample about 6 ps after their clock edge, which shifted the whole window late.

Fix: two restoring inverters after the RC node, with the same two in the matching cell, so every window clock and data edge has the same slope. The feedback input got a two-stage buffer whose second stage is one fin, to delay the data by the flops' sampling offset. The resistor was then set to 46.4 kΩ for W = 40 ps. The same bench then gave edges at −38.7 and +41.3 ps and no errors.
