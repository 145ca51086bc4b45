# dco bench run stops on a kit buffer net after the split

**What happened.** With the sweep split into four runs, run 3 (bands 104 to 127) stopped at 33.60 ns, in band 111 at fine 127, with "Timestep too small" and the trouble node in_b0, the input net of the band-0 kit buffer. Six "singular matrix" warnings at n.xtr2.n6#di came just before it. The bench failed as it should. The same deck stopped at 29.69 ns on the same net with the code bits ramped up with the supply, stopped at the same 33.60 ns with gmin 1e-11, and ran through with hold released 1 ps later. Run: dco bench run 3 at tt, wscale 1, trap with trtol 2, KLU and a 20 ps step limit (schematic, transistors).

**Cause.** A 1 ps shift of the release decides whether the run passes, so this is a weakness of the solver settings, not something the circuit does. The internal drain nodes of the MOS capacitors in the divider and retime dummies (drain, source and bulk on vss) carry almost no conductance. A probe of four of them showed a ±4 nV ring from step to step through the whole run, as trap gives on such a node. The run stopped while ph2 rose and the retime dummy on ph2 switched, with the matrix singular at that dummy's node. The single transient passed the same bands by chance. The divider and freqdet benches stalled on the kit buffers' extracted nets at the same default abstol of 1 pA (see the trap-stall notes).

**Fix.** abstol 1e-10, as in the other benches with kit buffers. The failing run 3 deck then ran through. Its 48 segments read within 278 ppm (73 ppm rms) of the single transient, about the same spread as the run shifted by 1 ps gave with the old setting (222 ppm, 71 ppm rms). The full bench at tt then gave the figures of the single transient to the digits printed. At ff with wscale 2, `fmax_ghz` moved from 14.92 to 14.91 GHz, because the new abstol changes the step history at band 0 (see the bench section of the DCO page).
