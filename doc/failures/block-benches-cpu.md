# Own block decks over their CPU budget

**What happened.** The architecture (Run time) gives the five own block benches 1800 s of CPU a corner and a longest chain of 600 s. The four deck benches took 4103 s together at tt at commit 085d7fd and 2766 s at commit 33b3b91 (`signoff sim` at tt, schematic, the machine shared and less loaded in the later runs):

| Bench | 085d7fd (s) | 33b3b91 (s) | What changed |
|---|---|---|---|
| tdc | 1757 | 1510 | nothing but the CPU print; same deck and figures |
| divider | 1441 | 923 | KLU, 200 steps a cycle, stand-in controls without kit buffers |
| window | 480 | 279 | 33 placements in place of 45 |
| cosim | 425 | 54 | abstol 1e-10 |

**Cause.** The tdc and divider decks are one run each, set by their device counts and the steps their figures need (see the failure notes on the tdc and divider benches' CPU), and together they are 88% of the total. The window deck stays at its 4 ps limit (see the failure note on its step limits).

**Fix.** Open. Not met: the total (with the release bench's aim of 300 s, about 3070 s against 1800 s) and the chains of the tdc (1510 s) and divider (923 s) runs against 600 s.
