# Flow bench: the stock flow takes six times its CPU share

**What happened.** The power, flow and logic benches share 1500 s of CPU on the slowest machine, about 675 s here, with a longest chain of 900 s (SNIPE architecture, Run time). The flow bench of ab680ae at four cores took 3813 s of CPU and 1329 s of wall time here; the logic bench takes 18 s.

**Cause.** Two parts. The detailed route of the 7104 cells takes 2840 s of CPU at four threads (764 s of wall time) whatever the repair does: its first pass alone took 867 s of CPU at 35% utilisation and 936 s at 45%. And every timing repair works at the PI path, about 3 ns short at the slow Liberty (failure note on the PI setup miss), which it cannot close, so its effort is only CPU.

**Attempts.** All on the RTL of 510f4b0, here, with four to eight other runs on the machine.

| Run | Utilisation, density | Repair | Floorplan, tree, global route CPU (s) | Detailed route CPU (s) | Whole flow CPU, wall (s) |
|---|---|---|---|---|---|
| 4 cores | 45%, 0.60 | stock, every endpoint | 219, 471, 844 | over 1049 when stopped after two passes | over 2900, stopped at 25 min |
| 4 cores (ab680ae) | 35%, 0.50 | worst 5%, no last gasp | 138, 152, 313 | 2840 | 3813, 1329 |
| 1 core (ab680ae) | 35%, 0.50 | worst 5%, no last gasp | 78, 256, 442 | first pass 798 (4 cores: 867), stopped for time in the second | 999 and 1005 through the global route (4 cores: 848 and 453) |

The repair's share drops from 1534 s to 603 s with the flow's own run-time setting, but that setting left a `clk_sd` path 7.6 ps short, so the committed configuration repairs every endpoint again.

**With the PI closed.** On the rebuilt PI (tree of e79bb7f, LVT cells, the adders left to ABC, stock repair of every endpoint, four cores, with a second flow run on the machine) the flow took 7008 s of CPU: detailed route 5586 s (4819 violations after its first pass, against 1966 with the RVT cells of ab680ae), global route with repair 683 s, tree 156 s, placement 286 s. The block has 13,155 cells against 7104. The repair no longer works at a hopeless path, but the detailed route grew with the cell count and the LVT cells' pin access.

**Still open.** The detailed route is now about 5600 s here, eight times the share, and the bench runs as `make flow-bench`, outside the sign-off. One core saves no CPU: 999 s against 848 s through the global route, and 798 s against 867 s in the route's first pass, at three to four times the wall time, so the flow runs at four cores (3813 s of CPU against an estimated 3700 at one core, and 1329 s of wall time against about 3700). The levers left are the route's own (its end iteration), a smaller block (the 392 registers of the code-set store are over half of the registers), or a larger share in the Run time budget.

**With the TDC's valid time.** The TDC valid 450 ps after the edge (failure note on the TDC's valid time), the route settings of DR39 (global route layer adjustment 0.5 through `FASTROUTE_TCL`, cell padding of 2 sites in global and 1 in detailed placement), stock repair of every endpoint, four cores, with other runs on the machine. CPU by step from the flow's logs: synthesis, floorplan, placement, tree, global route, detailed route, fill and finish.

| Run | Cells, die | Setup slow, hold slow, setup fast, hold fast (ps); violations | Power at TT | CPU by step (s) | CPU, wall |
|---|---|---|---|---|---|
| 7ff6d23, LVT | 14,395, 4773.6 µm² | −82.4, +40.9, +108.3, +20.5; 0 (4079 after the first pass) | 4.740 mW | 61, 136, 272, 1328, 1375, 3931, 143 | 7292 s, 43.6 min |
| c419681, LVT and SLVT | 13,206, 4645.0 µm² | +24.8, +41.7, +112.2, +21.4; 0 (3634 after the first pass) | 4.730 mW | 76, 74, 305, 266, 540, 4891, 168 | 6385 s, 37.1 min |
| 2850127, LVT and SLVT, the held first update | 13,810, 4801.0 µm² | +34.3, +29.4, +112.8, +14.1; 0 (3785 after the first pass) | 5.090 mW | detailed route 4675, global route 444 | 6106 s, about 36 min, with only a four-minute pytest run beside it |

On 7ff6d23 the repair after the tree and after the global route works at the PI's 53 failing endpoints, which it cannot close: the two steps take 2703 s, and the block ends with 1940 repair buffers against 710 in the run of e79bb7f. On c419681, with the update closed, the two steps take 806 s, but the detailed route took 4891 s against 3931 s, eight passes against five (3634, 593, 421, 26, 4, 1, 1, 0), so the flow stays about nine times its share.
