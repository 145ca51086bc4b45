# Cosim output vector wider than 32 bits

A first harness put every output and the debug words on one 44-bit output vector. In a toggle-counter test through `ngspice vlnggen` and d_cosim (Verilator 5.046, ngspice 45, schematic-free logic run), a 40-bit port that carried a count of 4 in bits 39:36 and 3:0 read 0000 in bits 39:36 and stray ones in bits 35:28, while bits 3:0 were right.

The cause is the shim that vlnggen compiles into the library. It picks each bit with `1 << i` on a 32-bit integer, so bits 32 and above of a 64-bit port alias to the low word.

The fix is an output vector of exactly 32 bits. The functional outputs take 22 of them, and the integrator word, the last d and the state are shown one byte per reference cycle through a 2-bit slot counter (the debug frame in the cosim README). The input vector is 23 bits and is not affected.
