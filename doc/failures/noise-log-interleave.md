# Noise results garbled by ngspice warnings

The ring's noise deck first printed its `.noise` results into the ngspice log with the clock dummies of the dco bench on every node. During gmin stepping the dummies' MOS capacitors (drain and source on one rail) gave "singular matrix" warnings, and one of them landed inside a printed result line (`onoise_total_n.xtr7.n3_corl = 0.00000000e+0Warning: ...`). The log check failed the run, as it should, but a warning in a value would also have broken the parse.

Cause: ngspice writes its warnings and its printed results on two streams that meet in one log, so a warning can split a line.

Fix: every printed result goes to its own file with `>>`, and the log is only checked for errors and warnings. The clock dummies are left out of the noise deck, because they load each ring node by under 1% and the deck then solves its operating point without a warning.
