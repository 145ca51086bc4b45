# tdc bench over its CPU share

**What happened.** The tdc bench took 1757 s of CPU at tt (commit 085d7fd, `signoff sim` at tt with the machine shared), while the five own block benches together have 1800 s a corner and a longest chain of 600 s (the architecture, Run time); the bench is one ngspice run, so its chain is its whole CPU. None of the attempts below was kept: at commit 33b3b91 the same deck took 1510 s at tt with every figure unchanged, 14% less only because the machine was less loaded.

**Cause.** The cost is in the edges, not the idle time. Each of the 86 reference cycles takes about 640 accepted and 240 rejected steps at 3.3 Newton iterations each. Of the accepted steps about 130 fall while the start edge runs down the 17 taps and about 150 while the line flushes after the reset, and only about 130 at the 20 ps limit between edges; the rest follow the input edges. Every step evaluates the 492 devices of the block and the 64 of the kit cells. The sweep's 85 offsets are all needed: at 3 ps spacing every offset inside the range borders a code edge at some corner, the saturated ends (beyond ±94 ps at tt, ±120 ps at ss) give the range and the last code edge, and the counts (bubbles, settling, sign) are taken over every offset.

**Attempts.** A 6-cycle copy of the deck (offsets −100 to +100 ps in 40 ps steps, tt, schematic) against the bench's settings (gear, trtol 0.3, reltol 1e-4). The shift is the largest change, over the taps of a cycle, of a tap's crossing time less the sample clock's, the margin that decides a code.

| Setting | Accepted / rejected steps | Newton iterations | CPU (s) | Largest margin shift |
|---|---|---|---|---|
| bench settings | 4940 / 1854 | 22443 | 148 | – |
| trtol 0.6 | 4044 / 1430 | 18607 | 126 | 0.63 ps |
| trtol 1, trap, or reltol 3e-4 from the start | stopped at 79 to 99 ps on a 2e-23 s step in the ref buffer during the supply ramp | | | |
| gear to 0.4 ns, then trap | 3884 / 1286 | 17386 | 134 | 0.40 ps |
| gear to 0.4 ns, then trtol 1 | 3594 / 1189 | 16374 | 114 | 1.64 ps |
| gear to 0.4 ns, then reltol 1e-3 and trtol 0.03 | 4944 / 1853 | 21188 | 150 | 0.045 ps |
| reference period 1.6 ns (same offsets) | 4339 / 1874 | 21305 | 131 | 0.069 ps |
| trtol 3 outside each cycle's edges (stop and resume twice a cycle) | 7646 / 2761 | 35070 | 252 | – |
| `bypass=1` | unchanged, waveforms bit-identical | 22443 | – | 0 |

CPU times on this machine move by up to 15% with its load, so the iteration counts are the firmer measure. With 32 code edges on a 3 ps grid, a margin shift of 0.3 ps or more is likely to move one of them across a grid point, which changes step_ps by 0.2 ps, range_ps by 3 ps or the DNL and missing codes of the open rows; the two settings that shift the margins by less than 0.07 ps save only 5 to 6% of the iterations.

**Fix.** Open. The step control chosen in the failure note on the tdc bench's solver (gear, trtol 0.3, reltol 1e-4, 20 ps limit) stays, and so do the 85 offsets and the 312.5 MHz reference; the bench now prints its CPU (`cpu_s`, `cpu_chain_s`). Its CPU follows the devices evaluated a step (the 17 kit-inverter loads as their Liberty pin capacitance would remove 34 devices, about 6%), and a chain under 600 s needs the sweep split over runs side by side, which adds about 3% for their starts.
