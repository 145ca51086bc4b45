# Detector code search missed its window at ss

The detector bench asked for a code within 0.05% of ±1.00% and, at ss (schematic), ended its search at +0.914% for N = 8, so it stopped before any race and gave no `wrong_signs`.

Cause: the fine step at ss is about 0.1% near the targets (band 35 goes from 395.79 to 396.22 ps between fine 64 and 65, 0.107%), so a 0.10%-wide window around 1.00% holds a fine code only by chance, and the search ran at most four interpolation steps.

Fix: a code raced at 0.90 to 1.00% on the asked side is a harder case than 1%, so the search brackets the 1.00% point to two adjacent fine codes and takes the nearest code inside 0.90 to 1.00%, in the nearest band at fine 64 and then its two neighbours. When no code of those bands lies in the window, the case fails with the nearest codes and their errors.

## At every divide ratio

The design review (DR29) ran the bench at two ratios between 8 and 15 at ss: its search either ended 0.002% outside the window or found no code in it, and the bench failed, though the three races it did run read the right sign.

Cause: two things. The window of 0.90 to 1.00% is as wide as the fine step near the targets at ss (about 0.1% at N = 8 and 0.2% at N = 15), so the three bands searched hold a code in it only by chance. And the second search, with the raced DCO's shift from its free run added, took the code nearest to the outer edge; the shift repeats from code to code to 0.001 to 0.002% (the cases raced twice on the frequency detector page), so a code whose expected raced error lay that close to an edge raced outside it (0.009% when the second race moves to the next band).

Fix (commit 312be89): where the three bands hold no code in the window, its inner edge moves in to 1.00% less the finest step at the 1.00% point of those bands, by 0.50% at most, and the code nearest to 1.00% within it is raced; the outer edge stays at 1.00%, so no case is easier than 1%. The second search keeps its codes 0.01% inside both edges and, where it has to reach in, widens the window by twice that. Where the window held a code, the codes are those picked before, so N = 8 and 15 race the same codes at every corner. `--ratios` runs the bench at other ratios, and `make detector-ratios` runs N = 8 to 15 at one corner.

Result at ss (schematic, commit 12d02ff, the frequency detector page, Every divide ratio): the search settled on a code at every N from 8 to 15, every case read the right sign, and the sign-off's figures at N = 8 and 15 did not move. One case, N = 13 fast, took the window that reaches in (+0.831 to +1.00%) and raced at +0.835%, 0.004% inside it. Still open: at N = 11 fast the shift moved by 0.009% between its two races in bands 22 and 21, close to the 0.01% margin, so a second race can still leave its window and fail its case; a third race was not added. tt and ff were not run at every N.
