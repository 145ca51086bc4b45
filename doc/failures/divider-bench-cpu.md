# divider bench over its CPU share

**What happened.** The divider bench took 1441 s of CPU at tt (commit 085d7fd, `signoff sim` at tt with the machine shared), one ngspice run, against 1800 s a corner for the five own block benches together and a longest chain of 600 s (the architecture, Run time).

**Cause.** The run is held at its step limit: the first 30 clock periods took 7181 steps, all accepted, at 3.0 Newton iterations a step, so the CPU follows the 280 clock periods, the 429 devices and the time a step takes. The default sparse solver spent 18% of the run factoring the kit cells' RC mesh, and nine of the twelve kit buffers drive only bench controls.

**Attempts.** On the first 15 periods (tt, schematic): the bench as it was took 88.7 s for 10639 iterations; with KLU 71.0 s for the same iterations; with KLU and the step limit at 200 steps a clock cycle (1.067 ps in place of 1 ps) 67.0 s for 10046 iterations. `bypass=1` left the waveforms bit-identical and the iterations unchanged. Side by side under the same load, KLU took 33.5 s against 36.7 s for 8 periods.

**Fix.** KLU, the 200-steps-a-cycle limit, and the run and park controls of the DCO stand-in from their sources through 50 Ω in place of four kit buffers, since they switch only while the clock rests at its parked level. The whole bench (the deck of commit 33b3b91) then took 923 s at tt with every figure within 0.01 ps of the run before (see the divider page). Part of the 36% is the machine's load: the unchanged tdc deck took 14% less CPU in a later run on the quieter machine. Not met: the run is still one chain of about 920 s against 600 s. The 184 counted periods of the eight ratios, their restarts and parks fix the length of the transient, so a shorter chain needs the ratios split over runs side by side, which adds a start-up to each run and does not lower the total.

**Second round.** A copy of the deck that stops after the first ratio (33 clock periods: N = 10, its restart and the first park; tt, schematic), with the figures of that ratio:

| Setting | Accepted / rejected steps | Newton iterations | CPU (s) | Figures against the bench |
|---|---|---|---|---|
| bench as it was | 7440 / 0 | 22466 | 104.5 | – |
| ratio inputs n0 to n3 from their sources through 50 Ω (kept) | 7440 / 0 | 22466 | 66.6 | every figure to the printed digit; divider power 38.1053 against 38.1054 µW |
| and the five kit-buffer loads as 0.53 fF, their Liberty A-pin capacitance | 7440 / 0 | 22299 | 59.8 | clk_to_out +0.64 ps, retime setup −0.64 ps, hold +0.56 ps |
| 100 steps a cycle, trap at its default trtol | 4078 / 0 | 13852 | 65.9 | clk_to_out +0.11 ps, retime_delay +0.18 ps, setup −0.13 ps |
| 50 steps a cycle, default trtol | 2746 / 0 | 9806 | 33.4 | clk_to_out +0.64 ps, retime_delay +0.97 ps, setup −0.81 ps |
| 50 steps a cycle, trtol 1 | 2746 / 0 | 9807 | 47.9 | as with the default trtol |

No run rejected a step, and trtol 1 took the same steps as the default: the sources' breakpoints and the step limit set every step, so the truncation-error control does no work here and a looser limit moves the margins by 0.1 to 1 ps. The ratio inputs switch only while restart holds the divider, so their buffers (four kit cells with their extracted RC, 540 of the 2482 circuit equations) shape no edge that a figure reads; the output loads do, and stay kit buffers.

The ratio inputs now come from their sources through 50 Ω (commit 2d225f5). Through `signoff sim` at one corner each (schematic, the machine shared) the bench took 721 s at tt, 712 s at ss and 817 s at ff, against 923, 925 and 964 s in the clean-clone CI run of commit 25344e7, and printed every figure of that run to its last digit at each corner; a second run at tt took 699 s with the same figures. Not met: the run is still one chain of 710 to 820 s against 600 s; the 200-steps-a-cycle limit, the eight ratios with their restarts and parks, and the kit buffers that shape the edges the figures read stay.

## A charge floor and a coarser step limit

**What happened.** In CI's run-time table of the run of 17d1675 the own block benches took 149 yardstick units over three corners against 85 (the architecture, Run time). The divider deck sits at its limit of 120 steps a clock cycle, and the truncation test does no work at the default chgtol of 1e-14 C. With chgtol 1e-17 the window deck's truncation test cuts the step on its edges and lets the quiet parts run at a larger limit (the failure note on the window step limits), so the same was tried here, where the parks and the cycles between counted edges move only the clock sources.

