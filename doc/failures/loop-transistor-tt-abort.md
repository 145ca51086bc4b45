# Transistor run at tt stopped on a collapsed time step

In a development run of the loop bench at tt (commit 3021693, `signoff sim` of the loop bench alone, the freqdet with the mutex arbiter and the loaded replica), the transistor run (whole transistor deck, N = 10, 4 ps maximum step, trap, `trtol=0.3`, KLU) stopped with "Timestep too small; time = 6.78998e-08, timestep = 5e-24: cause unrecorded", in step cycle 19 of 20, after "singular matrix" warnings at the internal node of one device in TDC flop 3. The bench failed and printed no `locked`, `dj_pp_ps` or `agreement_pct`. The same deck without the arbiter ran to its end at tt in the clean-clone run of 544e465; at ss the run of 3021693 ran to its end.

Cause: as in the notes on the ff aborts (settling run and transistor run), trap at a loose `trtol` lets a whole fast edge into one step, after which no smaller step converges. The arbiter moved the deck's trajectory, and the step cycles put the fb edge among the TDC's first taps, where flop 3 samples it.

Attempt 1: `trtol=0.2` on the transistor decks too, as on the settling decks since the abort of fca3ffa, the restart fit included so that its word and offset match the run. Development runs of the bench at tt and ff (`signoff sim`, the code of commit b004d54): at tt every run ran to its end, the transistor run in 1585 s of CPU, with `locked` 1, `dj_pp_ps` 2.27, `agreement_pct` 2.6 and a restart-fit word of 62.272 against 62.242 at `trtol=0.3` (offset 347.1 ps against 347.3 ps). At ff every run ran to its end too, the transistor run in 1872 s, with `locked` 1, `dj_pp_ps` 0.59 and `agreement_pct` 1.4. ss was not run again at 0.2 before the sign-off run.

Fix: `trtol=0.2` on every loop deck (commit b004d54).
