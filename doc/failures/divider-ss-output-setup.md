# fb_div missing at ss, 4.6875 GHz

The first divider counted every ratio at tt and 4.6875 GHz (divider bench, schematic,
count_errors = 0) but gave no fb_div edge at all at ss. In the first cut the output flop
sampled (c = 1)·b and the prescaler decision sampled the flag m, both one clk period after
the b edge that clocks the counter. At ss that path took 206 ps against a 213 ps period
(clk to b 39 ps, counter clock buffer 37 ps, counter flop 52 ps, decode 78 ps), so the
output flop saw its input fall 6 ps before the clock edge and never fired. The same path
through m would have lost the stretch of every odd ratio.

Fix: the decodes (c = 2 for the output, n0 and c ≤ 1 for m) now come from the state before
the b edge and pass through two latches that are open while b is low and hold while b is
high. The output flop input becomes nand(zq, b), which follows b itself, and m is stable
from before the b edge. Both paths now have two clk periods, less the counter delay, in
place of one clk period plus the whole counter delay.
