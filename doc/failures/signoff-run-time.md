# Sign-off run over the CI time limit on a slow machine

The clean-clone run of `.ci/run` on commit 8d8845c took 137 minutes and 890 CPU-minutes, 125 minutes of it in the sign-off's spec check and 9 in its fault check, against CI's 120-minute limit. Three bench runs hit their 100-minute time-out and gave no figure: the dco sweep at tt with doubled wires (one of its four runs short of its end) and the detector bench at tt and ff (each in its fourth race). The figures of every other run are those of the README.

Cause: ngspice runs about 2.4 times slower on this machine than on the one that ran the CI of commit 946767f (the loop bench's four block fits took 460 s of CPU here against 188 s there), so the whole sign-off is about 800 CPU-minutes here. The sign-off ran twelve benches at once. The first twelve in the order of the specification's rows are the six dco sweeps, the three detector runs and the three loop runs, so `divider`, `tdc`, `window`, `release` and `cosim` waited 55 to 100 minutes for a free slot, and the single 47-minute `tdc` runs ended last while most cores stood idle. The loop's runs, at a raised priority, held most cores for the first hour, which starved the dco sweeps and the detector bench towards their time-outs.

Fix: the sign-off starts every bench at once (`-j 32`), so that no single long run starts late. The loop's runs keep their raised priority, the dco sweep's runs take a lowered one so that they fill the cores that the single long runs leave, every time-out is 115 minutes, and the loop and dco decks keep only the vectors they write, so that some 50 runs at once stay well inside the machine's memory. The loop bench's transistor decks also take 3.2 ps steps in place of 2.5 ps, and its settling run lasts 110 ns in place of 160 ns, which saves about 60 CPU-minutes. This schedule and these settings have not been run whole yet.

Open: at about 830 CPU-minutes the sign-off is over its budget of 400 CPU-minutes on this machine, and a run can still reach CI's limit. The loop bench (about 330 CPU-minutes over three corners) and the dco sweeps (about 240) are the largest shares.

## At 60% of the run of commit 085d7fd

The architecture (Run time) asks for today's benches at 60% of the 866.8 CPU-minutes of the sign-off of commit 085d7fd, so that the model, spacing, power and flow benches fit inside 100 minutes. The clean-clone `.ci/run` of commit 25344e7 took 636 CPU-minutes and 104 minutes (README, Run time): the run pool holds ngspice to the cores, and the dco sweep and the deck benches came down, but the loop (5849 s at tt against 4500), the tdc deck (1674 s at tt, unchanged) and the detector and release benches (unchanged in that run) did not. With every core busy a deck takes 18 to 22% more CPU than alone on this machine, so a budget set from runs alone is missed by that much in the sign-off. Fix, open: the loop's step and solver, the tdc deck's sweep, and the detector's shared code search through a sign-off run.

Attempt 2 (clean-clone `.ci/run` of commit b2b461f): the detector and release benches with the shared code search, the tdc, divider and window decks with their load-only kit cells as Liberty pin capacitance or sources through 50 Ω, and the loop's decks with KLU and `trtol=0.3`. The run took 594 CPU-minutes (`times`, user and system) and 84 minutes (spec stage 4650 s, faults 199 s), and the loop gave every figure at ff, where in the run of 25344e7 it stopped in its restart fit and left most of a corner's runs out. The benches' own prints add to 34,206 s: loop 16,776 s over three corners, dco 5101, detector 2408, the own block benches 9910, logic 11 (README, Run time). Two costs of the schedule show in it. The sign-off starts every bench at once and runs the deck benches itself, outside the pool, so the twelve deck runs held the cores for the first minutes and the loop's first fits, written when the spec stage began, waited about 12 minutes for the pool; and the tdc, divider and window decks took 4 to 67% more CPU than in their development runs of commit 2d225f5. Fix, open: 74 CPU-minutes are still to come off, from the loop (KLU's saving is taken back by `trtol=0.3` on the transistor decks, so the transistor runs need a cheaper deck, such as a shorter preamble) and from the own block benches, whose tdc and divider decks are single runs of 1400 to 1600 s and 830 to 880 s.

Attempt 3 (clean-clone `.ci/run` of commit cf2c148): the deck benches run as commands through the pool (`lib/snipe_bench.py deck`, each deck built as the sign-off builds a deck bench's run), the release rows come from the detector bench's races and two end-band releases of its own in place of a release bench, the window deck runs at a 16 ps limit with chgtol 1e-17, and the logic fault no longer rebuilds the RTL. The loop's transistor decks keep `trtol=0.3` (attempts 10 to 16 of the note on the loop bench's CPU moved its figures too far or stopped at ff). The run took 486 CPU-minutes (`times`) and 69 minutes (spec stage 3837 s, faults 143 s), and its benches print 28,161 s in all (README, Run time). No more than eight ngspice runs were on the machine at once, and the loop's first fits started with the spec stage. The same loop, dco, tdc and divider decks as in the run of b2b461f took 13 to 26% less CPU; how much of that is the pool and how much the machine's state, one run does not tell. Met for the total of 520 CPU-minutes. Still open bench by bench: the loop at tt and ff and its ff chain, the detector at ss, and the own block benches (tdc and divider single runs).

## Against 100 minutes on the slower machine

The clean-clone `.ci/run` of commit 17bb103 took 104.6 minutes (6274 s: spec stage 5805 s, faults 243 s) and 720 CPU-minutes, with the settled test of DR22 in the loop bench and before the model, spacing, power and flow benches. The sign-off alone took 100.8 minutes, over the architecture's 100, and the benches 41,523 s of CPU (README, Run time). Every bench whose decks are those of e4aef0a took 3 to 27% more CPU at tt than in that commit's run on the slower machine, so this machine counts more than that one, and the loop grew by its longer settling runs. The dco sweep at ss with doubled wires and the detector's last rounds waited behind the loop's runs and started only as these ended, and in the spec stage's last ten minutes the process table showed three and then one ngspice run under way, the detector's last races. Open: today's benches must come down to about 75% of their CPU on the slower machine (DR25).

## With the model bench in

The clean-clone `.ci/run` of commit fca3ffa, the first with the model bench at tt, ss and ff, took 121.9 minutes (7316 s: spec stage 6901 s, faults 186 s) and 812 CPU-minutes (801m28 user, 10m52 sys), past CI's 120 minutes. The spec stage ended on the sign-off's 115-minute time-out of the model bench at every corner and of the detector at ss, whose runs waited in the run pool behind the loop's. The loop bench took 6095, 9592 and 7587 s at tt, ss and ff (chains 4015, 6291 and 4930 s): its ss settling run was 200 cycles long (failure note on the loop bench's CPU, attempt 24). The other benches took less CPU than in the run of 17bb103 (dco 850 + 884, 747 + 922 and 712 + 650 s; tdc 1534, 1465 and 1634 s; divider 828, 859 and 874 s), on the same decks. The model bench alone took 2363, 2170 and 2745 s in its `signoff sim` runs of commit c703bd0. Fix: open; the room is the run-time issue's, and the loop's settling run is its largest share.

## With the yardstick, on the slowest machine seen

The clean-clone `.ci/run` of commit cdb994f ran on a machine whose yardstick took 50.4 s, against 40.6 s on the slower machine of the architecture's Run time table, so 1.24 times slower still; the tdc bench of 6d0f16f had taken 1615 s at tt there, against 1422 s. `make check` took 115.8 minutes (spec stage 6458 s, faults 152 s), within CI's 120 by 4 minutes. Levers in that run, each with its figures on its page:

| Lever | Effect in the run of cdb994f (slower machine's seconds) |
|---|---|
| settling run at its first length (DR26) | no second run at ss (the ss loop chain 2752 s); the tt run 104 cycles in place of 52, so the tt loop takes 1.05 of its CPU at e4aef0a |
| tdc sweep in three parts side by side | chain 422 to 502 s against 1133 to 1287 s of CPU; the parts take 10 to 15% more CPU than the single deck |
| divider schedule in three runs | chain 185 to 241 s; 9% more CPU |
| the model's runs in lock side by side | model chain 681 to 810 s |
| transistor restart fit after the DCO fit alone | the loop's transistor branch no longer waits for the TDC and release fits |

In the last ten minutes of the spec stage only the detector's rounds ran, on three to eight cores: each round's runs queued in the pool behind every run asked for before them, so its chain of rounds started late and ran last. Its runs were then put ahead of the single decks, as the model's are (commit c7bdc22); that order failed in the next whole run (below) and was taken back.

The loop cannot reach 4000 s a corner with the present decks: in the slower machine's seconds its transistor run took 2020 to 3150 s, the restart fit before it 520 to 810 s, the settling run 2370 to 2610 s and the block fits about 400 s, 6503, 5507 and 7257 s in all at tt, ss and ff. Not tried yet, in order of their saving: the transistor run as two runs side by side (the held cycles, and the step from cycle 2 with the held run as its baseline), which shortens the chain to about 0.6 of the transistor branch for about 18% more of its CPU; the band and ratio pins (11 of the deck's 21 kit buffers, 110 of its 1620 devices, with their extracted RC) driven from the logic's bridges through a resistor, since they do not change after the register writes; and a coarser step on the settling decks after the release, where the 4 ps limit sets nearly every step (attempt 25 of the loop bench's CPU note stopped at the start at ff).

