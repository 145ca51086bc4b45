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

**Through the pool.** The sign-off ran the deck benches itself, outside the run pool, so at the start of its spec stage twelve deck runs shared the eight cores with the first pooled runs. Since commit 933c6ba each deck bench is a command, `python3 lib/snipe_bench.py deck DECK [POST]`, which builds the deck as the sign-off builds a deck bench's run (the corner's header and cells, the blocks copied in, `$ROOT` the project) and runs it through the pool. At tt through `signoff sim` the window, divider and tdc decks gave every placement and figure of the clean-clone run of b2b461f to the last digit. In the clean-clone `.ci/run` of commit cf2c148 the tdc deck took 1153, 1066 and 1174 s at tt, ss and ff (1501, 1371 and 1591 s in the run of b2b461f), the divider 686, 652 and 697 s (850, 826, 877), the window deck, now at a 16 ps limit with chgtol 1e-17 (the note on the window step limit), 164, 146 and 202 s, and cosim 47, 61 and 46 s, with the release rows now printed by the detector bench. The four benches take 1925 to 2119 s a corner against 1800 s, and the tdc deck is still one chain of up to 1174 s against 600 s. Not met; a shorter tdc chain needs its sweep split over runs side by side.
