# Transistor run at ff stopped on a collapsed time step

In the clean-clone run of `.ci/run` on commit 7a63caa the loop bench's transistor run at ff (whole transistor deck, N = 10, 3.2 ps maximum step, trap) stopped with "Timestep too small; time = 1.68538e-08, timestep = 4e-24: cause unrecorded", about 10 ns after the release, so the bench gave no `locked`, `dj_pp_ps` or `agreement_pct` at ff. The same deck ran to its end at ff in the run of commit 10e1be0. Between the two, the retime's output pair became `snp_div_fbbuf` (two fins then six) and the settling run changed; the transistor deck itself changed only by the output pair. A development settling run at ff with the new pair, before the settling decks took `trtol=0.3`, had stopped the same way at 16.9 ns.

Cause: as in the note on the ff settling-run abort, trap's truncation-error control at the trtol of 1 that ngspice sets with XSPICE devices lets a whole fast edge into one step, after which no smaller step converges. The faster fb edge from the stronger output pair, which drives the PFD's input and the window's fb buffer beside the TDC line, adds one more such edge at ff.

Attempt 1 (development run, the CI run's ff transistor deck with `trtol=0.3` on its `.options` line, nothing else changed): it ran past the stop, to 20.6 ns after 15 minutes of CPU on a loaded machine; whether it reaches its end, and how far its fb edges move at tt and ss with the same option, is not yet known.

In the run of commit 25344e7, with 4 ps steps on the transistor decks, the ff restart fit stopped the same way at 10.17 ns.

Attempt 2 (development run of the ff restart fit alone, the block fits of that run, 4 ps, `trtol=0.3`): it ran to its end at 14 ns with the sparse solver and with KLU alike, word 72.854 and offset 297.7 ps with both.

Fix: every loop deck takes `trtol=0.3`, the transistor decks included, at every corner (commit 2420355).

Result (the bench of 2420355 through `signoff sim` at each corner, see Loop bench: earlier runs, Bench runs of commit 2420355): at ff the restart fit, the settling run and both transistor runs ran to their ends, and the bench gave every figure: `locked` 1, `dj_pp_ps` 0.64, `agreement_pct` 4.3, start error -0.83 ps, drift 0.205 ps a cycle, settling drift -0.035 LSB and mean +0.98 ps (transistor runs 2015 and 1942 s of CPU). At tt and ss the settling runs give the same figures as before, but the transistor decks move by more than the settling runs' 0.013 ps: at a fixed code the restart fit's DCO period moved by -0.018 ps at tt and -0.073 ps at ss, so its word rose by 0.08 and 0.18 LSB. With those words the drift of the transistor run went from 0.288 to 0.211 ps a cycle at tt and from 0.095 to 0.370 ps a cycle at ss, the step response's gap to the model from 1.7 to 6.3% (tt) and 9.7 to 13.4% (ss), and `dj_pp_ps` from 1.56 to 1.86 ps (tt) and 2.69 to 2.41 ps (ss), each inside its limit. The transistor decks now take 31% more time points at tt.
