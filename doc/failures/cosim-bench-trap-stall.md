# cosim bench held near 1 ps steps by the kit buffers

**What happened.** The cosim known-answer bench took 425 s of CPU at tt for 200 ns of a deck whose only devices are three kit buffers (commit 085d7fd, `signoff sim` at tt). A 20 ns part of it took 317 s for 24091 accepted and 6600 rejected steps, 30 Newton iterations a step.

**Cause.** The same as in the divider and window benches: at the default abstol of 1 pA the femtoampere currents in the extracted RC mesh of a kit buffer never meet the tolerance, so trap keeps cutting the step.

**Fix.** `abstol=1e-10`, as the other decks set it. The 20 ns part then took 5.1 s (4346 steps, no rejection), and the whole bench 54 s at commit 33b3b91 with the same figure (errors = 0, fine-mean error −0.0071 against −0.0072 LSB).
