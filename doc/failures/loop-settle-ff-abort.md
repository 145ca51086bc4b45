# Settling run at ff aborted 162 ps after a reference edge

The settling run at ff (N = 10, 4 ps maximum step, trap) stops with "Timestep too small, timestep = 5e-24: cause unrecorded". In the sign-off run of commit 8d8845c it stopped at 13.7 ns, and in a development run of the bench's settling run alone at 13.6667 ns, both 162 ps after the second compared reference edge (model oscillator with the schematic pfd_tdc, retime and freqdet, ff).

At the last accepted point the step is at its 4 ps limit, no bridge carries an event between 19.94 and 20.07 ns (event print of the bridges' digital nodes), and the nodes that move are the last taps of the TDC line (t15 to t17), the sample flop on tap 16, the sign clock and the model's ph5 and ph1. Every run stops at that same point of the reference cycle, 162 ps after the edge, which is where the line's last taps and the sign clock switch in every cycle.

Attempts at ff, each a development run of the settling run alone with one change, with its figure:
1. Reference from a B source (`pwl(time, ...)`, the same wave through the same 50 ohm and kit buffer), which sets no breakpoints: stopped at 20.0664 ns, again 162 ps after a compared edge, so the reference's breakpoints are not the cause.
2. As 1 with `itl4=40`, with `minbreak=1e-15` (ngspice with XSPICE otherwise merges breakpoints only within 10 times its minimum step, 4e-22 s here) and with `abstol=1e-9`: each stopped at exactly 20.0664 ns after exactly the same 5115 time points, so neither the Newton limit, the breakpoint spacing nor the current tolerance moves a single step.
3. An 8 ps maximum step, with either reference source: stopped at 0.068 ns at ff and 0.131 ns at tt, before the reset.

Every input of the logic's bridges (the TDC taps, sign, fast, in_window, valid, clk_sd, ref and rst_n) sits within 0.1 mV of a rail at the last four time points, so no bridge input hovers at its threshold either.

Cause: not found. Since no Newton setting changes a step, the cut comes from the truncation-error estimate or from an XSPICE backup at a fixed point of the cycle, not from a failed iteration.

Fix: open. The bench reports the settling run as failed and `locked` as 0, as before. The next steps are a debug build of ngspice that prints which device limits the step at 20.066 ns, and gear integration at ff (at tt it moved the abort without removing it, as recorded in the note on the settling run aborting once the loop settled).
