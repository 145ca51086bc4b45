# Window bench stalled on the kit buffers

The first window bench ran 16 CPU minutes at tt without finishing, and an 11 ns part of it took 300 s. Three kit buffers alone took 661 s for 11 ns (2851 accepted points, schematic run at tt). The time step fell to about 2 fs at quiet times, so the cause was the convergence of the buffers' extracted RC mesh and not the freqdet circuit.

Cause: with the default abstol of 1 pA, the femtoampere currents in the extracted mesh of a buffer with a static output never settle, and trap keeps cutting the step.

Fix: the freqdet benches set `abstol=1e-10` with `method=trap`. The three-buffer run then took 0.3 s, and the 11 ns window run 13.7 s with a 4 ps step limit. The full window bench takes about 3 CPU minutes at tt.

At ff the window bench still stopped on a too-small step in the reference buffer at 103 ns (and at 55 ns with `klu`). Damped trap (`xmu=0.45`) ran it through in 2.7 CPU minutes with no window error (edges at −36.1 and +39.9 ps, schematic at ff), so the window bench sets `xmu=0.45`.
