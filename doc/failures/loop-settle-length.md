# Settling run too short to show that it has settled

The settling run lasts 110 ns, about 32 compared cycles, against an integral time constant of Kp/Ki = 48 cycles, so the bench cannot tell a settled offset from a slow pull. The architecture asks that the run go on until the integrator word moves less than 0.05 LSB over the last 16 cycles, and that `locked` need it.

Attempt at tt (development run of the settling run alone, with the tt block fit, model oscillator and divider with the schematic pfd_tdc, retime and freqdet): 80 compared cycles, about 263 ns. The run ended at -5.9 to -5.1 ps, with a mean of -6.18 ps over the last 16 cycles, and its integrator moved 0.047 LSB over them. Every reading was then a single half-step, so the integrator walked back by Ki, 3/2^10 LSB, each cycle, and it was still 0.06 LSB short of the model's code. The loop model puts the settled end at about 100 cycles at tt and ff and 80 at ss. The run took 2689 s of CPU, against 1885 s for 110 ns.

Cause: the preset starts a fraction of an LSB away from the settled word, and the integrator closes that gap at Ki a cycle once the error sits inside one tap.

A second cause showed in the model restart fit at tt: the first fb interval after the release still holds one or two DCO periods at the code from before the start (320.43 ps at 64 against 319.95 ps at 62), so a period taken from it is 0.03 ps long and the word 0.14 LSB low. The model restart fit therefore takes the second interval.

Fix: the settling run is preset from the model deck's own measure (a restart fit of the settling deck with both gains zero, three compared cycles, period from the second fb interval), starts at that deck's measured restart offset plus the 40 ps skew, and sits above the settled word by what the pull-in from 40 ps takes off the integrator (0.22 LSB at tt, 0.66 LSB at ff, from the loop model). The first run with this start at tt (34 cycles, development run of commit 1246904) still failed the settled test, with the integrator moving -0.070 LSB over cycles 12 to 28: the first TDC reading after the release comes saturated early (-33 half-steps) with the pin error 36 ps late, which made the pull-in 8 ps larger than the model expected. The loop model now takes that first reading in, and the run lasts until its last whole debug frame, which lags the run's end by four to seven cycles, reaches the model's worst count: 36 cycles at tt, 56 at ff. `locked` needs the settled test on the run itself.

Result (development runs of commit ddd6dfd): the ff run settled (integrator still over cycles 36 to 52, errors -1.1 to -2.2 ps, 1590 s of CPU); the tt run is in Loop bench: earlier runs, Settling runs with the earlier settled test.

## Window across the switch to LOCKGAIN

In the clean-clone run of 6d0f16f the ss settling run of 88 cycles failed its settled test only because the window (cycles 69 to 84, the last whole debug frame four cycles before the run's end) held the logic's switch from GAIN to LOCKGAIN at cycle 72: its trend was 0.197 ps a cycle, while the run's own last 16 errors, all after the switch, had 0.027. The bench then ran a second run of 180 cycles from the start, twice as long (2202 s of CPU there), which set CI's wall time. At tt the run settled on GAIN at 52 cycles and ended before the lock rule held (model: cycle 75), so `locked` was never set there.

Cause: the run's length came from the model's count to the settled test, which covers windows across the switch, and in the model the switch leaves no trend; the window was not kept after the switch.

Fix: the first length is set from the model's lock cycle, the latest over the start spread (start errors within ±5 ps, excesses within ±0.04 LSB): the switch one update later, two cycles of code latency, a margin of one debug frame, the 16-update window (or the model's count after the switch, where longer) and the frames' lag (loop page, Settling start). The rule gives 104, 100 and 104 cycles at tt, ss and ff (locks at 75, 72 and 78), against 52, 88 and 100. A run that has not settled goes on only by what it lacks: again from the start at the length of the same rule from the run's own lock cycle when its window held the switch, or from the earliest lock that its readings allow when it never locked; otherwise, and after a second run, the settled test fails.

Result (development runs of the settling run alone, `benches/loop.py --only settle --jobs 1` at commit 6b5044a, model oscillator and divider with the transistor pfd_tdc, retime and freqdet, the three corners side by side on a machine shared with other benches): every corner settled at its first length, with `locked` set by the logic before the window.

| Figure | tt | ss | ff |
|---|---|---|---|
| cycles; `locked` from cycle (model's latest switch) | 104; 75 (76) | 100; 72 (73) | 104; 79 (79) |
| settled window, compared cycles | 85 to 100 | 81 to 96 | 85 to 100 |
| last 16 errors (ps), `settle_mean_ps` | +0.3 to +1.1, +0.72 | -0.4 to +1.0, +0.32 | +0.1 to +1.1, +0.57 |
| readings late and early, trend (ps a cycle), move (LSB) | 10 and 6, 0.028, -0.0039 | 5 and 11, -0.041, 0.0059 | 3 and 13, 0.053, 0.0098 |
| the same, clean-clone run of 8a4eb11 | 52 cycles, no lock; 9 and 7, 0.048, -0.014; mean +0.55 | 88 not settled, then 180; 6 and 10, 0.041, 0.004; mean +0.52 | 100; 1 and 15, 0.041, 0.014; mean +0.50 |
| CPU: model restart fit, settling run (s) | 176, 3568 | 173, 3370 | 197, 3810 |
| CPU there: settling runs (s) | 804 | 1254 + 2202 | 1464 |

The runs took 34 to 37 s a cycle here against 14 to 16 s in the clean-clone run of 8a4eb11, on another machine, so their CPU is not compared with that run's. Scaled by cycles at the rate there, the rule costs about 800 s more at tt, where the run now waits for the lock, and about 60 s more at ff, and saves about 2000 s at ss, where the second run of 180 cycles is gone, so the ss chain no longer holds two settling runs. The whole bench was not run; its CPU and chain wait for the next CI run.
