# dco bench over its CPU budget

**What happened.** The first full sweep took 1286 s of CPU at tt, against about 900 s. Run: dco bench at tt, wscale 1, with trtol 1, a 20 ps step limit, 0.5 + 3 expected periods a segment and one kit buffer per code bit (schematic, transistors).

**Cause.** The step count is set by the phase buffers, not the ring. Each cycle has sixteen sharp lane-load edges at distinct times, so the slow bands still take about 120 steps a cycle, and a step limit small enough for the top band (3 ps) doubles that. The fifteen kit buffers, with their extracted networks, were a fifth of the devices.

**Fix.** trtol 2 with the 20 ps limit (band 0 reads 1.0% low against 1 ps steps, bands from 40 on within 0.1%), one buffer for the seven fine bits, fine-0 segments shortened with the expected period, and 0.4 periods of settling. The same sweep then took 1015 s. Not met: the bench stays about 13% over the 15-minute aim.

## Over the budget of the architecture (Run time)

**What happened.** The budget is 1200 s of CPU a run of the bench (2400 s a corner for both wire settings) with a longest chain of 600 s. At commit 085d7fd the bench took 2038 s at tt with wscale 1 (longest run 559 s) and 2350 s with wscale 2 (645 s). Run: dco bench through signoff sim at tt, four runs side by side, on a shared machine (schematic, transistors).

**Cause.** The steps are set by the truncation error, not by the 20 ps step limit: in runs of bands 0 to 3, 62 to 65 and 124 to 127 no step reached the limit, and a period took about 32, 65 and 95 steps. So the CPU follows the periods simulated. A segment ran 3.4 expected periods, 3.5 to 3.7 real ones at tt, and the expected period is a tt fit with a scale for the corner and the wire setting that is up to 22% long (band 127 at ff with doubled wires). A window of 3 periods of ph0's rising edges held 2 or 3 full periods.

**Attempts.**

| Attempt | Run (tt, schematic) | Result |
|---|---|---|
| step limit 40 and 80 ps | bands 62 to 65 and 124 to 127, 10 periods a code | bands 62 to 65: 5948 and 5944 accepted steps against 5921 at 20 ps; bands 124 to 127 stopped with "Timestep too small" on in_b0 at 3.09 and 24.5 ns |
| trtol 4 | bands 0 to 3 and 62 to 65, 10 periods a code | bands 62 to 65: 4057 accepted steps against 5921, but 36,296 iterations against 34,251; periods 0.06 to 0.09% longer at bands 62 to 65 and 0.4 to 3.2% at bands 0 to 3 |
| first table at bands 0, 32, 64, 96 and 127; 0.5 periods and 50 ps of settling; windows of 1.2 periods, ph0 to ph3 at vdd/2 | full bench, wscale 1 | 1175 s at a load of about 20, longest chain 365 s, figures within their tolerance; 2% under the budget, and the table read periods up to 12.7% long between bands 0 and 32 |
| the first window of a run as short as the others (1.1 periods) | full bench, wscale 1 | 984 s; `fmax_ghz` 11.872 against 11.899 (0.23% low, outside the 0.16% of band 0), since the period at band 0 still moves by 0.1% from one to the next in the first periods after the release |

**Fix.** A short first table (both fine ends at bands 0, 8, 24, 64 and 127) places the sweep's windows from the corner's own periods. Each window lasts 1.1 periods and is read from every full period of ph0 to ph3 at 30, 50 and 70% of vdd, rising and falling, so it holds at least one; a run's first window lasts 3. The settling follows the code change: where a switch opens, 0.6 periods of band 0 at fine 0 and 0.5 periods of the code; where switches only close, 1.2 and 0.15. The bench of commit 1bec6b9 then took 852 s (longest chain 256 s) with wscale 1 and 922 s (277 s) with wscale 2 at tt, through signoff sim on a machine with a load of 4 to 7, with every figure within its tolerance (see the bench section of the DCO page). A singular-matrix stop that came with the new windows is in the note on the split-run abort.
