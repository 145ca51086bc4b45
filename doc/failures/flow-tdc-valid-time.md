# Flow: the PI update misses setup at the slow Liberty once the TDC's valid time is right

**What happened.** The flow's constraint took `tdc`, `tdc_sign` and the detector as valid 300 ps after the rising reference edge, but the pfd_tdc page gives 300 ps after the later of its two edges. In a pull-in fb is up to the TDC's range late (115.6 ps at ss), so a reading can arrive about 416 ps after the rising edge (SNIPE design review, DR35). The first reading after a restart, with fb beyond the range, settles later still and is left to the logic (DR36). With the input delay at 450 ps the flow bench of commit 7ff6d23 routes clean but misses setup by 82.4 ps at the slow Liberty. All 53 failing endpoints are the PI's falling-edge flops (worst `tdc[7]` to `u_pi.word_even[9]`), and the repair, which cannot close them, took 1328 s of CPU after the tree and 1375 s after the global route.

**Cause.** The update's cone from `tdc` (group counts, multiples, four carry-save levels, a 28-bit carry-propagate adder, the clamp) takes about 1.2 ns at the slow Liberty with LVT cells. The half cycle less 450 ps leaves about 1.12 ns before the flops' setup. The 29.6 ps that the flow had routed with the old constraint covered only 300 ps.

**Attempts.** Before placement (the flow's own synthesis, OpenSTA at the slow Liberty, ideal clocks, no wires, constraint of 7ff6d23), worst setup slack into the PI's flops:

| Synthesis | From `tdc` (450 ps) | From rising-edge flops | Cells |
|---|---|---|---|
| LVT, `ABC_CLOCK_PERIOD_IN_PS` 3200, 1150 or 800 ps | −65.6 ps | +398.9 ps | 11,922 |
| LVT with SLVT beside it (`ASAP7_USE_VT = LVT SLVT`) | +101.5 ps | +530.3 ps | 11,240, 2683 of them SLVT |

ABC's clock period does not act in this flow: the stock speed script (`abc_speed.script`) has no `{D}` delay target, and the netlists at 3200, 1150 and 800 ps are identical to the bit, so the setting was dropped again. With SLVT cells in the library ABC takes the faster cells where it maps for delay, and the flow's repair can swap thresholds.

The flow bench, `--cores 4`, TDC valid 450 ps after the edge, route settings of DR39 (layer adjustment 0.5 through `FASTROUTE_TCL`, cell padding of 2 and 1 sites), stock repair of every endpoint:

| Run | Cells | Worst setup slack, slow (ps): floorplan, tree, global route, routed | Setup fast, hold slow and fast (ps) | Violations |
|---|---|---|---|---|
| 7ff6d23, LVT | 14,395 | −51.3, −97.2, −120.8, −82.4 | +108.3, +40.9, +20.5 | 0 |
| c419681, LVT and SLVT | 13,206 (1948 SLVT) | +67.7, +0.1, 0.0, +24.8 | +112.2, +41.7, +21.4 | 0 |

**Fix.** Commit c419681 sets `ASAP7_USE_VT = LVT SLVT` in `flow/config.mk`: LVT stays the primary threshold (ties, taps, hold buffers), and synthesis and repair take SLVT cells where the timing asks for them. Its flow bench routes with 0 violations and meets at both corners, +24.8 ps setup at the slow Liberty (worst `tdc_sign` to `u_pi.integ[21]`). The cost is leakage, 0.038 mW against 0.015 mW at TT, in a routed logic power of 4.730 mW. The gates' propagated share is 4.05 mW in both runs, LVT alone and with SLVT, against 3.43 mW in the run of e79bb7f with the old constraint and route settings. The margin is thin: the repair after the tree and after the global route stops at zero slack, and the detailed route gives the rest.

No latency was added: the update is still taken on the falling edge of the cycle that it measures.
