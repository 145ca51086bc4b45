# Settling run aborted once the loop settled

The chained settling run at tt (N = 10, 6 ps maximum step, trap) stopped with "Timestep too small" at 87.26 ns, twice at the same instant. Reruns of the same deck with gear and with trap damped by xmu = 0.45 stopped at 71.26 ns and 77.66 ns. All three instants lie at the same point of the reference cycle, 0.857 ns after a reference edge, so the abort recurs once the loop's edges hold a fixed phase to the reference source's breakpoints.

Cause: with a 6 ps maximum step a bridge event of the logic falls within a vanishing interval of a breakpoint of the reference source, and ngspice cuts the step to 7.5e-24 s. The exact mechanism inside the event scheduler was not traced.

Fix: the settling run takes a 4 ps maximum step. The same deck then ran to its end at 160.9 ns in 705 s of CPU, settling from 27 ps to within -7.4 to -5.0 ps over the last 20 cycles (schematic blocks with the behavioural oscillator, tt). A deck with reltol 2e-3 also passed 87 ns but was slower, and was stopped.
