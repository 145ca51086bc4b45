# Noise deck slowed with every bias point it kept

The first run of the ring's noise deck at 64 bias points a cycle (standalone noise bench at tt, commit ca9cf74) took 170 s of CPU, where 16 points had taken about 2 s. Each point runs two `.noise` analyses (the band from 1 kHz to 1 GHz, and the bank switches at the ring's harmonics). Cut to its first 4, 16 and 32 points, the same deck took 1.1, 12 and 40 s.

Cause: ngspice keeps the plots of every analysis in the run, and each later analysis and print got slower as they grew, so the cost rose with the square of the points.

Fix: every point ends with `destroy all`. The 64-point deck then took 10.6 s and printed the same results to the digit. The capacitance deck takes 54 s at 64 points either way; its time is in the operating points with the phase buffer.
