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
