# First code edge depended on which input came first

**What happened.** Near zero offset the first code edge sat at −8.9 ps for an early fb and +11.5 ps for an early ref, and a larger start gate then left the codes fixed at 1100000000000000 for every offset from −15 to +15 ps. Runs: tdc bench with 13 offsets from −15 to +15 ps at tt (schematic, transistors).

**Cause.** The PFD flop drives up and dn through a stacked-PMOS NOR, so their edges took about 25 ps. The start NOR, the stop NAND and the arbiter each switched at a different point of these edges, and which input of the stacked gates moved last changed with the sign of the offset.

**Fix.** An inverter pair (2 and 8 fins) after each PFD flop gives up and dn sharp edges. The start NOR pull-down is 8 fins so that the first tap sees an edge like the others. The first code edge then sat between 5.0 and 7.5 ps on both sides, one step from zero as the mid-rise reading expects.
