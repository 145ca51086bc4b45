# Wrong sign at ss for N = 15, DCO slow

The detector bench at ss (schematic) read `fast` = 1 with the DCO 1.008% and 0.928% slow of N = 15, so `wrong_signs` is 1. The other three cases read right.

| N | Raced error | Start offset (ps) | fb after ref at the sign flop (ps) | fast |
|---|---|---|---|---|
| 8 | +0.914% | −11.21 | −40.2 | 1 |
| 8 | −0.916% | −10.16 | +19.4 | 0 |
| 15 | +0.933% | −21.05 | −50.6 | 1 |
| 15 | −1.008% | −20.21 | +12.4 | 1 |
| 15 | −0.928% | −20.31 | +9.7 | 1 |

Cause: a 1% error moves the feedback edge by only 32 ps after one reference period, and at ss the start offset takes 20 ps of it at N = 15, in the fast direction. The sign flop samples `race_fb` on the rising `race_ref`, and a sense flop samples its input some picoseconds after its clock edge (about 6 ps at tt, see the frequency detector, Window delay). At ss that delay lies between 12.4 and 19.4 ps, so a feedback edge 12.4 ps late still reads as early.

Fix: open. The start offset at ss must come back inside the 8 ps of the detector offset row, and the flop's sampling delay must be matched on the feedback side, as the window pair does with its feedback buffer. Both change freqdet, which this bench leaves as it is.
