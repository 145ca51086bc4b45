# Transistor run started one DCO period out of lock

The first transistor run (tt, all blocks on transistors, started from the settling run's integrator word 71.10) compared a feedback edge 329 ps late with the first reference edge after the release. The TDC stayed saturated at 16 taps for 14 cycles, the loop pulled in at about 22 ps a cycle, crossed zero at cycle 20 and overshot to -31 ps at cycle 24. Figures of that run: locked 0, TIE 29 ps peak to peak over cycles 1 to 12 (the pull-in, not jitter), step response lost in the pull-in. Count and sign were right (one fb edge per reference edge, ten ph0 edges each, every TDC sign matching the measured error).

Cause: the divider's synchronous restart is still clearing when the first ph0 edge after release arrives, so it counts from the second edge. fb therefore follows the release edge by N·T plus the ring's first-edge delay, the release path, the retime phase (ph5, 200 ps) and the retime delay (74 ps), while the reference edge it is compared with follows by N·T alone. The model counted the first edge, so the settling run had started only 42 ps out (plus its 40 ps of skew) and hid the offset.

Fix in the loop bench: the model skips the first edge after release as the divider does, and takes the ring's first-edge delay from the fit, so the settling run now starts with the same restart offset and measures it. The transistor run moves the reference edges after the release by that offset, less the model's skew, so that it starts in lock as the two-run form requires.

Open: the offset itself stays in the design, so a reload does not start within the detector's start offset at the PFD. It goes away if the divider counts the first edge after release (its N-th counted edge then comes at (N - 1)·T plus the first-edge delay, and ph5 leaves about +10 ps), or if freqdet releases the divider's restart one reference cycle before the hold.

Fixed in the design by the closing restart (see the note on the closing restart out of step with the reference): freqdet ends the divider's restart half a cycle before the release when the logic raises `close`, the retime flop sits on ph0, and the PFD takes a reference delayed by a replica of the release and retime path. The release bench measured +13.4, +8.9 and +2.7 ps at N = 8, 10 and 15 at tt (schematic, commit 7b7f8af).
