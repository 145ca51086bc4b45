# Divider bench stalled in trap on the kit buffers

The first divider runs (3.125 GHz, N = 10, tt, schematic) stopped advancing about 300 ps
after the first restart release. The time step had fallen to 10 to 60 fs and cycled
there, with no node of the divider moving by more than 50 mV. The same stall came with the
two kit buffers alone and the divider removed, so the cause is the buffers' extracted RC
(resistors of a few ohms on nodes of about 1 aF) under the default `abstol` of 1 pA, not the
divider. Their operating point also failed from the default first guess (every buffer node
NaN), with or without the divider.

Fix: `.option noopiter method=trap abstol=1e-10`, and the run starts from a 100 ps supply
ramp with `uic`. On the two buffers alone (3 ns) this took 14,249 Newton iterations for
6,129 steps, against 59,858 for 7,057 steps with damped trap (`xmu=0.45`) and a stall with
plain trap at the default tolerance. With the divider and retime, the divider bench
(59 ns at 1 ps steps, tt, schematic) then ran in 8.5 CPU minutes with no count error.
