# Model bench: TDC staircase run stopped on a collapsed time step

The first staircase run of the model bench at tt (transistors) used the loop bench's TDC fit deck as it is, trap with `abstol=1e-10` and 2 ps steps, with 64 fb offsets from -98 to +98 ps. It aborted at 26.06 ns with "Timestep too small" (2.5e-24 s at the ground source) in the sixteenth cycle, at a fb offset of -38 ps, after 11 minutes of CPU. The loop bench's fit has only ten offsets and 18 ns, and had not met it.

Cause: the same step control fault as in the tdc bench's notes: trap under the default `reltol` with the OSDI BSIM-CMG devices and the 19 latching flops of pfd_tdc.

Fix: the staircase deck keeps the loop bench's netlist but takes the tdc bench's solver settings (`method=gear trtol=0.3 reltol=1e-4 abstol=1e-10 klu`, 20 ps maximum step), which that bench checked against trap at 1 ps steps (5.438 against 5.421 ps a tap at tt).
