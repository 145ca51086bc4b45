# Own block decks over their CPU budget

**What happened.** The architecture (Run time) gives the five own block benches 1800 s of CPU a corner and a longest chain of 600 s. The four deck benches took 4103 s together at tt at commit 085d7fd and 2766 s at commit 33b3b91 (`signoff sim` at tt, schematic, the machine shared and less loaded in the later runs):

| Bench | 085d7fd (s) | 33b3b91 (s) | What changed |
|---|---|---|---|
| tdc | 1757 | 1510 | nothing but the CPU print; same deck and figures |
| divider | 1441 | 923 | KLU, 200 steps a cycle, stand-in controls without kit buffers |
| window | 480 | 279 | 33 placements in place of 45 |
| cosim | 425 | 54 | abstol 1e-10 |

**Cause.** The tdc and divider decks are one run each, set by their device counts and the steps their figures need (see the failure notes on the tdc and divider benches' CPU), and together they are 88% of the total. The window deck stays at its 4 ps limit (see the failure note on its step limits).

Kit cells carry their extracted RC, so a kit cell that only holds a level or stands for a load adds its RC nodes to every step: the tdc deck's 17 load inverters and enable buffer held 832 of its 2382 circuit equations, and the divider's four ratio buffers 540 of 2482. At commit 2d225f5 the tdc deck's output loads are the kit inverter's Liberty pin capacitance and its enable, the divider's ratio inputs and the window deck's three held controls come from their sources through 50 Ω, and the tdc transient ends after its last counted cycle. Through `signoff sim` at one corner each, against the clean-clone CI run of commit 25344e7, with every figure of that run unchanged at every corner (see the pages of the blocks):

| Bench | tt, 25344e7 (s) | tt, 2d225f5 (s) | ss, 25344e7 (s) | ss, 2d225f5 (s) | ff, 25344e7 (s) | ff, 2d225f5 (s) |
|---|---|---|---|---|---|---|
| tdc | 1674 | 1183 | 1565 | 1162 | 1828 | 1445 |
| divider | 923 | 721 | 925 | 712 | 964 | 817 |
| window | 346 | 176 | 357 | 290 | 350 | 221 |
| cosim (not changed) | 68 | – | 69 | – | 70 | – |

**Fix.** Open. Not met: the total (with cosim as in 25344e7 and the release bench's aim of 300 s, about 2450 s at tt and 2850 s at ff against 1800 s) and the chains of the tdc (1160 to 1450 s) and divider (710 to 820 s) runs against 600 s.
