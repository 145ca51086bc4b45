# Reader took a pair-layout file for single-scale

The first cut of `read_wrdata` chose the layout from the column count alone. A pair-layout file of two vectors has four columns, which also fits the single-scale layout of three vectors. Read with three names by mistake, it returned the second time column as a voltage and raised nothing.

Cause: the count 2n equals 1 + (2n - 1), so the column count alone cannot separate the two layouts.

Fix: in the single-scale layout a vector column that equals the time column exactly is refused, since no node waveform repeats the time axis. The pytest case `test_wrdata_column_count_not_fitting_names_raises` reads the ngspice-written pair-layout case with three names and must raise. It was found by that test on its first run (no simulation involved).
