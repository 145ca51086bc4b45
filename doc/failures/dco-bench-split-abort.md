# dco bench run stops on a kit buffer net after the split

**What happened.** With the sweep split into four runs, run 3 (bands 104 to 127) stopped at 33.60 ns, in band 111 at fine 127, with "Timestep too small" and the trouble node in_b0, the input net of the band-0 kit buffer. Six "singular matrix" warnings at n.xtr2.n6#di came just before it. The bench failed as it should. The same deck stopped at 29.69 ns on the same net with the code bits ramped up with the supply, stopped at the same 33.60 ns with gmin 1e-11, and ran through with hold released 1 ps later. Run: dco bench run 3 at tt, wscale 1, trap with trtol 2, KLU and a 20 ps step limit (schematic, transistors).

**Cause.** A 1 ps shift of the release decides whether the run passes, so this is a weakness of the solver settings, not something the circuit does. The internal drain nodes of the MOS capacitors in the divider and retime dummies (drain, source and bulk on vss) carry almost no conductance. A probe of four of them showed a ±4 nV ring from step to step through the whole run, as trap gives on such a node. The run stopped while ph2 rose and the retime dummy on ph2 switched, with the matrix singular at that dummy's node. The single transient passed the same bands by chance. The divider and freqdet benches stalled on the kit buffers' extracted nets at the same default abstol of 1 pA (see the trap-stall notes).

**Fix.** abstol 1e-10, as in the other benches with kit buffers. The failing run 3 deck then ran through. Its 48 segments read within 278 ppm (73 ppm rms) of the single transient, about the same spread as the run shifted by 1 ps gave with the old setting (222 ppm, 71 ppm rms). The full bench at tt then gave the figures of the single transient to the digits printed. At ff with wscale 2, `fmax_ghz` moved from 14.92 to 14.91 GHz, because the new abstol changes the step history at band 0 (see the bench section of the DCO page).

**Again, with the table-placed windows.** Run 3 of the sweep with the first table and the shorter windows stopped at 21.24 ns, in band 113 at fine 0, with "Timestep too small" on xbb0.n_m0_s inside the band-0 kit buffer, after six "singular matrix" warnings at n.xtd6.n5#di. Run: dco bench at tt, wscale 1, trap with trtol 2, KLU, abstol 1e-10 and a 20 ps step limit (schematic, transistors). The same deck up to 22.5 ns stopped again with rshunt 1e12, now at 22.20 ns on in_b0 after the same six warnings, and ran through with no warning with rshunt 1e10.

**Cause.** The same as above: an inner drain node of a dummy's MOS capacitor with almost no conductance, so that the matrix turns singular there once trap's ringing on it meets a code edge or a dummy's switching. abstol only moved the run that failed.

**Fix.** rshunt 1e10 (10 GΩ from every node to ground) in the bench's options (commit 1bec6b9). It draws at most 70 pA from a node, and it takes 0.2 ms to move a floating switch plate of 20 fF, so no figure sees it. The three full runs of the bench since (tt with both wire settings, ss with wscale 1) gave no singular-matrix warning.
