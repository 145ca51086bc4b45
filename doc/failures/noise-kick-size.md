# Charge kicks of 1 fC were not small enough

The first impulse-sensitivity run at tt kicked ph0 with 1 fC triangles, about 2.5% of the node's charge swing (57 fF at 0.7 V). Its linearity pair at the sensitivity's peak (phase 0.985 of the cycle) read -618 fs for 1 fC and -1296 fs for 2 fC, a ratio of 2.10 against the charge ratio of 2.

Cause: the timing shift has a second-order term in the charge, about 5% of the first-order one at 1 fC near the ph0 crossing, where the node's slope changes most under the kick.

Fix: the kicks are 0.5 fC, with the pair at 0.5 and 1 fC, which halves the second-order share. The fit of the edges after settling leaves a residual under 1 fs, against shifts of up to 300 fs, so the smaller kicks lose no accuracy. The other results of that run (schematic, transistors) were Gamma_rms 0.41, c 3.65e-17 s and L(1 MHz) of -88.1 dBc/Hz.
