# Detector code search missed its window at ss

The detector bench asked for a code within 0.05% of ±1.00% and, at ss (schematic), ended its search at +0.914% for N = 8, so it stopped before any race and gave no `wrong_signs`.

Cause: the fine step at ss is about 0.1% near the targets (band 35 goes from 395.79 to 396.22 ps between fine 64 and 65, 0.107%), so a 0.10%-wide window around 1.00% holds a fine code only by chance, and the search ran at most four interpolation steps.

Fix: a code raced at 0.90 to 1.00% on the asked side is a harder case than 1%, so the search brackets the 1.00% point to two adjacent fine codes and takes the nearest code inside 0.90 to 1.00%, in the nearest band at fine 64 and then its two neighbours. When no code of those bands lies in the window, the case fails with the nearest codes and their errors.
