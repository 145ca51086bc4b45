# Core retime on ph5 loses fb with heavier wire loads at ss

The results table gave the retime's setup and hold margins from the divider bench, which
clocks the retime on ph7. `pll_core` clocks it on ph5, which the divider page's tap table
gives 26 ps of setup at ss and 4.6875 GHz, under the row's 30 ps. Transistor runs of the
core's own instance lines at ss near 4.6875 GHz, N = 15, outside the tree's benches, gave
`fb` on every edge at the stated wire loads, and none with wire loads a quarter or a half
above them: `fb_div` rose inside the flop's setup time before ph5, and its one-period pulse
ended before the next ph5 edge. With doubled wire loads `fb_div` came after the ph5 edge and
`fb` followed one DCO period late. Neither bench showed this: the divider bench taps ph7,
and the loop bench runs the core at N = 10, where ph5 has ample setup.

Cause: the core's tap is ph5, whose setup at ss near the top frequency is short of the
retime row's limit, and the README took the ph7 bench figures for the core's.

Fix: the README's retime row names the ph7 tap and states the core's 26 ps below the table;
the README and the divider page say that only the DCO's range, overlap and spacing rows run
with doubled wire loads, and that heavier wire loads stop `fb` at ss near 4.6875 GHz. Moving
the core to ph7 is open (the divider page, Retime).
