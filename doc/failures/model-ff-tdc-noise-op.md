# TDC noise deck gave nothing at ff

The model bench stopped at ff in the noise budget's TDC deck. That deck held the tap chain for the sweep and `.noise` and, beside it, the edge run: the kit buffer, four taps and the sample flop on the third. The first point of `dc vin 0 0.735 0.5m` failed ("Transient op failed, timestep too small ... trouble with node xnext.o") after gmin stepping, source stepping and the transient op had each failed, and the transient's operating point then failed the same way. The deck gave no trip point, no noise and no slope. It ran at tt and ss.

## Attempts

| Change | Result at ff |
|---|---|
| `.option rshunt=1e12` | sweep and `.noise` ran, transient operating point failed |
| `.option itl1=1000 gminsteps=50 srcsteps=50` | no change |
| `.nodeset` on the two tap outputs | no change |
| `.nodeset` on every flop node and on the edge chain | no change; one tap into the flop alone converges with it |
| `klu`, `gmin` 1e-15 and 1e-10, `noopiter`, `pivrel=1e-2`, `abstol`, `reltol`, `vntol`, `method=gear`, `maxord=1`, `cshunt=1e-18`, `optran` with three step and ramp settings, on the edge part alone | operating point failed each time |
| `.option rshunt=1e9` on the edge part alone | converges, but puts 1 nS on every node, so the circuit changes; not taken |
| sweep and `.noise` in a deck without the edge part | converges at tt, ss and ff |
| edge part alone with an operating point | fails at ff, and at tt as well |

## Cause

The edge part's operating point is the one that fails, and the sweep's first point takes the operating point of the whole deck, so the tap chain failed with it. With ck low the flop's master follows d, and its slave is a latch that holds either state. Node n1 lies between two devices that are both off, so only their leakage holds it. At -40 C that leakage is so small that Newton's steps diverge: the log shows NaN on every node, and every fallback ends the same way. A shunt of 1 nS on every node is enough for convergence and 1 pS is not, which points to these weakly held nodes. Temperature, not the ff models, sets this: one tap into the flop fails with the tt models at -40 C and converges with the ff models at 25 C. At tt the whole deck converged only because the tap chain sat in the same matrix. The edge part alone fails there too.

## Fix

There are now two decks. `tdc_noise` holds only the tap chain and runs the sweep and `.noise` as before. `tdc_edge` holds the edge run and starts from `.ic` with `tran ... uic`, so it needs no operating point. The state is the one before the edge: input and e0 low, the taps alternating, and the master following d low (m high, mb low). The slave holds q high with s low, and n1 starts low. The edge comes 100 ps after the start. By then the taps and the buffer have settled, and the tt figures show that.

## Results

These come from the noise budget's TDC decks (schematic, transistors), run at commit b1c1df7. The deck of commit 240d468 is shown for comparison.

| Corner, deck | Trip point | Tap noise | Slope 40 to 60% | `tdc_rms_s` |
|---|---|---|---|---|
| tt, one deck (240d468) | 0.332423 V | 3.25522606 mV | 0.0751 V/ps | 1.8378e-13 |
| tt, two decks | 0.332423 V | 3.25522610 mV | 0.0751 V/ps | 1.8378e-13 |
| ff, one deck (240d468) | failed | failed | failed | failed |
| ff, two decks | 0.347545 V | 2.86951513 mV | 0.0899 V/ps | 1.3549e-13 |

At tt the edge times are the same to the printed digit (141.472 ps and 143.335 ps). The tap noise differs in the eighth digit, since the sweep no longer solves the edge part alongside. The tap deck alone prints two singular-matrix warnings inside gmin stepping at its first point, and the sweep then completes. They come from the next tap's internal nodes.

## Open

With this fix the model bench at ff (commit b1c1df7) got past both TDC decks, which gave the figures above, and past `period` and `isf`. It then stopped in the DCO's `noise` deck. The `.noise` operating point failed ("Transient op failed, timestep too small") at 4 of the 16 bias points (2, 3, 8 and 13), after singular-matrix warnings on the phase buffers' chain nodes (`xpb*.xchain.mid*`). So the bench printed no ff figure. The failure note "DCO noise deck gave nothing at ff" gives its cause, the phase buffers' chains near their switching point, and its fix, a noise deck without the buffers and a capacitance deck with the buffer on ph0.
