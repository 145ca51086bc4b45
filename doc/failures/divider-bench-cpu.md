# divider bench over its CPU share

**What happened.** The divider bench took 1441 s of CPU at tt (commit 085d7fd, `signoff sim` at tt with the machine shared), one ngspice run, against 1800 s a corner for the five own block benches together and a longest chain of 600 s (the architecture, Run time).

**Cause.** The run is held at its step limit: the first 30 clock periods took 7181 steps, all accepted, at 3.0 Newton iterations a step, so the CPU follows the 280 clock periods, the 429 devices and the time a step takes. The default sparse solver spent 18% of the run factoring the kit cells' RC mesh, and nine of the twelve kit buffers drive only bench controls.

**Attempts.** On the first 15 periods (tt, schematic): the bench as it was took 88.7 s for 10639 iterations; with KLU 71.0 s for the same iterations; with KLU and the step limit at 200 steps a clock cycle (1.067 ps in place of 1 ps) 67.0 s for 10046 iterations. `bypass=1` left the waveforms bit-identical and the iterations unchanged. Side by side under the same load, KLU took 33.5 s against 36.7 s for 8 periods.

**Fix.** KLU, the 200-steps-a-cycle limit, and the run and park controls of the DCO stand-in from their sources through 50 Ω in place of four kit buffers, since they switch only while the clock rests at its parked level. The whole bench (the deck of commit 33b3b91) then took 923 s at tt with every figure within 0.01 ps of the run before (see the divider page). Part of the 36% is the machine's load: the unchanged tdc deck took 14% less CPU in a later run on the quieter machine. Not met: the run is still one chain of about 920 s against 600 s. The 184 counted periods of the eight ratios, their restarts and parks fix the length of the transient, so a shorter chain needs the ratios split over runs side by side, which adds a start-up to each run and does not lower the total.
