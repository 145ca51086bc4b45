# Retime count window too short at ph7

With the retime tap moved from ph6 to ph7, the divider bench at ss and 4.92 GHz (schematic)
gave retime_errors = 8, one per ratio, although all 16 `fb` edges came 91 ps after their
sampling edge, with 71 ps of setup and 124 ps of hold. The bench counts `fb` edges from the
release to the next segment's start, which it takes from the source schedule, 1.5 periods
after the 2N-th clk edge at the source. The clk at the divider pin lags its source by the
gate and buffer delay (about 40 ps at ss), and `fb` at ph7 came 264 ps after that pin edge,
just past the 265 ps left in the window, so the second `fb` edge of every ratio fell outside.

Fix: the count windows now run three periods into the next segment, where `restart` is
already high and no edge may come, and the run is two periods longer so that the last
window closes inside it. The divider count was right in the failing run (count_errors = 0).
