# Raced DCO slower than its free run

With codes picked from free-running DCO runs, the raced DCO's own frequency came out 0.04 to 0.05% lower than the free run's at every case (detector bench at ss, schematic), so both slow cases left the 0.90 to 1.00% window at their race.

| N | Band, fine | Free run | Raced |
|---|---|---|---|
| 8 | 35, 65 | +0.955% | +0.914% |
| 8 | 36, 62 | −0.981% | −1.019% |
| 15 | 12, 69 | +0.982% | +0.933% |
| 15 | 13, 62 | −0.962% | −1.008% |

Cause: the ring is still settling in the free runs. Their last period is 0.02 to 0.08% longer than their first within the 2 ns span that is measured, and the race measures its period later in its run, after about 10 ns.

Fix: when the raced DCO leaves the window, the search is run again with the raced error less the free run's added to every free-running error, and the new code is raced. That last race must lie in the window, or the case fails with its figure. Every race counts towards `wrong_signs` and the start offset. A longer free-running settle would cost about as much as the second race on every search run, so it was not taken.
