# Standalone noise bench at ss: the kicks drifted off their phases with the search's period

The standalone noise bench at ss (commit c9149ff) stopped in its kick run: `kicks not linear: shift ratio 1.635 for charge ratio 2 at phase 0.121`, against a 5% limit. The code search had given band 13, fine 57.

Cause: the kicks were placed by the search's period, a parabola through fine 0, 64 and 127 of the band, each read over 4 periods, evaluated at the rounded code. The binary fine bank does not follow a parabola closely, so the estimate missed the ring's period at the code by enough to move the kicks by a tenth of a cycle over the 24 spread kicks. The first linearity pair, meant for h's peak near phase 0.99, came at 0.121 on its steep flank, where a 1 fC kick does not shift the ring twice as far as a 0.5 fC one. The model bench had met the same drift with its own fit's code and reads the period at the code first (failure note on the kick period); the standalone bench still used the search's estimate, and tt passed only because its estimate was closer.

Fix: the standalone bench also runs the ring at the searched code (`period`, 8 periods read from 4 periods after the release) and places the kicks by that period.
