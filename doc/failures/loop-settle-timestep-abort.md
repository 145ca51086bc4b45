# Settling run with the reference shift aborted at 87 ns

The first settling run with the predicted reference shift (342.7 ps, tt, 160 ns planned) stopped at 87.3 ns with "Timestep too small, timestep = 7.5e-24" and 280 s of CPU. The bench exited non-zero and printed no figure. The run before it, without the shift, had already shown a burst of repeated time points at 62.8 ns.

Cause: not found yet. A second run with the model's gate state ten times softer stopped at exactly the same time, 87.2572 ns, so the gate is not the cause. The abort is deterministic, about 25 cycles after the release.

Fix: open. The next steps are a maximum step below 6 ps in the settling run and a look at which node moves at 87.26 ns. Until then the chained bench fails at its settling run, exits non-zero and prints no figure.