**Attempt.** The deck of 17d1675 with `chgtol=1e-17` and a limit of 60 steps a clock cycle (period/60), against the deck as it is, each through `signoff sim` at tt (schematic), its three runs one after another on one core, on a machine shared with other runs (yardstick 35.1 s alone). Points are the accepted time points of the three runs.

| Figure | 120 steps a cycle (the deck as it is) | chgtol 1e-17, 60 steps a cycle |
|---|---|---|
| count, clk_sd and retime errors | 0, 0, 0 | 0, 0, 0 |
| clk_to_out_ps (max, min) | 67.9732 (68.16, 67.66) | 68.0846 (68.271, 67.77) |
| retime_delay_ps | 56.75 | 56.88 |
| retime_setup_ps, retime_hold_ps | 114.829, 93.23 | 114.661, 93.29 |
| replica_error_ps | 0.35 | 0.34 |
| divider_power_uw, retime_power_uw | 38.107, 4.5485 | 38.1137, 4.55101 |
| cpu_s (cpu_yu) | 496 (14.1) | 585 (16.7) |
| cpu_chain_s (cpu_chain_yu) | 181 (5.2) | 227 (6.5) |
| points | 39,118 | 32,447 |

The deck as it is gave every figure of the divider's run in three parts (commit 82f0c7f) to the printed digit. With the charge floor the run no longer stops at the first retime edge after a low park, as trap at 100 steps a cycle did, but the edges it cuts take more Newton iterations than the steps it saves: 17% fewer points for 18% more CPU. The delays and margins moved by 0.06 to 0.17 ps, past their printed digits.

**Status.** Not kept; the deck stays at 120 steps a cycle with the default chgtol. Not run: ss and ff.

## restart from its source

**What happened.** In the clean-clone CI run of b8bed6b the divider bench took 525, 518 and 540 s at tt, ss and ff (yardstick 43.1 s), and the own block benches 152 yardstick units over the three corners against 85 (the architecture, Run time). Of the deck's kit cells only the restart buffer holds a level for most of the run.

**Attempt.** `restart` from its source through 50 Ω in place of its kit buffer, the rest as in b8bed6b; restart switches a quarter period into a segment, with fb_div low, and falls while the clock is parked. Both decks through `signoff sim` at tt (schematic) on the same machine at the same time, shared with other runs (yardstick 51.3 s alone):

| Run | Runs' CPU (s) | cpu_s (cpu_yu) | cpu_chain_s | Figures |
|---|---|---|---|---|
| the deck as it is | 189, 186, 137 | 512 (10.0) | 190 | every figure of the CI run of b8bed6b |
| restart through 50 Ω | 176, 206, 133 | 516 (10.1) | 207 | every timed edge of every segment the same to the printed 0.01 ps; divider_power_uw 38.107 to 38.0749 µW |

**Status.** Not kept: no CPU saved, since the steps are set by the step limit and the sources' breakpoints and the buffer's devices and RC are a small share of the load, and the divider power moved by 0.08%, which no row reads.

## Two runs

**What happened.** The same CI run: the divider ran as three transients (82f0c7f), with a chain of 5.6 yardstick units against the tdc bench's 12 to 13, and the three runs held 269 clock periods for the schedule's 258.

**Attempt.** Segments 3 to 7 as one run from period 95, where the second run already started, in place of two runs from 95 and 190: 262 periods. `signoff sim` at each corner (schematic), machine and yardstick as in the section above; the three-run bench ran beside it at tt.

| Corner | Runs' CPU (s) | cpu_s, three runs (CI at ss and ff) | cpu_s / cpu_chain_s, two runs (yardstick units) | Figures against three runs |
|---|---|---|---|---|
| tt | 187, 300 | 512 | 487 / 300 (9.5 / 5.9) | segments 0 to 5 the same; segments 6 and 7 up to 0.010 ps (clk_to_out_ps 67.9732 to 67.9749, min 67.66 to 67.668, retime_delay_ps 56.75 to 56.746); the rest to the printed digit |
| ss | 155, 279 | 518 | 435 / 280 (8.5 / 5.5) | clk_to_out_ps 101.658 to 101.657; the rest to the printed digit |
| ff | 179, 327 | 540 | 506 / 327 (9.9 / 6.4) | clk_to_out_ps 46.4245 to 46.4248; the rest to the printed digit |

Every edge of the second run is in the whole schedule's clk_sd phase. The moves are the step grid's share at the edges, as from one run to three (the failure note on the block decks' CPU), inside the 0.15 ps held on the delays and margins, and no verdict moves.

**Status.** Kept (commit 5053050): 2.6% fewer clock periods; the chain rises to about 6 units, below the tdc bench's.
