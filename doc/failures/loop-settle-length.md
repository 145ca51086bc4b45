# Settling run too short to show that it has settled

The settling run lasts 110 ns, about 32 compared cycles, against an integral time constant of Kp/Ki = 48 cycles, so the bench cannot tell a settled offset from a slow pull. The architecture asks that the run go on until the integrator word moves less than 0.05 LSB over the last 16 cycles, and that `locked` need it.

Attempt at tt (development run of the settling run alone, with the tt block fit, model oscillator and divider with the schematic pfd_tdc, retime and freqdet): 80 compared cycles, about 263 ns. The run ended at -5.9 to -5.1 ps, with a mean of -6.18 ps over the last 16 cycles, and its integrator moved 0.047 LSB over them. Every reading was then a single half-step, so the integrator walked back by Ki, 3/2^10 LSB, each cycle, and it was still 0.06 LSB short of the model's code. The loop model puts the settled end at about 100 cycles at tt and ff and 80 at ss. The run took 2689 s of CPU, against 1885 s for 110 ns.

Cause: the preset starts a fraction of an LSB away from the settled word, and the integrator closes that gap at Ki a cycle once the error sits inside one tap.

Fix, open: a preset nearer the settled word (the fit's own measure of the model's period at the handed-off code), so that a run of today's length settles, and then the settled test in `locked`. A longer run alone would add about 45 CPU-minutes to a sign-off run that is at CI's time limit.
