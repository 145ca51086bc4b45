# Transistor run at ff stopped on a collapsed time step

In the clean-clone run of `.ci/run` on commit 7a63caa the loop bench's transistor run at ff (whole transistor deck, N = 10, 3.2 ps maximum step, trap) stopped with "Timestep too small; time = 1.68538e-08, timestep = 4e-24: cause unrecorded", about 10 ns after the release, so the bench gave no `locked`, `dj_pp_ps` or `agreement_pct` at ff. The same deck ran to its end at ff in the run of commit 10e1be0. Between the two, the retime's output pair became `snp_div_fbbuf` (two fins then six) and the settling run changed; the transistor deck itself changed only by the output pair. A development settling run at ff with the new pair, before the settling decks took `trtol=0.3`, had stopped the same way at 16.9 ns.

Cause: as in the note on the ff settling-run abort, trap's truncation-error control at the trtol of 1 that ngspice sets with XSPICE devices lets a whole fast edge into one step, after which no smaller step converges. The faster fb edge from the stronger output pair, which drives the PFD's input and the window's fb buffer beside the TDC line, adds one more such edge at ff.

Attempt 1 (development run, the CI run's ff transistor deck with `trtol=0.3` on its `.options` line, nothing else changed): it ran past the stop, to 20.6 ns after 15 minutes of CPU on a loaded machine; whether it reaches its end, and how far its fb edges move at tt and ss with the same option, is not yet known.

Fix, open: the transistor decks take `trtol=0.3` as the settling decks do, at every corner, and the tt and ss transistor figures are rerun to show that they move by no more than the settling runs' 0.013 ps. Not yet in the bench.
