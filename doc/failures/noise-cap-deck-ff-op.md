# Capacitance deck at ff: two of 64 bias points had no operating point

The standalone noise bench at ff (commit c9149ff) stopped in its capacitance deck: at bias points 42 and 48 of 64, gmin and source stepping failed and the transient operating point ended in "timestep too small", so those points printed no ph0 current. The run at 16 points a cycle had passed at ff in the model bench.

Cause: the deck holds the phase buffer on ph0 with its lane load, and at −40 °C some ring voltages leave the buffer's chain near a switching point with no operating point that the steppings reach. The finer grid of 64 points met two of them.

Fix: the capacitance deck has `.options rshunt=1e9`. The shunts add only a real part to the ph0 current, and the node capacitance is its imaginary part: rerun with the shunts, every point converged and the other 62 points gave their capacitance within 1e-5 of the run without them. The noise deck is left without shunts.
