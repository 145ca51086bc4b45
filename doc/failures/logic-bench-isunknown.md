# Every race read slow in the logic bench

The first run of the logic bench set `cal_fail` in every search case after nine races, each of them slow, at band 64, 32, 16 and so on down to the end code (Icarus, event models).

Cause: the DCO model guarded its period against unknown codes with `$isunknown({band, fine})` inside an automatic function, and Icarus returned true for known codes there. The ring therefore always ran at the period of band 64 and fine 64, about 1.8 times the target's, and no race could be won by the feedback.

Fix: the guard compares the reduction XOR of the codes with `1'bx`. A debug print of band, fine and the model's period at each race showed the period following the codes after the change.
