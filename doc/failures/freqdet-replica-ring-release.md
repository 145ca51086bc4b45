# Replica ring node released late by its hold device

The first ring node of the reference-side replica with a resistor pull-up (20 kΩ, 4 + 4 fins of gate load, the one-eighth hold nmos of 7 fins) came out late of the feedback side's mean over N = 8 and 15 at every corner, and by more at ss than at ff.

| Replica, reference edge k+3 to the toggle output | tt | ss | ff |
|---|---|---|---|
| less the feedback side's mean of N = 8 and 15 (ps) | +11.26 | +15.45 | +6.96 |
| ring node replica, hold edge to its 50% (ps) | 16.03 | 17.77 | 14.64 |
| divider clock input replica (ps) | 37.27 | 49.87 | 27.86 |

These are from a deck of freqdet alone, driven as in the detector bench's rig with `fb_div` held low (schematic, commit 55e9453's freqdet with the resistor and gate load set by parameters), against the feedback side of the detector bench's races at the codes of the clean-clone run of 544e465 (short runs of the rig at those codes, one a corner and N, same commit).

Cause: a 7-fin nmos against 20 kΩ holds the node near 0 V until the hold edge has fallen almost to its threshold, so the node waits for the end of the hold edge, which is a device delay. In the ring the 56-fin hold nmos only just beats the 40-fin stage pull-up, so ph0 lets go early in the hold edge. The lateness followed the devices (ratio 1.37 at ss and 0.62 at ff against tt).

Fix: 7 kΩ with 14 + 14 fins of gate load, about the same RC, so that the pull-up takes the node as soon as the hold edge starts. The same deck then gave −0.38, −0.13 and −1.56 ps (tt, ss, ff); 10 kΩ with 8 + 8 fins gave −0.01, +1.11 and −1.62 ps and 20 kΩ with a 1-fin hold nmos −1.59, −3.44 and −2.06 ps.
