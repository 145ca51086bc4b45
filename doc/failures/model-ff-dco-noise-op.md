# DCO noise deck gave nothing at ff

Past the TDC decks (failure note "TDC noise deck gave nothing at ff"), the model bench at ff stopped in the noise budget's DCO `noise` deck. That deck held the DCO with every ring node on an ideal source, the eight phase buffers with their lane loads and wires, and ran `.noise` and `.ac` at each of 16 bias points of one cycle. At 4 of the 16 points (2, 3, 8 and 13) the operating point failed ("Transient op failed, timestep too small") after singular-matrix warnings on the phase buffers' chain nodes (`xpb*.xchain.mid*`). The same deck ran at tt and ss.

## Attempts

The bench's own points come after 27 minutes of fits, so the attempts ran on 16 points of one cycle from a short ring run at ff (band 55, fine 64, period 216 ps). The one-deck form fails there as well, at more points.

| Change | Result at ff |
|---|---|
| one deck, as before | `.noise` operating point failed at 7 points, `.ac` at 5; 555 s of CPU, NaN on every node |
| `.nodeset` at 0 on the 112 bank plates, `hold_b` at vdd | point 0 alone converges; the whole deck fails at points 2, 6, 9, 10 and 13 and runs past 400 s |
| the same and the chain nodes at their logic levels | fails at points 3, 4, 6, 8 and 10 |
| one deck per point (a fresh operating point), with those nodesets | fails at points 2, 6, 10, 13 and 14 |
| an `op` at 8 steps between points before each `.noise` | fails after the first point; without the nodesets the first `op` fails |
| the same deck without the phase buffers, lanes and phase wires | all 16 points converge in 10 s, 3 singular-matrix warnings |
| that deck for `.noise`, and `.ac` with the buffer on ph0 alone | all 16 points converge in both |

## Cause

The phase buffers' operating point is the one that fails. Each buffer is a tapered chain of four inverters on a ring node, and at every bias point some ring nodes sit near the chains' switching point, where the chain's gain is highest. Newton's steps then diverge, and gmin stepping, source stepping and the transient operating point all fail. Without the buffers every point converges, and with the buffer on ph0 alone every point converges as well. Nodesets on the weakly held bank plates do not help, so this differs from the TDC case. As there, the deck converges at tt and ss, and the ff corner runs at -40 C. Temperature and the ff models were not run apart.

## Fix

The DCO noise figures come from two decks at the same 16 points. With every ring node on an ideal source, the phase buffers set neither the ring devices' bias nor the part of their noise that reaches the ph0 source. So `noise` holds the DCO alone and runs `.noise`. `noise_cap` holds the DCO and the buffer on ph0 with its lane load and wire, and runs `.ac` for the ph0 node's capacitance. The other seven buffers are on nodes held by sources, so they do not reach the ph0 current. The two outputs are joined point by point before they are parsed. No device changes.

## Results

At tt, on the standalone noise budget's 16 points (commit ece4917), the two decks give the same figures as the one deck to the printed digit. The largest relative change is 3e-13 in a white term, 1e-8 in a flicker term and 3e-6 in a point's capacitance. These are from the schematic (transistors).

| Figure at tt | one deck | two decks |
|---|---|---|
| node capacitance, q_max | 56.8 fF, 39.77 fC | 56.8 fF, 39.77 fC |
| `gamma_rms`, `gamma_dc` | 0.3744, 0.0096 | 0.3744, 0.0096 |
| `dco_c_s` | 3.6099e-17 | 3.6099e-17 |
| `dco_flicker_corner_hz` | 9.1621e+05 | 9.1621e+05 |
| `dco_l_1mhz_dbc` | -88.19 | -88.19 |
| `dco_period_jitter_fs` | 87.79 | 87.79 |
| CPU | 80 s | 2 s and 7 s |

At ff both decks converge at all 16 points of the short ring run. The `noise` deck prints 3 singular-matrix warnings inside gmin stepping (on `hold_b` and a hold device), and `noise_cap` prints 3.

In the model bench's run at ff on commit a3adaf9, both decks converge at all 16 points of the bench's own cycle. `noise` prints no singular-matrix warning, and `noise_cap` prints 3 inside gmin stepping (on `hold_b` and the ph0 buffer's first node).
