# Loop bench chain over its CPU share

The loop bench's longest chain of runs is held to 25 minutes of CPU at its slowest corner. On the machine of this revision ngspice runs about 2.4 times slower than on the one that ran the CI of commit 946767f: the four block fits took 168, 116, 154 and 22 s here against 188 s for all four there.

Attempts, each with its figure at tt:
1. One transistor run of 24 cycles after the settling run, its word taken from the settling run (CI of commit 946767f): 188 + 725 + 1666 s = 43 minutes on the faster machine, about 100 minutes here.
2. Block fits side by side, then the settling run beside a restart fit of the whole transistor deck (2 cycles) and two transistor runs of 11 cycles side by side. In the clean-clone CI run of commit 8d8845c, with the whole sign-off sharing the cores, the bench printed `cpu_chain_s` 3109 s at tt, 2365 s at ss and 3671 s at ff (52, 39 and 61 minutes): 317 s for the two DCO fits in a row at tt, 654 s for the restart fit and 2137 s for the longer transistor run.

Cause: one transistor run of ten compared cycles, the shortest that the two-run form allows, is 39 ns of a 1603-device deck at 2.5 ps steps with the 7 ns preamble. At about 40 s of CPU a nanosecond here, that alone is 26 minutes. The chain can only go under 25 minutes here with a cheaper transistor deck (fewer steps a cycle or a shorter preamble), which the timing figures of the run do not allow yet.

Fix, open: the loop's runs take a raised priority and the sign-off runs twelve benches at once, so that its three corners start first and CI stays inside its limit. The miss stands until the preamble and the step limit have been revisited.

## Against the budget of the architecture, Run time

The budget is 4500 s a corner with a longest chain of 2400 s. The baseline, the bench of commit 085d7fd at tt on this machine with every bench started at once, took 6004 s of user time.

Attempt 3 (commit 25344e7): the transistor runs and both restart fits at 4 ps steps (80 a DCO period, was 3.2 ps), each run stopped once its figures are read (the step run and the restart fits at the compared fb edge, the plain run at its TDC reading), harnesses built once for each set of register values, and a settling start for a 5 ps start spread. Alone on a lightly loaded machine at tt it took 4938 s, chain 1998 s; in the clean-clone `.ci/run` of 25344e7, with the pool holding eight runs on the eight cores, 5849 s at tt (settling 1418 s, transistor runs 1656 and 1590 s, chain 2437 s) and 4999 s at ss. The same decks took 18 to 22% more CPU with every core busy than alone. Figures at tt: locked 1, DJ 1.56 ps (1.72 before), agreement 1.7% (3.7%), start error -0.22 ps (-0.11), drift 0.288 ps a cycle (0.367); at ss: locked 1, DJ 2.69 ps (2.37), agreement 9.7% (12.8%), settled mean -5.45 ps (-4.65). The moves come from the step limit. At ff the transistor restart fit now stops on a collapsed time step at 10.17 ns, so the bench gives no ff figure; at 3.2 ps the restart fit ran and the transistor run stopped at 16.85 ns (see the note on the ff transistor run, whose fix, trtol on the transistor decks, is still open).

Fix, open: the budget is missed at tt by 30%. KLU on the loop decks (about 15% less CPU in a development run at tt) and the settling run's length are the next levers; the ff stop comes first.
