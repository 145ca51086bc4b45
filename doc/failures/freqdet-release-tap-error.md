# Tap edge late of N·T at the slow bands

The release bench at tt (schematic, 4 ps step limit) started the ring cleanly at every band, but the N-th ph0 edge came late of N·T after the hold edge by more than 8 ps at the slow bands.

| Band | N | T (ps) | ph0 release rise after hold (ps) | N-th tap edge less N·T (ps) |
|---|---|---|---|---|
| 0 | 15 | 93.3 | 0.7 | +6.4 |
| 28 | 15 | 212.5 | 4.1 | +6.5 |
| 64 | 8 | 397.6 | 11.2 | +11.3 |
| 127 | 8 | 723.1 | 25.7 | +22.8 |

Cause: the held ph0 node starts from the level that the hold device leaves it at and is charged by the stage's pull-up, so its release delay grows with the node's bank capacitance. The later edges follow the steady period, so the whole error is this one delay.

Fix: not in freqdet. The race carries a fixed replica of the hold device and ring node, sized for the bands near the targets of N = 8 to 15, so the race's start offset only sees the spread of this delay over those bands. The error at bands 0 and 127 stays in the `release_tap` figure, which the detector bench now prints from its races and its releases at the end bands (the frequency detector page).
