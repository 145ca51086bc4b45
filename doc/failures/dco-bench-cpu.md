# dco bench over its CPU budget

**What happened.** The first full sweep took 1286 s of CPU at tt, against about 900 s. Run: dco bench at tt, wscale 1, with trtol 1, a 20 ps step limit, 0.5 + 3 expected periods a segment and one kit buffer per code bit (schematic, transistors).

**Cause.** The step count is set by the phase buffers, not the ring. Each cycle has sixteen sharp lane-load edges at distinct times, so the slow bands still take about 120 steps a cycle, and a step limit small enough for the top band (3 ps) doubles that. The fifteen kit buffers, with their extracted networks, were a fifth of the devices.

**Fix.** trtol 2 with the 20 ps limit (band 0 reads 1.0% low against 1 ps steps, bands from 40 on within 0.1%), one buffer for the seven fine bits, fine-0 segments shortened with the expected period, and 0.4 periods of settling. The same sweep then took 1015 s. Not met: the bench stays about 13% over the 15-minute aim.
