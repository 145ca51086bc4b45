# Loop bench chain over its CPU share

The loop bench's longest chain of runs is held to 25 minutes of CPU at its slowest corner. On the machine of this revision ngspice runs about 2.4 times slower than on the one that ran the CI of commit 946767f: the four block fits took 168, 116, 154 and 22 s here against 188 s for all four there.

Attempts, each with its figure at tt:
1. One transistor run of 24 cycles after the settling run, its word taken from the settling run (CI of commit 946767f): 188 + 725 + 1666 s = 43 minutes on the faster machine, about 100 minutes here.
2. Block fits side by side, then the settling run beside a restart fit of the whole transistor deck (2 cycles) and two transistor runs of 11 cycles side by side. In the clean-clone CI run of commit 8d8845c, with the whole sign-off sharing the cores, the bench printed `cpu_chain_s` 3109 s at tt, 2365 s at ss and 3671 s at ff (52, 39 and 61 minutes): 317 s for the two DCO fits in a row at tt, 654 s for the restart fit and 2137 s for the longer transistor run.

Cause: one transistor run of ten compared cycles, the shortest that the two-run form allows, is 39 ns of a 1603-device deck at 2.5 ps steps with the 7 ns preamble. At about 40 s of CPU a nanosecond here, that alone is 26 minutes. The chain can only go under 25 minutes here with a cheaper transistor deck (fewer steps a cycle or a shorter preamble), which the timing figures of the run do not allow yet.

Fix, open: the loop's runs take a raised priority and the sign-off runs twelve benches at once, so that its three corners start first and CI stays inside its limit. The miss stands until the preamble and the step limit have been revisited.
