# No operating point at ff with static latches

At ff (0.735 V, −40 °C) the operating point of a deck holding the static flip-flops failed after gmin and source stepping, with singular-matrix warnings on device internal nodes (cell check at ff, schematic). The same deck solved at tt and ss, and rshunt, gmin, gminsteps and abstol did not help.

Cause: not found. A bistable latch gives the solver several solutions, and at −40 °C the off devices leave nodes with almost no conductance.

Fix: the freqdet benches start with `uic`, so every node starts at 0 and the supply is on from the first step, and they let the circuit settle for a few hundred picoseconds before the first reference edge that matters.
