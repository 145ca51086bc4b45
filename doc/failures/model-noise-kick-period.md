# Model bench: the noise budget's kicks drifted off their phases with the shared code

The first tt run of the joined model bench stopped in the noise budget's kick run: `kicks not linear: shift ratio 2.112 for charge ratio 2 at phase 0.936`, against a 5% limit.

Cause: the kick run took the code for 4.6875 GHz (band 26, fine 110) and its period from the model bench's fine fit, which runs on the loop bench's fit deck. The noise budget's deck has the dco bench's load, and on it the ring ran at 4.6951 GHz, 0.15% faster than the fit's period. The kicks are placed 4 periods apart by that period, so each landed 0.006 of a cycle later than the one before: the 24 spread kicks covered 1.15 cycles, and the first linearity pair, 96 periods on, came at phase 0.936 on h's steep flank, where a 1 fC kick does more than twice a 0.5 fC one, in place of 0.779. The other pair came at 0.20, where h is near zero, so the flank's pair was the one judged.

Fix: with a code from another fit, the noise budget first runs the ring at that code on its own deck (`period`, 8 periods read from 4 periods after the release) and places the kicks by that period. The code itself is still fitted once. In the run after the fix the spread kicks cover one cycle, and the judged pair sits at phase 0.030, near h's peak, with a shift ratio of 1.957.
