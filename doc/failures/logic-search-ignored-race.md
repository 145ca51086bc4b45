# Fine output switched inside an ignored race

In the first run of the logic bench, 24 of the 28 DR3 cases and most others reported one band or fine change between a hold and the end of its race, although every searched code was right (Icarus, event models).

Cause: a decision's next arm leaves before its own result is known, so after the last fine decision one restart was always in flight. The sequencer switched `fine` from the search register to the sigma-delta at the closing arm, which came while that extra restart was still racing. The race was ignored, so no code was wrong, but the rule that no code moves inside a race no longer held, and the bench could not tell a trial from a wasted restart.

Fix: the early arm is only sent when a further race can follow (a fine search still running, or a run of equal decisions that may need an end race or a band step), and the fine output switches at the closing restart's edge k, after any earlier race has ended. The bench now sees 14 races for a plain search, 15 with an end-code race and 21 with a band step, and no trial moves.