## Detector ahead of the single decks, on a machine slower under load

The clean-clone `.ci/run` of commit 7dbe534 (the tree of cdb994f with the detector's runs ahead of the single decks, c7bdc22, and documents) ran on a machine whose yardstick, run alone first, took 34.7 s, against 40.6 s on the slower machine of the architecture's table and 50.4 s in the run of cdb994f. Under the sign-off's load it was slower than either: the benches took about 52,300 s of CPU (51,426 s printed, and the dco sweep at tt, which printed nothing, about 900 s), against 47,547 s in the run of cdb994f, and the loop 8676, 7369 and 9849 s at tt, ss and ff. So the yardstick, run alone, does not tell a machine's speed under a full pool on every machine of this kind.

The spec stage ended after 6900 s with SIGNOFF FAIL: the dco bench at tt (wscale 1) had not finished after its 115-minute time-out. Its first table run, asked for at 12:50, ended at 14:26: the loop's runs (priority 0) and the model's and the detector's (priority 5) kept the eight slots until then, and the dco, tdc, divider, window and cosim runs that had not started in the first minute waited behind them. Its four sweep runs then ran from 14:26 to 14:45, past the time-out. Every other run gave its figures: the model, loop, detector and deck benches at every corner and the other five dco runs, and spec 33 of 52 items passed.

Cause: with the detector ahead, the loop, model and detector benches (about 38,800 s of CPU) filled every slot for the first 80 minutes, and a bench of the lowest priority that starts with the sign-off can wait past its time-out. Fix: the detector's runs wait with the single decks again (commit 2ddc8eb), the order of the run of cdb994f, in which every bench gave its figures. That order is not enough on this machine. A clean-clone run of commit 3f32b08 (this order) started at 14:55. At 15:44, 44 minutes into its spec stage, the loop's six long runs and the model's runs had held all eight slots since about 15:03. No dco, tdc, divider, window or detector run had started since then. It was stopped before its end, and no result is claimed for it. On such a machine the loop's settling and transistor runs, six at a time for about 80 minutes, leave two slots for about 26,500 s of other work. So whatever the order, some bench's last run ends near or past the sign-off's 115-minute time-out, and CI's 120 minutes cannot hold: about 109 minutes of CPU over eight cores before any packing loss. Open: the CPU itself. A wait bounded by age alone would only move the time-out from one bench to another.

## The same order again, with the spacing bench outside

The clean-clone `.ci/run` of commit 84dd071 (the benches of cdb994f, the detector's runs with the single decks, and the spacing bench outside the sign-off as `make spacing`) took 7411 s, 123.5 minutes, and 878 CPU-minutes, and ended SIGNOFF OPEN with every figure of the run of cdb994f to the printed digit but one (README, Results). Its yardstick took 36.6 s alone. The benches took 49,850 s of CPU, the spec stage 6830 s and the fault stage 281 s; the loop's chain at ff was 5518 s. At the 53rd minute of the spec stage the loop's six settling and transistor runs and two of the model's runs held the eight slots; the dco, tdc, divider and detector runs not started in the first minute (the dco tables were) waited behind them, and the detector's last rounds ended the stage. The sign-off itself passed, but the run took 3.5 minutes more than CI's limit on this machine. Open, as above: the CPU. The spacing bench (about 4900 s) and the power and flow benches wait for that room.

## Band and ratio pins without kit buffers

Lever, commit 2561545: the loop's transistor decks (restart fit and transistor run) drive the band and ratio pins, which hold their register values from the writes on, from the logic's bridge through 500 Ω in place of 11 kit buffers; the fine pins, `arm`, `mode` and `enable` keep theirs. The deck holds 1510 devices against 1620, and 5261 circuit equations against 6746 with the buffers' extracted nets. The restart fit at tt, run alone from the block fits of the bench's `--only fit` run of 17d1675 on the same shared machine (yardstick 35.1 s), took 750 s of CPU (21.4 units) and 39,648 Newton iterations at 8677 accepted points, against 794 s (22.6 units) in that run and 39,652 iterations at 8686 points (SNIPE design review, DR39), so 5.5% less CPU at the same iterations. Its offset is 347.161 against 347.108 ps and its word 62.2438 against 62.2719: the three fb edges move by −0.003 to +0.068 ps, the step control's scatter at trtol 0.2, and the word reads the second fb interval alone (6.7 fs a DCO period), while the mean period over both intervals moves by 0.75 fs (0.003 LSB). The transistor run from that word, in the same deck (3035 s, 179,720 iterations at 38,162 points, no run of the old deck beside it), gave start error −0.09 ps, drift 0.117 ps a cycle, DJ 2.15 ps (1.39 fitted), `agreement_pct` 4.1 (raw 5.6) and `agreement_python_pct` 2.3, against −0.03, 0.194, 2.27 (1.44), 2.6 (5.5) and 3.2 in the clean-clone run of cdb994f (README): the lower word takes 0.07 ps a cycle off the drift, as 0.028 LSB does, and every row stays met. Over three corners that is about 17 of the transistor decks' 315 units. Left as they are, since their benches judge sub-picosecond figures that only reruns at three corners would show unmoved: the block fits' DCO deck (n always and band in the fine run static, 110 of its 746 devices on buffers) and the detector's rig, whose codes ride on two shared buffers (20 of 952 devices) and whose free runs hold `hold`, `restart`, `mode` and `arm` on buffers too (70 of 620).

## Step control on the transistor decks

Levers on the loop's transistor decks tried against DR39 (failure note on the ff restart fit at trtol 1), development runs of the tree of commit ada22c9. `trtol=1` takes 65% of the iterations of 0.2 on the tt restart fit, but the ff restart fit stops at 13.36 ns, also with `rshunt=1e10` and with a dummy load on the TDC's last tap (10.61 ns); not kept. `itl4=30` leaves every point of the tt restart fit as it was, so no rejected point is a Newton limit; not kept. A looser `trtol` up to each TDC event and a tighter one around it cannot be had, since ngspice 45 keeps the step control of the `tran` through `stop` and `resume`. The ring's period still moves by 0.05 ps a halving of `trtol` at 0.05, so a setting that converges it to 0.01 ps costs over 1.5 times the iterations of 0.2; not taken. Kept: `trtol=0.5` on the restart fit and the transistor run, which ran to their ends at tt, ss and ff with every figure inside its limit, at 73%, 83% and 73% of the restart fit's iterations of 0.2 and 72% of the tt transistor run's. The settling decks keep 0.2: 0.3 stopped at ff (failure note on the ff settling-run abort), and no mend of the ff stop that would let them go looser was found, so no settling run was made at a looser setting.

## Levers of the round after the run of b8bed6b

Each bench was run through `signoff sim` (or, for the detector, its own command with the environment that `signoff sim` sets up) beside the same bench as it was, on one shared machine, schematic:

| Lever | Bench | CPU, as it was and with the lever | Figures | Kept |
|---|---|---|---|---|
| rig decks keep only their written vectors and solve on KLU | `detector` | 1287 and 1170 s at tt (9% less); 1479 s at ss and 1192 s at ff, no run beside them | every printed figure equal at tt, ss and ff | yes (failure note on the detector bench's CPU) |
| one warm-up cycle before the tdc's second and third parts, where there were two | `tdc` | 1461 and 1451 s at tt; 57,677 and 56,418 accepted points (2% fewer) | every tap word, sign and settle flag equal; step, DNL and offset move by the pin offsets' own scatter | yes (failure note on the tdc bench's CPU) |
| divider segments 3 to 7 in one run, two runs where there were three | `divider` | 512 and 487 s at tt (2.6% less) | delays move by 0.01 ps at most | yes (failure note on the divider bench's CPU) |
| `trtol=0.5` on the loop's transistor decks | `loop` | the ff restart fit stopped at 13.36 ns | | no (failure note on the ff restart fit at trtol 1) |
| 6, 8 and 16 ps step limits, `minbreak`, gear on the settling deck | `loop` | ff stopped at 1.37 to 40.7 ns | | no (failure note on the loop bench's CPU, attempt 29) |

The loop bench of commit 34276b7 (its decks as in the present tree) at tt beside the loop bench of commit 17d1675 at tt (`signoff sim`, both started together on the same machine with the other benches above): 7405 s of CPU (chain 3821 s; settling run 3162 s, transistor run 2867 s, restart fit 684 s) against 7642 s (chain 4137 s; 3089, 3131 and 743 s), a ratio of 0.97 against the 0.65 that DR39 asks for. The static pins are the only change between the two loop benches' decks; the step control and the lock count, which DR39 named as the two levers, stay as they were, for the reasons in the notes above.

## Run-time tables of earlier runs

The README's Run time section as it stood before the clean-clone run of b8bed6b, kept here for its runs of cdb994f, e4aef0a, 7dbe534, 84dd071 and 486ea71.

The README's Run time table of the clean-clone run of b2e5d47:

| Budget line | Units, three corners | Budget | Longest chain | Chain budget | Verdict |
|---|---|---|---|---|---|
| `loop` | 583 (tt 199, ss 165, ff 219) | 360 | 120.9 (ff) | 100 | over by 223, chain over by 21 |
| `model` | 197 (tt 66, ss 60, ff 71) | 120 | 24.9 | 30 | over by 77 |
| `dco`, both wire settings | 133 | 95 | 7.4 | 10 | over by 38 |
| `spacing` | not in the sign-off | 65 | | 15 | |
| `detector` | 99 | 65 | 16.4 | 20 | over by 34 |
| own block benches (`divider`, `tdc`, `window`, `cosim`) | 175 | 85 | 15.5 | 15 | over by 90, chain over by 1 |
| `flow` with `power` and `logic` | 1 (logic alone) | 110 | 1.2 | 60 | flow and power not in |
| faults | 17 | 50 | 5.8 | 30 | within |
| total | 1205 (spec 1189, faults 17) | 950 | | | over by 255 |

The benches took 45,134 s of CPU there, the spec stage 6055 s and the fault stage 223 s, and `.ci/run` 6626 s, 110 minutes of CI's 120, against 100 in the architecture. By the yardstick of the run of b8bed6b (43.1 s) the same CPU counts 1047 units; the units of two runs differ by their yardsticks more than by their benches. The detector's rig decks now solve on KLU and keep only their written vectors (9% less at tt beside the old bench), the tdc runs one warm-up cycle where it ran two (2% fewer points) and the divider two runs where it ran three (2.6% less at tt); in this run those benches took 3710, 4297 and 1549 s against 3753, 4203 and 1583 s in the run of b8bed6b, inside the scatter between runs. The loop bench at tt, run through `signoff sim` beside the loop bench of 17d1675 on one machine, took 7405 s against 7642 s, 0.97 of it against the 0.65 that the run-time plan asks for: its decks differ only by the static band and ratio pins. Not kept: `trtol=0.5` on the transistor decks, which stops the ff restart fit on the present deck as `trtol=1` did, a coarser step limit on the settling deck, which stops at ff at 6, 8 and 16 ps, and a lower lock count (failure notes on the ff restart fit at trtol 1, on the loop bench's CPU and on the sign-off's run time, where the run-time tables of earlier runs are kept).

The README's Run time table of the clean-clone run of b8bed6b:

The clean-clone run of b8bed6b (yardstick 43.1 s; the same yardstick took 35.1 s alone on the same machine four hours earlier) in units; the model at ss printed no CPU, since it stopped (Results), so the model line holds tt and ff only:

| Budget line | Units, three corners | Budget | Longest chain | Chain budget | Verdict |
|---|---|---|---|---|---|
| `loop` | 526 (tt 178, ss 151, ff 198) | 360 | 109.6 (ff) | 100 | over by 166, chain over by 10 |
| `model` | 120 (tt 55, ff 64; ss no figure) | 120 | 23.3 | 30 | about 180 with ss, over |
| `dco`, both wire settings | 120 | 95 | 6.5 | 10 | over by 25 |
| `spacing` | not in the sign-off | 65 | | 15 | |
| `detector` | 87 | 65 | 14.7 | 20 | over by 22 |
| own block benches (`divider`, `tdc`, `window`, `cosim`) | 152 | 85 | 13.0 | 15 | over by 67 |
| `flow` with `power` and `logic` | 1 (logic alone) | 110 | 0.6 | 60 | flow and power not in |
| faults | 12 | 50 | 4.4 | 30 | within |
| total | 1017 (about 1077 with the model at ss) | 950 | | | over |

The benches took 43,883 s of CPU there, the spec stage 6204 s and the fault stage 192 s, and `.ci/run` 6708 s, 112 minutes of CI's 120, against 100 in the architecture. A yardstick unit is good to about a fifth between runs: by the yardstick of the same machine alone the run would count about 23% more units. The loop's transistor decks hold 1510 devices against 1620, from the static band and ratio pins; the settling runs, 42% of the loop, are unchanged. The loop at tt was not run beside the loop of 17d1675 on one machine, so the ratio that the run-time plan asks for is not measured. Not kept yet: `trtol=0.5` on the transistor decks (73 to 83% of the iterations of 0.2 on the deck with kit buffers on every pin), a lower lock count (the count stays at 64, since it sets the switch to LOCKGAIN as well), and the tdc deck's looser tolerances, which stop or move figures (failure notes on the ff restart fit at trtol 1, on the loop bench's CPU, on the tdc bench's CPU and on the sign-off's run time, where the run-time tables of earlier runs are kept).

The architecture (Run time) gives every bench a CPU budget in CPU seconds a corner as the slower machine of this kind counts them, so that the whole specification, every row and fault, ends inside 100 minutes there. Every bench is a command whose ngspice runs wait in a machine-wide pool (`lib/snipe_bench.py`) until fewer ngspice processes run than there are cores, the loop's runs first, the model's next. The deck benches are plain decks built as the sign-off builds a deck bench's run (the corner's header and cells, the blocks copied in) and run through the pool: `window` and `cosim` by `lib/snipe_bench.py deck`, and `tdc` and `divider` by their own commands, which run the deck in three parts side by side and join their figures (the pfd_tdc and divider pages). Every bench prints its CPU (`cpu_s`) and its longest chain of runs in sequence (`cpu_chain_s`). The yardstick (`make yardstick`, a fixed ring of kit inverters that `make check` runs first) takes 40.6 s of CPU on the slowest machine seen, from the ratio of its CPU to the tdc bench's at tt on one machine (a mean of 46.2 s in three runs beside the tdc bench of commit 6d0f16f, which took 1615 s there against 1422 s on the slowest machine seen, with the measuring machine's speed drifting by about a fifth within the hour), so a bench's yardstick units (`cpu_yu`, `cpu_chain_yu`) times 40.6 s give its CPU there. The yardstick ran first in the run of cdb994f, while the last development runs of the detector bench still held two cores, so its 50.4 s may read a little high. The table gives each bench's CPU and longest chain at each corner from that run, in the slower machine's seconds (yardstick units, printed by each bench as `cpu_yu` and `cpu_chain_yu`, times 40.6 s), against the Run time budget, and beside it the same bench in the run of e4aef0a on the slower machine itself (design review DR25). CI prints the same table in seconds of the machine it runs on, in yardstick units and in the slower machine's seconds (`scripts/run_time.py`).

| Bench | tt, ss, ff (s, slower machine) | Budget a corner (s) | e4aef0a there, tt, ss, ff (s) | tt against e4aef0a | Longest chain, tt, ss, ff (s) | Chain budget (s) |
|---|---|---|---|---|---|---|
| `loop` | 6503, 5507, 7257 | 4000 | 6211, 5273, 7643 | 1.05 | 3605, 2752, 4273 | 4000 |
| `model` | 1891, 1886, 2271 | 2400 | about 3400 (standalone) | | 703, 681, 810 | 1000 |
| `dco`, both wire settings | 1446, 1538, 1401 | 1900 | 1872, 1670, 1628 | 0.77 | 229, 251, 212 (the longer setting) | 600 |
| `detector`, with the release rows | 960, 1092, 966 | 1200 | 1104, 1332, 1160 | 0.87 | 304, 492, 299 | 600 |
| `tdc`, three parts | 1133, 1114, 1287 | | 1422, 1374, 1523 | 0.80 | 422, 411, 502 (longest part) | |
| `divider`, three runs | 464, 389, 549 | | 802, 904, 1064 | 0.58 | 224, 185, 241 | |
| `window` | 159, 159, 164 | | 212, 185, 255 | 0.75 | one run | |
| `cosim` | 50, 49, 49 | | 56, 58, 59 | 0.89 | one run | |
| own block benches together | 1806, 1711, 2049 | 1800 | 2492, 2521, 2901 | 0.72 | 502 at worst (tdc at ff) | 600 |
| `logic` (once) | 18 | in the 1500 of power, flow and logic | 10 | | 18 | |
| sum of the benches | 38,302 (943 yardstick units) | 12,800 a corner with the spacing bench | 35,827 without the model bench | 0.92 without the model bench | 4273 (loop at ff) | |

On the machine of that run the benches took 47,547 s of CPU, the spec stage 6458 s and the fault stage 152 s of wall time; in the slower machine's seconds that is 38,302 s of CPU and about 5200 s and 120 s. Met: the model, dco and detector benches at every corner, the own block benches at tt and ss (ff 14% over), every chain but the loop's at ff (4273 s, 7% over). Not met: the loop, 38 to 81% over its 4000 s a corner, which at tt takes more CPU than at e4aef0a because its settling run now runs on past the logic's lock (104 cycles against 52, DR26), and the benches of e4aef0a, which take 0.92 of their CPU at tt there against the 0.75 asked, the loop 1.05 against 0.65. On the slower machine the whole sign-off, spec and faults, would take about 89 minutes by the yardstick (an estimate, not a run); on this machine, 1.24 times slower by the yardstick, it took 110 minutes, over the 100 of the architecture, and `make check` 115.8 minutes of CI's 120. In the spec stage's last ten minutes only the detector's last rounds ran, on three to eight cores, since each of its rounds waited in the pool behind every run asked for before it. The loop's transistor run alone takes 2020 to 3150 s there, and with its restart fit 2550 to 3970 s, so the loop cannot reach 4000 s a corner with the present deck (failure note on the sign-off's run time). The spacing bench runs outside the sign-off (`make spacing`: 720 to 900 s of CPU a corner and wire setting, 4920 s in all, longest chain 290 s, in its run of 1b83baa, with up to eight ngspice runs on the machine), the power bench is not built yet, and the flow bench, outside the sign-off (`make flow-bench`), took 7008 s of CPU at four cores in its run on the tree of e79bb7f. The 30-minute aim of CI is missed.

The clean-clone `.ci/run` of commit 486ea71 (the rebuilt PI update, with the same codes at every cycle, and the flow bench outside the sign-off) took 6257 s, 104.3 minutes (spec stage 5768 s, faults 211 s, 740 CPU-minutes, yardstick 45.9 s), and ended SIGNOFF OPEN with spec 36 of 52 items, faults 2 of 2 and pytest 829 passed; every worst figure of its report equals the run of 84dd071 to the printed digit, and its benches took 42,245 s of CPU, the loop 7246, 6253 and 8151 s at tt, ss and ff.

The clean-clone `.ci/run` of commit 7dbe534 ran on another machine of this kind, whose yardstick took 34.7 s alone but whose benches took about 52,300 s of CPU under the sign-off's load (913 CPU-minutes, `times`), more than in the run of cdb994f. It took 124.3 minutes, past CI's 120, and ended SIGNOFF FAIL: with the detector's runs ahead of the single decks (commit c7bdc22), the loop, model and detector benches held every slot for the first 80 minutes, and the dco bench at tt (wscale 1) waited in the pool past its 115-minute time-out. Every other bench gave its figures, faults 2 of 2 were caught, and pytest passed 787 tests. The detector's runs wait with the single decks again (commit 2ddc8eb), the order of the run of cdb994f. That is not enough there: in a clean-clone run of commit 3f32b08 on the same machine, the loop's six long runs and the model's runs held all eight slots from the third to at least the 44th minute of the spec stage. That run was stopped before its end, and no result is claimed for it. At that CPU, CI's 120 minutes cannot hold on such a machine whatever the order (failure note on the sign-off's run time).

The clean-clone `.ci/run` of commit 84dd071 took 123.5 minutes (7411 s: spec stage 6830 s, faults 281 s) and 878 CPU-minutes (864m11 user, 13m24 sys), again past CI's 120, and ended SIGNOFF OPEN. Its yardstick took 36.6 s; its benches took 49,850 s of CPU (1360 yardstick units), the loop 8644, 7203 and 9534 s at tt, ss and ff, the model 2624, 2391 and 2976 s, and the loop's chain at ff 5518 s. At the 53rd minute of the spec stage the loop's six long runs and two of the model's held all eight slots; the dco, tdc, divider and detector runs not started in the first minute waited behind them and ran in the stage's last hour. So on a machine of this speed the present benches alone pass CI's limit, whatever their order, and nothing more can join the sign-off until its CPU comes down (failure note on the sign-off's run time).

The benches of e4aef0a ran at tt on that same machine, through `signoff sim` in development runs side by side, with at most eight ngspice runs on the machine as in CI, some of them other development runs, in the hour before the CI run; beside them, the CI run's benches at tt:

| Bench at tt, one machine | e4aef0a, development runs (s) | 7dbe534, clean-clone CI (s) | Ratio |
|---|---|---|---|
| `loop` | 5460 | 8676 | 1.59 |
| `dco`, wscale 1 and 2 | 899, 892 | no figure (time-out), 978 | 1.10 (wscale 2) |
| `detector` | 1272 | 1393 | 1.10 |
| `tdc` (one deck; three parts) | 1319 | 1740 | 1.32 |
| `divider` (one deck; three runs) | 729 | 650 | 0.89 |
| `window` | 145 | 223 | 1.54 |
| `cosim` | 39 | 62 | 1.59 |

The machine did not count alike for the two sets: the window and cosim decks, nearly unchanged since e4aef0a, took 1.54 and 1.59 times as much CPU in the CI run as in the development runs, so the ratios hold that difference and are not the benches' own. Divided by that factor, the loop at tt is near 1.0 of its CPU at e4aef0a, against the 0.65 asked, and the benches of e4aef0a together are over the 0.75 asked. The loop cannot reach either with its present decks (failure note on the loop bench's CPU, the floor).

## Levers of DR42 on the loop's decks

Development runs of the tree of commit 4fec337 with each lever, on one machine shared with other benches, no yardstick run (failure note on the loop bench's CPU, attempts 36 to 39):

| Lever | Deck, corners | CPU, as it was and with the lever | Figures | Kept |
|---|---|---|---|---|
| settled window ending at the run's last update, its word move from the readings with the debug frames as the check | settling run, every corner | 95, 93 and 98 cycles planned against 100, 100 and 104 at the fits of b8bed6b, about 560 s over three corners there (estimate from the plan) | frames and readings agree to the word's LSB on a 40-cycle run at tt; the runs of 95, 93 and 98 cycles settled at their first length at tt, ss and ff (1563, 1291 and 1491 s), with the last 16 errors' means within 0.15 ps of the run of 76b0554 | yes |
| block fits on KLU | DCO, TDC and release fits, tt, ss, ff | the same points and iterations; solver time about 16 s less a corner, within the load's scatter in total | equal to eight digits | yes |
| fine, `arm`, `mode` and `enable` through 500 Ω in place of kit buffers | restart fit and transistor run, tt, ss and ff | 1410 devices against 1510 at the same iterations; restart fit 393 and 346 s at tt side by side (12% less) | every loop row within its limit at every corner; ff DJ 1.31 ps against 0.75, ss figures within 0.1 ps and 0.1% of the run of 76b0554 | yes |
| first edge at 0.5 ns, park edges 0.7 ns apart | restart fit, ss and ff | 3 to 4% fewer points | ss restart offset 15.5 ps earlier | no |

## The acquisition gear, one TDC sweep and the levers together

The clean-clone `.ci/run` of commit ea43293 (GAIN 0x1216 and a lock count of 40, the tdc rows in the model bench's TDC sweep, the levers above but the preamble), alone on the machine, yardstick 19.4 s: SIGNOFF OPEN, 2737 s of wall time, the spec stage 2480 s.

| Budget line | CPU (s) | Units | Budget | Chain (units) | Chain budget |
|---|---|---|---|---|---|
| loop | 8670 (2953, 2427, 3290) | 448 | 540 | 106.5 (ff) | 100 |
| model with the tdc rows | 4926 (1640, 1474, 1812) | 255 | 320 | 22.8 | 30 |
| dco | 2116 | 109 | 145 | 6.5 | 10 |
| detector | 1619 | 84 | 95 | 14.1 | 20 |
| divider, window, cosim | 1008 | 52 | 70 | 7.8 | 15 |
| logic | 19 | 1 | 100 with flow and power | 1.0 | 60 |
| faults | 279 | 14 | 30 | 4.8 | 30 |
| total | 18,637 | 963 | 1400 | | |

The loop's chain at ff (2061 s: block fits, the model restart fit and the settling run of 1051 s, beside the restart fit and transistor run of 371 and 1558 s) is over its 100 units by 7; the whole is within. The tdc bench, 156 units in the run of 76b0554, is gone, and the model bench with the sweep took 255 units where it took 235 without it there, by yardsticks 28% apart.

## The same benches again

The clean-clone `.ci/run` of commit 6ff4f3b, whose benches are those of ea43293 but for the two refactors of cfaae0f and 13b1be6, alone in its container, yardstick 20.1 s: SIGNOFF OPEN, spec 39 of 56 items passed, faults 2 of 2 caught, 3731 s of wall time, the spec stage 3429 s. Every figure read (the retime margins, the agreement) equals that of ea43293; the CPU does not.

| Budget line | CPU (s) | Units | Budget | Chain (units) | Chain budget |
|---|---|---|---|---|---|
| loop | 11,835 (3925, 3388, 4522) | 588 | 540 | 139.2 (ff) | 100 |
| model with the tdc rows | 6586 (2168, 1983, 2435) | 327 | 320 | 30.3 | 30 |
| dco | 3077 | 153 | 145 | 9.3 | 10 |
| detector | 2356 | 117 | 95 | 20.6 | 20 |
| divider, window, cosim | 1308 | 65 | 70 | 10.1 | 15 |
| logic | 23 | 1 | 100 with flow and power | 1.1 | 60 |
| faults | 338 | 17 | 30 | 5.5 | 30 |
| total | 25,523 | 1269 | 1400 | | |

Each budget line took 21 to 46% more CPU than in the run of ea43293 at a yardstick 4% slower, so the yardstick did not follow this machine's load. The whole is within the 1300 units asked, by 31; the loop, model, dco and detector lines are over their budgets.
