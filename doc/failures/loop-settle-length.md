# Settling run too short to show that it has settled

The settling run lasts 110 ns, about 32 compared cycles, against an integral time constant of Kp/Ki = 48 cycles, so the bench cannot tell a settled offset from a slow pull. The architecture asks that the run go on until the integrator word moves less than 0.05 LSB over the last 16 cycles, and that `locked` need it.

Attempt at tt (development run of the settling run alone, with the tt block fit, model oscillator and divider with the schematic pfd_tdc, retime and freqdet): 80 compared cycles, about 263 ns. The run ended at -5.9 to -5.1 ps, with a mean of -6.18 ps over the last 16 cycles, and its integrator moved 0.047 LSB over them. Every reading was then a single half-step, so the integrator walked back by Ki, 3/2^10 LSB, each cycle, and it was still 0.06 LSB short of the model's code. The loop model puts the settled end at about 100 cycles at tt and ff and 80 at ss. The run took 2689 s of CPU, against 1885 s for 110 ns.

Cause: the preset starts a fraction of an LSB away from the settled word, and the integrator closes that gap at Ki a cycle once the error sits inside one tap.

A second cause showed in the model restart fit at tt: the first fb interval after the release still holds one or two DCO periods at the code from before the start (320.43 ps at 64 against 319.95 ps at 62), so a period taken from it is 0.03 ps long and the word 0.14 LSB low. The model restart fit therefore takes the second interval.

Fix: the settling run is preset from the model deck's own measure (a restart fit of the settling deck with both gains zero, three compared cycles, period from the second fb interval), starts at that deck's measured restart offset plus the 40 ps skew, and sits above the settled word by what the pull-in from 40 ps takes off the integrator (0.22 LSB at tt, 0.66 LSB at ff, from the loop model). The first run with this start at tt (34 cycles, development run of commit 1246904) still failed the settled test, with the integrator moving -0.070 LSB over cycles 12 to 28: the first TDC reading after the release comes saturated early (-33 half-steps) with the pin error 36 ps late, which made the pull-in 8 ps larger than the model expected. The loop model now takes that first reading in, and the run lasts until its last whole debug frame, which lags the run's end by four to seven cycles, reaches the model's worst count: 36 cycles at tt, 56 at ff. `locked` needs the settled test on the run itself.

Result (development runs of commit ddd6dfd): the ff run settled (integrator still over cycles 36 to 52, errors -1.1 to -2.2 ps, 1590 s of CPU); the tt run is in Loop bench: earlier runs, Settling runs with the earlier settled test.
