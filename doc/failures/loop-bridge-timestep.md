# Time step collapsed with bridges and kit buffers at tt

The first settling run reached 2 ns of 60 in ten minutes of CPU, with accepted steps of 1e-17 s and no node moving. The cosim known-answer deck showed the same at tt with three kit buffers (ref, clk_sd, rst_n): 0.09 ns in 20 s, while the same deck ran 3 ns in 9 s at ff, and in 0.3 s with the buffers replaced by resistors (runs in the loop bench folder at tt, transistors and d_cosim).

Cause: ngspice's default current tolerance (`abstol`, 1 pA) is not met by the RC-extracted kit buffers once XSPICE bridges share the matrix at tt, so the step is cut again and again. `rshunt`, `gear`, `chgtol` and `trtol` did not help.

Fix: every loop deck sets `abstol=1e-10` (100 pA), far below the microamperes that any switching node carries. The known-answer deck then runs 200 ns in 22 s at tt. The same change is needed in any other deck that joins kit buffers and bridges at tt.
