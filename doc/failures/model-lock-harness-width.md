# Lock harness: band read 8 at the start and the search set cal_fail

The first run of the lock harness with the moved table and the adaptive sequence (development run of the lock-time deck at N = 10, tt, on a made-up DCO table) read band 8 where the search starts at 64, stepped 8, 12, 14, 15 and ended with `cal_fail` at band 15, fine 127. The same run read its phase number as 0 before the search had started.

Causes: two, both in the harness. Its output vector had grown to 35 bits with the table and phase outputs, and the shim that vlnggen builds picks bits with a 32-bit shift, so the upper bits alias onto the low word (failure note on the cosim output vector wider than 32 bits). The oscillator saw a band code shifted by three bits. Separately, `rst_n` starts low in the deck, so the harness's asynchronous reset never sees a falling edge and every register starts at Verilator's zero. An idle phase coded as 6 therefore never existed, and the phase read 0, the code of the search.

Fix: the output vector is 31 bits (the sequencer state, which only the analysis used, is no longer brought out), and the harness's phases are numbered from 1, with 0 as idle, so that the zero start is the idle state. The next development run searched bands 64, 32, 48, 56, 52, 50 and 49 and locked at band 49, and every phase of its sequence was read where the harness placed it.
