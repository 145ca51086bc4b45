# Code 2 missing when fb comes late

**What happened.** The full tdc bench at tt read code 1 from +9.0 to +15.6 ps and code 3 from +18.4 ps, so code 2 was never read with fb late, while the fb-early side read every code (code 1 from −6.0 to −9.0 ps, code 2 from −12.3 to −15.5 ps). The figures were dnl_max_lsb = 1 and missing_codes = 1, with no bubbles, no wrong sign and every output settled. Run: tdc bench at tt, 85 offsets from −126 to +126 ps (schematic, transistors).

**Cause.** Not yet found. Taps 2 and 3 pass while the sample clock rises at offsets near +15 ps, and only the side where the stop comes from dn (the lower input of the stacked stop NAND) shows it. The suspects are the kickback of the 17 clocked masters onto the taps at the sampling instant and the input order of the stop NAND.

**Fix.** Open. The next run probes taps 1 to 4 and the sample clock at +12 and +15 ps on both sides, then tries the stop NAND with its inputs swapped and a clock edge of the same slope from a two-stage buffer.
