# Settling run with the reference shift aborted at 87 ns

The first settling run with the predicted reference shift (342.7 ps, tt, 160 ns planned) stopped at 87.3 ns with "Timestep too small, timestep = 7.5e-24" and 280 s of CPU. The bench exited non-zero and printed no figure. The run before it, without the shift, had already shown a burst of repeated time points at 62.8 ns.

Cause: not found yet. The oscillator model's gate state (`armed`) and its park terms are the stiffest equations in the deck (rates of 1e11 per second, switched by tanh thresholds), and are the first suspects.

Fix: open. Candidates are a softer gate (a lower gpark on `armed` alone) and a maximum step below 6 ps in the settling run. Until then the chained bench fails at its settling run.
