# dco bench codes never reached the DCO

**What happened.** A 14-segment trial of the dco bench gave 11.83 GHz in every segment, whatever the band and fine code. Run: trial deck with bands 0 to 120 in steps of 20, tt (schematic, transistors).

**Cause.** The schedule is written into each code source from the control section, and `alter @$source[pwl] = used` does not expand the loop variable inside the `@...[...]` form. ngspice printed no error and the sources kept their placeholder waveform.

**Fix.** `alter $source pwl = used`, checked by printing `@vb2[pwl]` after the loop. The post-processing also refuses a band table whose tops do not fall with the band index, so the same slip now ends the bench with an error.
