# Phase spacing over mismatch misses at tt and ss

In the run of `make spacing` on commit 1b83baa (DCO page, Phase spacing; schematic, ten threshold seeds at σ = 27 mV/√nfin, no trim) the worst adjacent-phase gap at the lane loads is 3.35 ps at tt and 4.50 ps at ss at 4.6875 GHz against 3 ps, and 5.09 ps at tt and 5.96 ps at ss at 2.5 GHz against 5 ps, at either wire setting. ff meets both (2.75 and 4.47 ps). The seed-free runs are within 0.03 ps of T/8, so the whole error is the mismatch's.

Cause: each phase buffer starts with a 3-fin inverter (σ of 15.6 mV), which the ring's edge of about 20 mV/ps turns into about 1.2 ps of delay spread at tt on that stage alone, and the later stages add theirs (DR30). At ss the ring's edges are slower, so the same threshold spread moves the edge further.

Trials of the chain, development runs of the same bench with only `snp_buf_chain`'s fin counts and its diffusion loads (0.02 fF a fin on each side) changed, at wscale 1, not in the design:

| Chain (fins) | tt, 4.6875 / 2.5 GHz (ps) | ss, 4.6875 / 2.5 GHz (ps) | Code for 4.6875 GHz, tt / ss |
|---|---|---|---|
| 3, 10, 30, 90 (the design) | 3.35 / 5.09 | 4.50 / 5.96 | 28/69 / 13/58 |
| 12, 24, 48, 90 | 1.91 / 2.74 | 2.55 / 3.23 | 27/71 / 12/59 |
| 24, 40, 70, 120 | 1.58 / 2.54 | 1.86 / 2.60 | 26/67 / 10/75 |

With doubled wires the 12, 24, 48 and 90 chain gave 1.88 / 2.78 ps at tt and 2.44 / 3.19 ps at ss, and at ff 1.43 / 2.72 ps (wscale 1) and 1.44 / 2.71 ps (wscale 2). These trials ran in a copy of the tree with the bench of 1b83baa, beside the run of `make spacing`.

Fix, not yet made: a chain sized for mismatch, first stage first, with the dco bench's range and overlap rows run again at both wire settings with the larger load on each ring node, and the phase buffers' power noted. The 12-fin input meets both limits at tt and ss with 0.45 and 1.77 ps of margin at ss; the larger chain buys more margin for a ring 2 to 3 bands slower at 4.6875 GHz. The sizing changes every block figure that the ring's load reaches, so it lands with a run of the whole sign-off.
