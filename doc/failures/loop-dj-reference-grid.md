# DJ against the reference's grid over 5 ps at ss

The DJ row is the peak-to-peak TIE of ph0 over the transistor run's 10 compared cycles against the reference's grid, T_ref/N with its mean removed (DR22), since a straight line fitted to the run's own edges hides the frequency error that its start leaves. In `signoff sim` of commit 3c0dd05 at ss the transistor run gave 5.03 ps against the row's 5 ps, and 2.41 ps on the fitted grid (transistors, whole deck; the same figures to the digit as the ss column of the clean-clone CI run of cf2c148).

Cause: the transistor run starts from the word of the restart fit, which took the DCO's period from the first fb interval after the release, 320.102 ps at code 107. Over that interval the period at the code still rises, from 320.08 to 320.12 ps, and it is 320.12 to 320.13 ps over the next ones, so the word (106.749) sat 0.03 LSB high, the DCO ran slow and the run walked late by 0.37 ps a cycle (errors -1.3 to +2.4 ps over 10 cycles), a walk that the reference's grid sees and the fitted grid does not.

Attempt: the restart fit runs three compared cycles and takes the period from the second fb interval, as the model restart fit does (commit d9e413c, `signoff sim` at ss): period 320.115 ps, word 106.717, offset 229.4 ps (unchanged). The transistor run then drifted 0.28 ps a cycle (errors -1.3 to +1.9 ps), `dj_pp_ps` 3.84 ps and `dj_fit_pp_ps` 2.10 ps, `locked` 1, and `agreement_pct` rose from 13.4 to 16.1%, inside its 20%. The restart fit took 630 s against 442 s (one reference cycle more, in a more loaded batch). Kept.

Open: the period still rises over the second interval, so some of the 0.28 ps a cycle is left, and with it 1.7 ps between the two DJ figures. tt and ff were not run with this fit; the CI run gives them. A transistor run that starts from the settled state, as SNIPE architecture (Benches and figures) describes (the settling run's word corrected for the gap between the model's table and the transistor DCO), is not built: the transistor runs take the restart fit's word and run beside the settling run.

In the clean-clone `.ci/run` of commit 17bb103 the same fit gave `dj_pp_ps` 2.97, 3.84 and 2.66 ps at tt, ss and ff (fitted grid 1.49, 2.10 and 0.76 ps), with drifts of 0.261, 0.280 and 0.284 ps a cycle, all inside the 5 ps row (the loop page).
