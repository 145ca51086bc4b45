# Restart fit at ff stops at trtol 1, and the ring's period against the step control

The transistor decks (restart fit and transistor run) ran trap at `trtol=0.2` (SNIPE design review, DR39). At `trtol=1` they would take about 65% of the Newton iterations, but the restart fit at ff stops there with "Timestep too small; time = 1.336e-08, timestep = 5e-24: cause unrecorded".

## The stop

Development run of the ff restart fit of the tree of commit ada22c9 (block fits of that tree, KLU, 4 ps limit, `trtol=1`, every node saved from 13.0 ns): six "singular matrix: check node n.xcore.xrt.xob.n3#t" warnings (an internal node of the retime's output buffer), then the stop at 13.3600 ns. The compared reference edge is at 13.221 ns and fb comes some 300 ps later (the restart offset), so the TDC line runs to its end: `up` rises at 13.275 ns, the line starts at 13.281 ns, and taps 10, 13, 15, 16 and 17 cross half supply at 13.331, 13.344, 13.353, 13.358 and 13.359 ns. The divider's `clk_sd` falls at 13.353 ns and its count flop `xdiv.xc2` switches at 13.358 ns. The last accepted step is a whole 4 ps one: in it tap 17 falls by 0.45 V, the inner node of its tap inverter by 0.52 V and that of `xc2` by 0.40 V, tap 16 rises by 0.29 V, and sample flops 13 and 15 switch. From there Newton fails at every step down to the minimum.

The taps are 16-fin SLVT inverters with 800 ohm outputs, the stiffest nodes of the deck; at ff (-40 C) their edges take a few picoseconds (taps 16 and 17 cross half supply 1.1 ps apart), and the last tap drives only its wire. The truncation-error bound of a charge is the larger of its own charge and ngspice's floor (`chgtol`, 1e-14 C) times `reltol` and `trtol`, and the floor is 10 to 30 times the charge of these nodes, so their edges pass inside one step once `trtol` is loose. The stop comes where the end of the line meets the divider's count edge in the same step; at tt and ss they lie apart. It is not one node: a dummy load on the last tap (attempt 3) moved the stop to another cycle and another flop, and the earlier stops at 0.5 and with `xmu` (failure note on the loop bench's CPU, attempts 11 and 14) were at the divider's dummy load and the PFD's sign flop.

Attempts at ff, each the restart-fit deck with one change:

| Attempt | Change | Result |
|---|---|---|
| 1 | `trtol=1` | stopped at 13.3600 ns |
| 2 | `trtol=1`, `rshunt=1e10` (10 Gohm from every node, the dco bench's mend) | stopped at 13.3599 ns |
| 3 | `trtol=1`, a dummy tap on tap 17, as tap 17 is on tap 16, so that its edge is as slow as the others' | stopped earlier, at 10.613 ns, after "singular matrix" at an internal node of sample flop 16 |
| 4 | `trtol=1`, `chgtol=1e-15` | stopped by hand at 2.5 ns: at `trtol=1` this floor gives the small nodes the bound of `trtol=0.1`, so it costs about what 0.1 costs |
| 5 | `trtol=1` up to the event and 0.2 around it, through `stop` and `resume` | not possible: on a small RC deck an `option trtol` between `stop` and `resume` left the resumed run's points unchanged, so ngspice 45 keeps the step control that `tran` started with |
| 6 | `trtol=0.5` | ran to its end: 35,451 iterations (73% of 0.2), 7813 accepted and 2447 rejected points |

## The ring's period against the step control

Development runs of the tt restart fit (same tree and block fits, KLU, 4 ps limit, one change each). Iterations, accepted and rejected points are ngspice's `rusage`; the period is the DCO period at fine 62 from the second fb interval, as the bench reads it.

| Setting | Iterations | Accepted | Rejected | DCO period (ps) | Word | Offset (ps) |
|---|---|---|---|---|---|---|
| `trtol=1` | 25,791 (65%) | 5843 | 1318 | 319.978 | 62.094 | 347.75 |
| `trtol=0.5` | 29,044 (73%) | 6720 | 1696 | 319.958 | 62.176 | 347.48 |
| `trtol=0.2` | 39,652 | 8686 | 3393 | 319.935 | 62.272 | 347.11 |
| `trtol=0.2`, `itl4=30` | 39,652 | 8686 | 3393 | 319.935 | 62.272 | 347.11 |
| `trtol=0.1` | 49,729 (125%) | 10,802 | 4811 | 319.873 | 62.535 | 346.21 |
| `trtol=0.05` | 60,899 (154%) | 13,517 | 6335 | 319.820 | 62.755 | 345.50 |

The period does not converge over these settings. Each halving of `trtol` below 0.2 shortens it by another 0.05 to 0.06 ps (0.2 to 0.1: -0.063 ps; 0.1 to 0.05: -0.052 ps), every DCO period alike (0.1 against 0.2, period by period over the compared cycles: -0.053 to -0.082 ps), and after the release no step at 0.1 or 0.05 reaches the 4 ps limit (637 of 5484 at 0.2, 1628 of 3509 at 1). So `trtol=0.2` is at least 0.12 ps from a converged period, more than ten times the settled test's 0.01 ps, and a setting within 0.01 ps of convergence would cost more than 0.05 does, over 1.5 times the iterations of 0.2. Between 0.2 and 0.5 the period moves by 0.023 ps, a fifth of that distance. `itl4=30` gives the same points to the last digit, so none of the rejected points is a Newton limit; all are the truncation-error control's.

The restart fit at the other corners (same form):

| Corner, setting | Iterations | Accepted | Rejected | DCO period (ps) | Word | Offset (ps) |
|---|---|---|---|---|---|---|
| ss, `trtol=0.2` | 30,215 | 7078 | 2267 | 320.108 | 106.735 | 229.15 |
| ss, `trtol=0.5` | 25,146 (83%) | 5848 | 1597 | 320.139 | 106.657 | 229.62 |
| ff, `trtol=0.2` | 48,259 | 10,480 | 4191 | 320.011 | 72.925 | 297.42 |
| ff, `trtol=0.5` | 35,451 (73%) | 7813 | 2447 | 320.019 | 72.864 | 297.91 |

## Result

Candidate, measured and not yet kept: `trtol=0.5` on the transistor decks, the restart fit and the transistor run alike, with the settling decks at 0.2. Development runs of the tree of commit ada22c9 with `trtol=0.5` on the transistor decks (block fits of that tree, the restart fits above, then the transistor run and the behavioural step run; no settling run, whose decks are unchanged), with the clean-clone run of cdb994f beside them (README, Results):

| Figure | tt, `trtol=0.5` | tt, cdb994f | ss, `trtol=0.5` | ss, cdb994f | ff, `trtol=0.5` | ff, cdb994f |
|---|---|---|---|---|---|---|
| restart fit: word, offset | 62.176, 347.5 ps | 62.272, 347.1 ps | 106.657, 229.6 ps | 106.735, 229.2 ps | 72.864, 297.9 ps | 72.925, 297.4 ps |
| transistor run: iterations, accepted, rejected | 129,174, 28,820, 8011 | 179,820 (DR39) | 114,958, 25,201, 8313 | | 152,444, 32,801, 10,665 | |
| start error (ps), drift (ps a cycle) | -0.16, 0.177 | -0.03, 0.194 | -0.28, 0.267 | -0.27, 0.148 | -1.04, 0.061 | -0.81, -0.030 |
| held cycles (ps); count, wrong signs | -0.9 to +1.1; right, 0 | | -1.8 to +1.4; right, 0 | | -1.0 to -0.2; right, 0 | |
| step cycles 11 to 20 (ps) | 40.7 to 26.6 | 41.3 to 25.6 | 41.2 to 19.9 | 41.3 to 21.0 | 40.0 to 29.0 | 38.6 to 27.1 |
| `dj_pp_ps` (fitted grid) | 2.11 (1.36) | 2.27 (1.44) | 3.28 (2.12) | 3.08 (1.94) | 0.86 (0.56) | 0.59 (0.59) |
| `agreement_pct`; raw; Python | 3.4; 7.4; 2.3 | 2.6; 5.5; 3.2 | 5.5; 3.9; 11.7 | 4.1; 4.3; 5.1 | 1.4; 1.5; 1.0 | 1.4; 4.5; 1.4 |
| CPU: transistor run (s), four runs side by side | 2430 | | 2253 | | 2965 | |

Every restart fit and transistor run ran to its end at every corner, with no "singular matrix" warning, and each figure stays inside its limit (DJ 5 ps, agreement 20%). The restart fits take 73%, 83% and 73% of the iterations of 0.2 at tt, ss and ff, and the tt transistor run 72% of the one of DR39, so the aim of two thirds is missed by 5 to 16 points, and the aim of a converged period is missed at every setting tried, 0.2 included. The drift stays within 0.27 ps a cycle, since the word comes from the same step control. The figures move by as much as at `trtol=0.4` before (failure note on the loop bench's CPU, attempt 16); with the period moving 0.05 ps a halving of `trtol`, a move of that size is the step control's, at 0.2 as at 0.5. At 0.3 the tt transistor run of commit 3021693 stopped (failure note on the tt transistor run), so 0.5 holds on these decks' trajectories and not by a margin: a change of the transistor decks is run at every corner before it lands.

The tt transistor run at `trtol=0.1` (same form, from the 0.1 restart fit above) took 229,067 iterations (127% of DR39's at 0.2; 48,253 accepted, 23,178 rejected) and 4236 s of CPU, and gave start error -0.10 ps, drift 0.153 ps a cycle, step cycles 41.2 to 25.5 ps, `dj_pp_ps` 1.93 (1.35 fitted), `agreement_pct` 1.8 (raw 4.4, Python 2.8). Against it, 0.2 moves DJ by +0.34 ps and agreement by +0.8 points, 0.5 by +0.18 ps and +1.6 points: the transistor figures are not converged at 0.2 either.

Not kept yet: the runs above are of the deck with a kit buffer on every control pin. The deck now drives its band and ratio pins through 500 Ω (failure note on the sign-off's run time, Band and ratio pins without kit buffers), which moves every step of the trajectory, and `trtol=0.3` had run at tt on one deck and stopped on the next (failure note on the tt transistor run). So 0.5 is kept only after the restart fit and the transistor run at tt, ss and ff have run to their ends on the present deck; until then every loop deck keeps `trtol=0.2`, which has run at every corner in every sign-off run since it was set.

## `trtol=0.5` on the deck with the static pins

`signoff sim` of the loop bench at tt, ss and ff side by side (the tree of commit 34276b7 with `TRTOL = 0.5`, every other setting as in the bench, two other benches on the machine). The ff restart fit stopped again: "Timestep too small; time = 1.336e-08, timestep = 5e-24: cause unrecorded", after 6034 accepted and 1867 rejected points and 56,886 iterations, at the instant of attempt 1, where the end of the TDC line and the divider's count edge share a step. The tt and ss restart fits ran to their ends (29,072 and 25,124 iterations; words 62.168 and 106.653, offsets 347.5 and 229.8 ps), and their runs were stopped there.

Result: not kept. The transistor decks keep `trtol=0.2` at every corner. Of the settings tried on these decks only 0.2 and 0.3 (and 0.4 on an older deck) run the ff restart fit to its end; 0.3 stopped on the tt transistor run of another deck, and 0.4 saved 6 to 10% of the points (failure note on the loop bench's CPU, attempt 16).
