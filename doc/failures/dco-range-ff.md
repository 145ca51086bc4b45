# DCO bottom of range missed at ff in the first sizing

**What happened.** The first sizing (40-fin main inverters, 0.6 fF coarse unit, 0.032 fF fine unit) reached 2.72 GHz at band 127 and fine 127 at ff, against the 2.375 GHz budget, while band 0 at fine 0 gave 5.41 GHz at ss with wscale 2. Run: exploratory flat netlist, ff and ss end points (schematic, transistors).

**Cause.** The corner spread is wider than the plan's estimate. Band 127 runs 1.64 times faster at ff than at tt, where the plan assumed 1.50, so the tuning ratio of 6.3 at tt was short of what ff needs.

**Fix.** Main inverters of 40 fins (so that wire loads are a smaller part of the top band's load) and a coarse unit of 1.3 fF (later the predistorted 1.41 fF LSB with a 1.25 fF step). The same netlist then gave 2.21 GHz at ff and 6.61 GHz at ss with wscale 2.
