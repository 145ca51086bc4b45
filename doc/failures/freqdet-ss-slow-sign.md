# Wrong sign at ss for N = 15, DCO slow

The detector bench at ss (schematic) read `fast` = 1 with the DCO 1.008% and 0.928% slow of N = 15, so `wrong_signs` is 1. The other three cases read right.

| N | Raced error | Start offset (ps) | fb after ref at the sign flop (ps) | fast |
|---|---|---|---|---|
| 8 | +0.914% | −11.21 | −40.2 | 1 |
| 8 | −0.916% | −10.16 | +19.4 | 0 |
| 15 | +0.933% | −21.05 | −50.6 | 1 |
| 15 | −1.008% | −20.21 | +12.4 | 1 |
| 15 | −0.928% | −20.31 | +9.7 | 1 |

The clean-clone sign-off run of 544e465 (schematic) gave these codes and figures at ss.

Cause: two faults together. A 1% error moves the feedback edge by only 32 ps after one reference period, and at ss the start offset took 20 ps of it at N = 15, in the fast direction. The sign flop sampled `race_fb` on the rising `race_ref`, and a sense flop samples its input some picoseconds after its clock edge (about 6 ps at tt, see the frequency detector, Window delay). At ss that delay lay between 12.4 and 19.4 ps, so a feedback edge 12.4 ps late still read as early. The offset itself came from the reference-side replica of the ring node, 10 fF charged through a 5-fin pmos: its delay followed the devices (34.8, 57.5 and 20.4 ps at tt, ss and ff), while the ring's own start and the divider's input slope follow the ring's tuned period and stay within 16.9 to 18.2 ps (the frequency detector, Reference replica).

Fix: the race is decided by the TDC's mutex, whose offset is mismatch alone, with its outputs held in reset flops (commit 55e9453), and every replica stage drives its original's load, with the ring node as a resistor into gate load (commits 55e9453 and 0b1ae7c). Detector bench at ss (schematic, `signoff sim` at one corner, commit 0b1ae7c), the same codes:

| N | Raced error | Start offset (ps) | fb after ref at the arbiter (ps) | fast |
|---|---|---|---|---|
| 8 | +0.914% | +3.21 | −25.76 | 1 |
| 8 | −1.019% | +3.96 | +36.90 | 0 |
| 8 | −0.916% | +3.96 | +33.55 | 0 |
| 15 | +0.933% | −6.49 | −36.08 | 1 |
| 15 | −1.008% | −5.99 | +26.61 | 0 |
| 15 | −0.928% | −5.91 | +24.07 | 0 |

`wrong_signs` is 0 and `start_offset_ps` 6.489.
