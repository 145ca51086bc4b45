# TDC tap noise deck failed at the trip point

The first TDC noise deck held one tap, the next tap and a sample flop on the tap's output, swept the input to find the trip point and then ran `.noise` and a short edge transient there. The DC sweep stopped at 0.33 V with "timestep too small" on the tap's output node, and once the flop was removed, the transient's operating point failed with the input still held at the trip point.

Cause: at the trip point the flop's latch sees its data input at mid-rail and has no unique DC solution near it, and the unloaded chain at mid-rail leaves the operating point with singular steps.

Fix: the flop stays in the edge transient only, the noise chain is one tap loaded by two more and 1 fF, and the input goes back to 0 V before the transient. Without the flop's load the tap's noise bandwidth is wider, so its noise figure is on the high side. At tt the deck reads 3.26 mV rms at the tap output and a slope of 75 mV/ps (schematic, transistors).
