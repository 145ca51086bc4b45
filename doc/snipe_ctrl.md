# snipe_ctrl datasheet

`snipe_ctrl` is the loop logic of SNIPE. It runs on the reference clock, with the sigma-delta of the fine code on `clk_sd` (f_dco/4). A start runs one of three sequences (a band and fine search, a reload of a stored code set, or codes given in manual mode), and each one ends with a restart of the ring and divider, after which the PI loop tracks the TDC. The registers are described in the SNIPE registers document.

## Ports

| Port | Dir | Width | Domain | Function |
|---|---|---|---|---|
| `clk` | in | 1 | | reference clock, 312.5 MHz |
| `clk_sd` | in | 1 | | divider output, f_dco/4, stops while the ring is held |
| `rst_n` | in | 1 | async | reset, active low, synchronised into each domain on release |
| `tdc` | in | 16 | clk fall | thermometer of the TDC, valid 450 ps after the rising edge at worst (PI timing and latency) |
| `tdc_sign` | in | 1 | clk fall | 1 when the feedback was late |
| `fd_fast` | in | 1 | clk fall | race result, 1 when the feedback won (DCO fast) |
| `fd_in_window` | in | 1 | clk fall | window mode, 1 when fb rose within ±W of the reference |
| `fd_valid` | in | 1 | clk fall | race resolved (held high in window mode) |
| `band` | out | 7 | clk | coarse code |
| `fine` | out | 7 | clk or clk_sd | fine code, from a reference-domain register during a search and from the sigma-delta otherwise |
| `n` | out | 4 | clk | divide ratio from RATIO |
| `fd_arm` | out | 1 | clk | one-cycle request for a freqdet restart |
| `fd_mode` | out | 1 | clk | 0 race, 1 window (from the first lock until `lol` or a new start) |
| `pfd_enable` | out | 1 | clk | PFD out of reset |
| `locked` | out | 1 | clk | lock flag |
| `lol` | out | 1 | clk | loss of lock, sticky |
| `cal_fail` | out | 1 | clk | calibration failed, until the next start |
| `reg_addr`, `reg_wdata`, `reg_we`, `reg_rdata` | | 4, 16, 1, 16 | clk | register bus |

## Restart and race

Every restart is a one-cycle `fd_arm`. freqdet takes it at the next rising edge (edge k), restarts the divider, parks the ring at k + 1 and releases both after k + 2. In race mode it then compares one reference period against N DCO periods and gives `fd_fast` and `fd_valid` shortly after edge k + 3. The logic samples both on the falling edge after k + 3 and reads a race as fast only when `fd_valid` is high, so an unresolved race counts as slow.

## Band search

A start with mode 0 decides the seven band bits MSB first, with the fine code at 64 and the sigma-delta out of the path. A trial sets its bit, and a slow race clears it again, so the search keeps the highest band that still races fast at fine 64. One decision takes four reference cycles. Its arm leaves at edge a, its trial code at a + 1 (one edge before the hold), and its race is sampled on the fall after a + 4. The next arm leaves at a + 4, before that result is known, and the next trial code follows at a + 5.

When all seven decisions went the same way, one more race is run at the end code, band 127 with fine 127 after seven fast decisions or band 0 with fine 0 after seven slow ones. If it still asks to go further, the target is out of range and `cal_fail` is set. Otherwise the search goes on at that end band.

## Fine search

The seven fine bits are decided in the same way, in the band just found. The trial codes come straight from a reference-domain register, because `clk_sd` stops while the ring is held and a code sent through the sigma-delta would land inside the race. Every trial is therefore on the DCO one edge before its hold and stays there until its race ends.

If every fine decision was fast, fine 127 was raced and still asked for a slower DCO, so the band steps up by one and the fine search runs again. If every decision was slow, fine 0 has not been raced yet, so one more race is run there, and a slow result steps the band down by one. The band steps only once a start. A step beyond band 0 or 127 sets `cal_fail`.

The arm that leaves before the last result is known is only sent when a further race can follow. When it then turns out not to be needed, freqdet gives one restart whose race is ignored, and the closing arm waits until four edges after it.

## Closing the loop

A search ends at band b and fine f with the target between f and f + 1, so the integrator is preset to f + 0.5 (127.0 at the top). The preset is handed to the sigma-delta while the ring still runs, and three edges later `fd_arm` leaves for the closing restart. At that restart's edge k the fine output switches from the search register to the sigma-delta. `pfd_enable` rises right after edge k + 2, so edge k + 3 is the first that the TDC compares, exactly as in a manual start. The loop takes no reading at that edge. After every closing restart fb reaches it 347, 229 and 297 ps late at tt, ss and ff (the loop page's restart fit), beyond the TDC's range, so the reading changes from the one held before the start to saturated and settles too late for the update (SNIPE design review, DR36). The loop therefore runs from one edge after the TRACK state is entered: at the fall after edge k + 3 the integrator and code hold the preset (d = 0), and the first update, the lock rule, the window and the saturation watch start at edge k + 4. The loop stops with the state, as before.

A reload loads band, fine, both gain pairs and ratio from a code set, presets the integrator to the stored fine code plus 0.5 and runs the same closing sequence, with no race. A manual start loads band and the preset with its fraction from MANUAL and MANFRAC and raises `fd_arm` at once, as in the first loop. There the preset still reaches the sigma-delta after the release (see the failure note on the late preset), and this is kept because the loop bench is signed off on that start.

## PI filter and sigma-delta

The TDC is read on each falling edge of `clk`, 1.6 ns after the rising edge that it measured. With taps the number of ones in `tdc`, the reading is d = s·(2·taps + 1) half-steps, s = +1 when `tdc_sign` is 1. The PI filter updates on the same falling edge, in words with 15 fraction bits:

    I[m] = clamp(I[m-1] - Ki·d[m])
    c[m] = clamp(I[m] - Kp·d[m])

with clamp to 0 ... 127.0 and K = mantissa·2^-shift·s(N)/16. A late feedback (d > 0) therefore lowers the code and speeds up the DCO. After a restart the first update is made on the falling edge after the second compared edge; at the first the integrator and code hold the preset (Closing the loop).

The pair is GAIN from the closing restart until the first lock and LOCKGAIN while the window mode is on, that is from the first lock until `lol` or a new start. In lock the error stays within the first taps and the TDC acts nearly as a sign detector, whose gain √(2/π)/σ at a locked error of σ ≈ 1.3 ps is about twice the linear 2/t_tdc, so the pair in lock is lower. The acquisition keeps its own pair for the pull-in after a restart.

s(N) is 10/N in sixteenths (20, 18, 16, 15, 13, 12, 11, 11 at N = 8 to 15), from RATIO, so both pairs give about the same loop gain, and bandwidth, at every ratio. Each term is |d|·mantissa·s(N)·2^-shift/16, cut toward zero in the 15 fraction bits and then given the sign of d, so both signs move the code by the same amount; the cut is exact for shifts up to 11. The reset pairs (GAIN 0x1216, LOCKGAIN 0x141A) give a working loop with no register write (SNIPE registers, Gains, gives the reasons for each).

The top 12 bits of c (7 integer, 5 fraction) are written on every falling edge into one half of a ping-pong buffer, and a toggle names the half just written. The `clk_sd` side synchronises the toggle in two flops and takes the word on the next edge, so each half is held for two reference cycles while it is read. This matters at N = 8, where three `clk_sd` cycles are 1.5 reference cycles. A first-order sigma-delta then adds the carry of its 5-bit accumulator to the integer code, so the mean of `fine` is c to 1/32 LSB. The code that the DCO sees changes 0.5 reference cycle plus two to three `clk_sd` cycles after the edge measured, 4.2 to 5.4 ns at N = 10.

## PI timing and latency

The TDC's outputs settle within 300 ps of the later of the ref and fb edges (SNIPE pfd_tdc page). In a pull-in the readings change every cycle with fb up to the TDC's range late (115.6 ps at ss), so they are valid 450 ps after the rising edge at worst, with margin, and that is the input delay of `tdc`, `tdc_sign` and the detector outputs in the flow's constraint (SNIPE design review, DR35). The first compared reading after a restart comes later still (fb 229 to 347 ps late, outputs settled up to about 500 ps after the edge) and is not used (Closing the loop). The update is taken on the falling edge, so it has half a reference cycle, 1.6 ns, from the rising-edge flops and 1.15 ns from `tdc`. Everything that does not depend on the reading is therefore prepared on the rising edge:

| When | What |
|---|---|
| rising edge, beside GAIN, LOCKGAIN and RATIO | for the pair in use, from the next state of the three words and of the window mode: each gain's unit u = mantissa·s(N)·2^(15−shift) as its high part u >> 4 and its low four bits, three times each high part, the sum of the two high parts and three times that sum (136 flops) |
| half cycle, from `tdc` | the count of each group of four taps and, for each group, a multiple 0, 2, 4, 6 or 8 of a high part; (2·taps + 1)·(u mod 16) >> 4 from a table of the 17 popcounts |
| half cycle | three carry-save sums side by side, seven or eight operands in four levels each: I − Ki·d, I − Ki·d − Kp·d (both terms from the summed high parts) and 127 − Kp·d; each operand complemented when d > 0, with its ones added to the operand known first and the cut low parts joining last; three carry-propagate adders, beside them the sign of 127 − sum from the carry-save pairs of the first two, and the clamps |

Since |d|·u/16 cut toward zero is |d|·(u >> 4) + (|d|·(u mod 16)) >> 4, each term is the one of the equations above. Both terms take the sign of d, so where a lowering update (d > 0) leaves the range below, or a raising one above, clamp(clamp(I − Ki·d) − Kp·d) is the clamp of I − Ki·d − Kp·d. A lowering update stays above the range only from a preset above code 127, and its code is then clamp(127 − Kp·d). The code is therefore one sum's clamp, picked by the sign of d and by whether I − Ki·d is above 127, and no clamp waits for another sum. A register write takes effect at the next update and the pair switches at the update after the edge that sets or clears the window mode, both as before. The controllers of commits a7fdc3a and 75b3ede, side by side in Icarus for 200,000 reference cycles (seed 31, random writes of GAIN, LOCKGAIN, RATIO, LOCKCFG, MANUAL and the code sets, starts in all three modes, thermometers with bubbles, 8221 window switches, every mantissa and shift of both gains), agreed in every output, integrator, code, word and toggle at all 918,651 compared edges of `clk` and `clk_sd`. The PI filters of commits ad1a07a and 75b3ede, side by side for 300,000 cycles (seed 7, random units, presets and thermometers), agreed at every falling edge, among them 1422 lowering updates that stayed above the range.

The latency is unchanged: the update is made on the falling edge half a reference cycle after the edge measured, its word goes to the sigma-delta on that edge, and the DCO sees it two to three `clk_sd` cycles later, 0.5 reference cycle plus 2.5 `clk_sd` cycles in the loop model. After a restart the code first moves one reference cycle later than before the repair of DR36, since the first compared edge is not read; the loop model and the lock-time models hold that update too.

Pre-placement timing of commits a7fdc3a, ad1a07a and 75b3ede: Yosys 0.69 (read_slang) and ABC with the stock flow's speed script on the asap7 RVT SS NLDM Liberty, OpenSTA with a 3200 ps reference clock, the register bus valid at its rising edge, the TDC valid at the rising edge and 300 ps after it, a 5% derate, no wires and ideal clocks, the SS netlist timed at SS and at FF. The figure is the worst setup slack into the PI's falling-edge flops; the recovery of the reset synchroniser's single unbuffered net is left out. These are development figures from the synthesised netlist, not the flow's routed slack.

| Synthesis | Path | SS, a7fdc3a | SS, ad1a07a | SS, 75b3ede | FF, ad1a07a | FF, 75b3ede |
|---|---|---|---|---|---|---|
| adders mapped to full-adder cells, as the stock flow does | from `tdc`, valid at the edge | −2803 ps | −1411 ps | −990 ps | +153 ps | +361 ps |
| | from `tdc`, 300 ps after it | −3103 ps | −1711 ps | −1290 ps | −147 ps | +61 ps |
| | from rising-edge flops | −2481 ps | −742 ps | −530 ps | +481 ps | +581 ps |
| | cells, area | 5362, 733 µm² | 9330, 1167 µm² | 9389, 1183 µm² | | |
| adders left to ABC | from `tdc`, valid at the edge | −1193 ps | −292 ps | +4 ps | +696 ps | +833 ps |
| | from `tdc`, 300 ps after it | −1493 ps | −592 ps | −296 ps (31 cells) | +396 ps | +533 ps |
| | from rising-edge flops | −1089 ps | −183 ps | +82 ps | +753 ps | +878 ps |
| | cells, area | 6197, 835 µm² | 11679, 1461 µm² | 11757, 1472 µm² | | |

The aim of +150 ps at SS before placement, with the TDC 300 ps after the edge, is missed by 0.45 ns from `tdc` with the adders left to ABC and by 1.44 ns with the stock flow's adder mapping, which cuts the sums into full- and half-adder cells that ABC cannot see through; from the rising-edge flops it is missed by 68 ps (failure note on the PI's half-cycle timing). These RVT figures are for the synthesised netlist only. Routed by the stock flow with LVT and SLVT cells and the adders left to ABC, with the TDC valid 450 ps after the edge, the update meets at both corners, with 24.8 ps at the slow Liberty (Flow, below).

## Lock and loss of lock

`locked` is set at the 40th consecutive update with taps ≤ 2 and cleared at the fourth consecutive update with taps > 2 (both counts can be changed in LOCKCFG). The first lock of a start also turns on the window mode (`fd_mode` = 1) and the pair in lock, which both stay on when the tap rule clears `locked`. From the second reference edge in window mode, the logic counts consecutive cycles with `fd_in_window` low. The fourth sets the sticky `lol`, clears `locked`, returns freqdet to race mode and the loop to GAIN. A slow drift is caught this way, because the tap rule clears `locked` at about 17 ps while the window still watches up to 40 ps. The loop keeps tracking after `lol`, so a later lock sets `locked` and the window again while `lol` stays set until it is cleared. Each count is compared with ≥, so a LOCKCFG write that lowers a count below a running one sets `locked`, clears it or sets `lol` at the next update.

## Calibration failure

After a search or a reload start, and until the first lock, `cal_fail` is set and the sequencer stops with the PFD disabled when

- the end-code race still asks to go further (or a band step would leave the range),
- the fine code sits at 0 or 127 with the TDC saturated (16 taps) for 64 consecutive updates,
- no lock is reached within 1250 reference cycles (4 µs) of the start.

A manual start never sets `cal_fail`. After the first lock a failure shows as `lol`.

## Timing

Edges are counted from the rising edge s that takes the start write.

| Sequence | Event | Edge |
|---|---|---|
| search | band arms | s, s + 4, ... s + 24 |
| search | fine arms | s + 28 ... s + 52 |
| search | closing arm | s + 60 |
| search | release, `pfd_enable` rises | s + 63 |
| search | first compared edge, its update held | s + 64 |
| search | first update | fall after s + 65 |
| search | `locked` at the earliest | s + 129 (413 ns) |
| search | end-code race, or fine 0 race | adds 4 |
| search | band step | adds 28 (32 with a fine 0 race) |
| search | `cal_fail` from the end-code race | s + 33 (106 ns) |
| reload | closing arm, release, first compared edge, first update | s + 3, s + 6, s + 7, fall after s + 8 |
| reload | `locked` at the earliest | s + 72 (230 ns) |
| manual | arm, release, first compared edge, first update | s, s + 3, s + 4, fall after s + 5 |

## Flow

The logic goes through the kit's stock OpenROAD flow (ORFS, asap7 platform) by one short script: `make flow` runs the stock Makefile on `flow/config.mk` with `flow/constraint.sdc`, and writes everything under `build/flow` (`FLOW_WORK`). The flow bench (`benches/flow.py`) runs it into its own folder from nothing, reads the flow's reports of the routed design and prints the figures below, then times the routed design again at the TT Liberty for power. It runs the flow at four cores (`--cores`), since one core took no less CPU (below).

| Setting | Value |
|---|---|
| RTL | `snipe_ctrl.sv`, `snipe_pi.sv`, `snipe_sd.sv`, read through slang (`SYNTH_HDL_FRONTEND = slang`; the stock Yosys frontend rejects `snipe_pi.sv`) |
| synthesis | `CORNER = WC` (slow Liberty, 0.63 V, 100 °C), LVT cells with SLVT beside them (`ASAP7_USE_VT = LVT SLVT`, LVT the primary threshold), the adders left to ABC (`ADDER_MAP_FILE` empty) |
| repair and reports | `CORNERS = slow fast`, the platform's WC and BC NLDM lists, `HOLD_SLACK_MARGIN = 20` ps |
| after the tree | `SKIP_CTS_REPAIR_TIMING = 1`; `POST_CTS_TCL` reads the SDC again with the tree built (port budgets at the mean clock arrival), then repairs and legalises |
| die | `CORE_UTILIZATION = 35`, `PLACE_DENSITY = 0.50`, square, 2 µm margin |
| route | `FASTROUTE_TCL = flow/fastroute.tcl`, the platform's with the layer adjustment at 0.5 (platform 0.25); `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1` (SNIPE design review, DR39) |
| per-corner slack | `POST_FINAL_REPORT_TCL` writes the worst setup and hold slack at each corner (`6_corners.rpt`); the flow's own report gives only the worst over both |

Constraints, in ps and fF as the platform has them:

| Item | Constraint |
|---|---|
| `clk` | 3200 ps (312.5 MHz) |
| `clk_sd` | 853 ps, f_dco/4 at 4.6875 GHz, its fastest |
| derate | 5%, early and late, cells and nets, at both corners |
| `tdc`, `tdc_sign`, `fd_*` | from the reference rising edge, 0 to 450 ps: settled 300 ps after the later edge, with fb up to the TDC's range (115.6 ps at ss) late in a pull-in, and margin; sampled on the falling edge |
| register bus, `rst_n` | synchronous to `clk`, 0 to 640 ps |
| outputs | 640 ps of `clk`; `fine` also 170 ps of `clk_sd` |
| `clk` to `clk_sd` | at most 853 ps, clock latency ignored, no hold check |
| `clk_sd` to `clk` | false path (only the `fine` output mux, timed against `clk_sd`) |

The hand-off is constrained as a bound, not as related clocks. Each word is written on the falling reference edge into its own half of the ping-pong buffer and held there for two reference cycles, and the `clk_sd` side takes it at least two `clk_sd` edges after it has caught the toggle in its synchroniser. Word and toggle therefore need only arrive within one `clk_sd` period. Timed as related clocks, the falling `clk` edge and the next `clk_sd` edge leave 107 ps, which no path of the crossing needs.

Results of the flow bench on commit 2850127 (the RTL with the held first update after a restart, `--cores 4`, the settings above, stock repair of every endpoint, with no other bench on the machine but a four-minute pytest run), from the routed layout of the stock flow:

| Figure | Value | Specification |
|---|---|---|
| `route_violations` | 0 (detailed route: 3785, 560, 465, 10, 0) | 0 |
| `setup_slack_slow_ps` | 34.3 | ≥ 0 |
| `hold_slack_slow_ps` | 29.4 | ≥ 0 |
| `setup_slack_fast_ps` | 112.8 | ≥ 0 |
| `hold_slack_fast_ps` | 14.1 | ≥ 0 |
| die, core | 4801.0 µm², 4244.6 µm² | |
| cells | 13,810 (fill excluded), 809 registers, 1812 of the cells SLVT; 38.2% utilisation | |
| `logic_power_tt_mw` | 5.090 (registers 0.263, gates 4.40 as a propagated estimate, clock tree 0.424; leakage 0.036) | in the 32 mW of the power row |

The run of commit c419681, the same settings on the RTL before the held first update, gave 0 violations, 24.8 and 41.7 ps at slow, 112.2 and 21.4 ps at fast, 13,206 cells (1948 SLVT) and 4.730 mW; the two differ by the one flop and by the placement that follows from it.

![Routed snipe_ctrl](plots/snipe_ctrl_layout.png) The routed block of the run of c419681, M2 to M7 (`flow/plot_layout.py` from its `6_final.gds`, with `$PYTHON_EXE`).

The flow bench is not in the sign-off, since its CPU does not fit there (below), so the five rows stand in `signoff/pending` with these figures. With the TDC valid 450 ps after the edge the update of the PI filter closes in the half cycle only with SLVT cells beside the LVT ones and the adders left to ABC: with LVT cells alone the same flow routed at −82.4 ps at the slow Liberty on commit 7ff6d23, and ABC's clock period does not reach the stock speed script (failure note on the TDC's valid time). With the TDC 300 ps after the edge, RVT cells and the adders left to ABC, the run of e79bb7f stood at −366 ps after the global route's repair and was stopped, and with the platform's full-adder map the pre-placement figure is −1290 ps (PI timing and latency, above). The RTL of commit 510f4b0, before the PI was rebuilt, routed at −3001.3 ps at the slow Liberty and −698.7 ps at the fast one (failure note on the PI setup miss).

Power is at the TT Liberty (0.70 V, 25 °C, the platform's TT NLDM lists of both thresholds, LVT and SLVT) on the routed netlist with its extracted parasitics (`6_final.spef`), with `clk` at 3200 ps and `clk_sd` at 853 ps. The activity is that of a lock run: the last 100 reference cycles (cycles 300 to 400 after release, all locked) of the N = 15 case of the RTL loop bench (`rtl/tb/snipe_loop_tb.sv` with `+vcd=FILE`), read into OpenSTA. The ports take the VCD through `read_vcd`, and all 809 registers and 61 named nets take their toggle rate and duty from it by name (run of 2850127); the other nets, the whole of the update's arithmetic among them, get the activity that OpenSTA propagates from those, which takes each gate's inputs as independent. The gates' 4.40 mW is therefore a propagated estimate of the arithmetic's activity, not a count of its toggles in lock. The bench fails unless the power script annotates every register by name, since a register it cannot match would fall back to OpenSTA's propagated default. In the run of ab680ae (RVT, the PI of 510f4b0) the same method gave 0.819 mW.

Run time of the run of 2850127: 6106 s of CPU and about 36 minutes of wall time at four cores, with no other bench on the machine but a four-minute pytest run, of which the detailed route took 4675 s (21 minutes of wall time) and the global route with its repair 444 s; the run of c419681 took 6385 s with other runs on the machine. In the run of ab680ae (RVT, the PI of 510f4b0) one core took no less CPU than four: 999 s against 848 s through the global route and 798 s against 867 s in the route's first pass, at three to four times the wall time. The flow's 6106 s is far over the 1500 s of CPU that the power, flow and logic benches share on the slowest machine (about 675 s here) and the chain of 900 s (failure note on the flow's CPU), so the bench runs as `make flow-bench`, outside the sign-off.

## Sequencer states

| State | Value | Meaning |
|---|---|---|
| IDLE | 0 | stopped |
| ARM | 1 | closing `fd_arm` high, freqdet takes it at the next edge |
| RESTART | 2 | divider held in restart |
| PARK | 3 | ring parked, released after the next edge |
| ENABLE | 4 | PFD enabled, first compared edge next |
| TRACK | 5 | PI loop running, from the second compared edge (the first holds the preset) |
| BAND | 6 | band search |
| BAND_END | 7 | race at the end code |
| FINE | 8 | fine search |
| FINE_END | 9 | race at fine 0 |
| PRESET | 10 | preset handed to the sigma-delta before the closing arm |
| FAIL | 11 | stopped with `cal_fail` |

## Verification

| Bench | Run | What is checked | Result |
|---|---|---|---|
| unit bench (Icarus) | `make -C rtl unit`, and pytest `tests/test_rtl_unit.py` | outputs known from reset, decode of taps 0 to 16 both signs, PI values after 10 + 10 updates, clamps at 0 and 127, sigma-delta mean for fractions 1, 16 and 27 of 32, sequence timing, lock set after 40 (the reset count) and cleared after 4 with the window kept | 92 checks, 0 failed |
| closed loop (Icarus) | the same | event models of DCO (0.08% of f per LSB), divider, freqdet with its window pair and TDC (5.8 ps taps, 0.3 ns delay); N = 10, 8 and 15, manual presets 3.4 LSB below to 3.6 LSB above the lock code, start offsets ±20 and ±40 ps; lock within 200 cycles and held, window mode, mean code within 0.15 LSB, settled error within two taps | 20 checks, 0 failed; lock 67 to 104 cycles after release (commit 3ca073f) |
| logic bench (Icarus) | the same, `rtl/tb/snipe_logic_tb.sv` | the cases below, and every PI update of every case, integrator and code, against the pair that `fd_mode` names and s(N); no update takes a TDC reading that has not settled | 1218 checks, 0 failed; 0 unsettled readings taken (commit 43e4e0a) |
| PI case (Icarus) | the same, `rtl/tb/snipe_pi_tb.sv` | every falling edge against the equations of the PI filter and sigma-delta (below, PI case) | 0 mismatches at 31,300 edges, 0 bins missed (commit 04d60e4) |
| gain writes (Icarus) | pytest `tests/test_rtl_cases.py`, `rtl/tb/snipe_gain_tb.sv` | in a running loop, GAIN (shifts 13 and 15), RATIO 13 and LOCKGAIN written: the old pair's terms at the update before the edge that takes the write, the new one's at the update after | 15 checks, 0 failed (commit 4a2816d) |
| cosim known answer (d_cosim, Verilator) | `cosim` bench, `benches/cosim.sp` | ratio, band and bit order of every output, arm and enable timing, integrator word at each frame (Ki 1/2^7 scaled by 12/16 at N = 13), d, fine mean over 30 cycles within 0.03 LSB | 0 errors (`signoff sim signoff/snipe.toml cosim --corner tt`, commit c24a70d) |

The logic bench closes the loops around event models. The results below are from the logic bench at commit 43e4e0a, the RTL in Icarus 13.0 (`benches/logic.py`, 49.7 s of CPU for the four benches with the PI case). The DCO period grows by 2.5% a band and by 6% from fine 0 to 127 (3.4% band overlap, the fine range 2.4 coarse steps), and its frequency is set for each case. Its clk_sd stops while the ring is held. freqdet restarts and parks the ring as above, races the N-th counted fb edge (the first edge after a release is not counted) against one reference period with a settable start offset, and in window mode reads fb within 40 ps, or reads a miss where a case forces one. The ring starts 10 ps after a release, so the closing restart of most cases lands fb 10 ps after the first compared edge. In the cases marked restart offset it starts later, by the offset that the transistor restart fit measures at tt and N = 10 (347.4 ps, SNIPE closed loop, clean-clone run of commit 544e465), and the race's reference side moves with it, so the races are those of the other cases. The TDC has 5.8 ps taps. Its bits and sign that change at a reading are unknown from the later of the ref and fb edges until the reading settles 300 ps after it (SNIPE pfd_tdc page), and the bus reaches the controller through a transport delay of half a cycle less the flow's 450 ps input delay, 1.15 ns, so an update that takes a reading settled more than 450 ps after the rising edge takes unknown bits, which the bench counts (`tdc_settle_failures`) and which reach the code. Every race is watched, and a band or fine change between the hold and the race's end counts as a trial not settled.

| Case | Checked | Result |
|---|---|---|
| reset gains at N = 8 to 15: GAIN and LOCKGAIN at reset, every SET_LOCKGAIN at reset, a search at each N with no gain written | lock within 2 µs, settled error within 10 ps, updates with GAIN before lock and LOCKGAIN after, every update at its pair and s(N) | pass, lock 336 ns at every N, settled error 0.3 to 1.4 ps (commit 9f1b0fe) |
| pair in lock: LOCKGAIN written to 0x6729 at N = 13, a search, a 130 ps slip, a relock, a new search in lock, then a manual start at N = 9 | read-back; GAIN until the first lock, LOCKGAIN from the update after it, GAIN after `lol` and from a new start, LOCKGAIN after the relock; manual start the same | pass |
| DR3: band 40's top at 0, ±0.1, ±0.2, ±0.25% from the N = 10 target, detector offsets ±8 and ±32 ps (28 cases) | lock within 2 µs, cal_fail and lol low, settled error within 10 ps, 40 good updates at lock (the reset count), every trial settled | all pass, lock 413 to 426 ns at ±8 ps and 618 to 634 ns at ±32 ps, settled error 0.4 to 2.0 ps (commit 9f1b0fe) |
| DR7: band 0's top 1% above and below the N = 15 target, band 127's bottom 1% below and above the N = 8 target | the two reachable ones lock at band 0 and 127 after 15 races, the others set cal_fail within 110 ns with the PFD off | pass, lock 426 ns, cal_fail 106 ns |
| DR10: targets at fine 85.3 and (after a band step over a 4.25% coarse step) 42.4, N = 8, 10 and 15 | searched band and fine exact, 14 and 21 races, every trial settled | pass, lock 413 and 502 ns |
| DR12 drift: table ramped so that the code pins at 127 and the phase drifts 1 ps a cycle | lol low until the code pins, the window kept after the tap rule clears locked, lol set at the fourth miss, relock with lol kept until written 1 | pass |
| DR12 slip: 130 ps phase step in lock, LOCKCFG at 6 misses and 32 updates | lol at the sixth miss, relock after 32 good updates, lol cleared by a write | pass |
| DR4: a reload 65 fine LSB (about 3%) off the N = 15 target, the set holding the reset pairs | at least one cycle slipped in the pull-in, lock with cal_fail low, then lol low and the window on | pass, two cycles slipped, lock 1312 ns (commit 9f1b0fe) |
| DR4, restart offset: the same reload | the same | pass, two cycles slipped, lock 1315 ns (commit 9f1b0fe) |
| DR4 margin, restart offset: the same reload from every third fine code from 10 to 52 (33 to 75 LSB, 1.5 to 3.5% off) | lock with cal_fail and lol low | pass, 0 to 3 cycles slipped (none from fine 43 on), lock 768 to 2237 ns (56% of the time-out, from fine 13; commit 9f1b0fe) |
| DR13: all eight sets written through SET_INDEX and the data registers (eight different GAIN and LOCKGAIN words), read back in reverse order, and reloaded against their own tables (N = 8 to 15) | read-back, lock within 1 µs, band, N, GAIN and LOCKGAIN from the set, every update at the set's pairs and s(N), one arm and no race | pass, lock 230 ns |
| store after a search, then a reload of that set | stored band, fine, ratio, GAIN and LOCKGAIN (written just before the store), lock within 1 µs at the stored N | pass |
| target 10% above band 0 at N = 15, then a search in range | cal_fail within 1 µs, locked, lol, busy and the PFD low, every register but CTRL, STATUS and CODES unchanged; the next search locks | pass, cal_fail 106 ns |
| reload 7 LSB short of the target at the fine end | cal_fail after 64 saturated updates, before the time-out | pass, 243 ns |
| 30 ps peak reference jitter | cal_fail at the 4 µs time-out | pass, 4000 ns |
| refused writes: RATIO 7 and 16, SET_RATIO 0, LOCKCFG 0, CTRL mode 3, a reload of an empty set | register unchanged, STATUS refused set and cleared by a write, no start | pass |
| DR19 set index: SET_INDEX 8 and then 15 written with set 2 selected, then SET_CODES | refused set, every other register unchanged, index still 2, the SET_CODES write in set 2 only (sets 0 and 7 unchanged and empty) | pass |
| DR19 lowered counts: a reload at N = 10 with LOCKCFG 0x0F40, lowered to 0x0F14 at 42 good updates; then a 130 ps slip, LOCKCFG lowered to 0x0414 at 10 misses | lock at the edge after the write (43 good updates), `lol` at the edge after the write (11 misses), relock after 20 good updates | pass |
| DR19 window misses: a search at N = 10 with LOCKCFG at its reset value (loss-of-lock count 4); in lock, the window read as a miss one cycle in three for 120 cycles, three cycles in four for 40, then four cycles in a row | through the first two patterns (40 and 30 misses, longest runs 1 and 3) lol low and `locked` and the window kept; `lol` at the edge after the fourth miss in a row, with `locked` and `fd_mode` cleared; relock with `lol` kept | pass, `lol` at the fourth edge after the first of the four misses |
| DR19 proportional term: every PI update of every case | the code word against clamp(I − Kp·d) from the register words and s(N), beside the integrator | pass, 23559 updates on GAIN and 5351 on LOCKGAIN |
| DR19 restart offset: a search at N = 10 (target at band 45, fine 70.4), and a reload at N = 10 of band 40 and fine 70 with the reset pairs and the target at fine 70.5 | first compared error beyond the TDC's 16 taps (within 2 ps of the offset for the reload), that reading still unknown at its update's edge and not taken (DR36), lock within 2 µs and 1 µs, cal_fail and lol low, settled error within 10 ps, 40 good updates at lock | pass, first compared error 347.4 and 347.5 ps; search lock 502 ns (336 ns with a 10 ps landing), reload lock 320 ns (commit 9f1b0fe) |
| slip beyond the TDC's range in lock: a search at N = 10, then a 300 ps phase step (run last) | no update takes a TDC reading not settled within the 450 ps input delay (`slip_settle_failures`) | known miss (commit 5d6110d, 1224 checks): 1 update takes the unsettled reading, since the reading that changes with fb beyond the range settles after the input delay (failure note on the first reading after a restart; row `logic_slip_settle` open) |
| DR23 write checks: each checked field (CTRL enable, mode and set, RATIO, the two LOCKCFG counts, SET_INDEX, SET_RATIO) at its lowest and highest legal value, the first illegal value on each side, each bit alone and, where the whole word is compared, every higher bit added to the lowest and to the highest legal value, with the other fields at their lowest and then at their highest legal values and the ignored bits set; a refused CTRL word again with start and store | refused flag set exactly for the illegal words; every register and the four words of every set read back, unchanged after a refused write, changed only as written after a taken one | pass, 160 writes |
| DR23 reload of an empty set: for each set, a reset with every other set written and a full set selected; a reload of the empty set, the same with store and the ignored bits set, a start without enable, then a reload of a full set | both reloads of the empty set refused with every register unchanged, the write without enable taken with no start, the full set's reload taken | pass |
| DR19 reload of an empty set: after a reset, set 0 written (band 90, fine 20, GAIN 0x246A, N = 12, LOCKGAIN 0x9719) and named by SET_INDEX and by CTRL's set field; a reload of each of sets 1 to 7 with the loop stopped, then a reload of set 5 in lock after a search | refused set, every register unchanged, no arm, band and N not set 0's; in lock, `locked`, the window, the PFD and the band kept over 100 cycles | pass |
| reset | no unknown output bit after reset; LOCKGAIN and SET_LOCKGAIN back at 0x141A after a second reset | 0 unknown bits |

Slips planted in a copy of the controller were each caught by the logic bench. With the fine trials sent through the sigma-delta, which is the failing case of DR10, the search for a target at fine 85.3 ended at 96 at N = 8 and 10, and trials moved inside their races at every N. The others were `fd_mode` following `locked` (DR12 drift), no end-code failure (both DR7 failing tables), no band step (DR10 at 42.4), loss of lock one miss early (both DR12 cases), lock one update late, the set's gain not reloaded, a 3.2 µs time-out, and refused writes not flagged. The others for the gains were s(13) at 16 instead of 12, LOCKGAIN never selected, a reload that leaves LOCKGAIN, and a store that leaves SET_LOCKGAIN (14, 19, 13 and 1 failed checks). The swapped PI sign in `rtl/faults/loop_sign.patch` fails 42 unit checks, 16 loop checks and 307 logic checks (commit 3ca073f). The DR19 faults (an index of 8 to 15 kept to bits 2:0 and counts compared with =), planted in a copy by pytest `tests/test_rtl_unit.py`, fail 69 checks (commit 3ca073f), 17 in the DR19 cases and 52 in the DR23 SET_INDEX case: set 0 and set 7 overwritten, lock after 276 good updates instead of 43, `lol` at the 20th miss instead of the 11th, and every SET_INDEX word above 7 taken.

The two write-check slips of DR23 are planted in a copy by pytest `tests/test_rtl_unit.py` from `tests/cases/logic/`. Each passes the bench without the DR23 cases (615 checks, 0 failed) and fails it with them (commit 96f70ea, and the same counts at commit 3ca073f). RATIO and SET_RATIO checked on bits 3:0 alone take each of the 48 words past the field's width (96 failed checks), and LOCKCFG refused only when both counts are zero takes the four words with one count zero (8 failed checks).

The slips that the DR19 cases must catch are planted in a copy by pytest `tests/test_rtl_unit.py` from `tests/cases/logic/` (commit 3ca073f, 1213 checks each; the last two rows commit 43e4e0a, 1218 checks):

| Slip | Failed checks | Caught by |
|---|---|---|
| a reload's empty check reads the set that SET_INDEX selects | 69 | every DR19 reload of an empty set (37) and every DR23 reload of an empty set (32) |
| a cycle in the window does not clear the miss count | 10 | DR19 window misses: `lol` at the fourth miss of one in three |
| `lol` one miss after the count | 7 | DR19 window misses: no `lol` after four in a row; DR12 drift and slip (one miss late) |
| Kp shift one more than the field | 34 | the code check from the first case on (25), 8 DR4 margin starts that do not lock before the time-out, one DR3 settled error |
| Kp with the sign of d swapped | 270 | the code check from the first case on, and most cases' lock |
| Kp not scaled by s(N) | 25 | the code check alone (25) |
| the bench's restart offset left at the 10 ps landing | 4 | both DR19 restart offset cases: the first compared error, and that reading already settled at its update's edge |
| the loop run from the first compared edge after a restart, as before DR36 | 34 | the DR19 restart offset search, whose first update takes the unsettled reading (`tdc_settle_failures` 1); the unknown stays in the sigma-delta's accumulator, so the reload after it, the DR4 cases with the restart offset and the reload of an empty set in lock fail too |

In none of the three Kp slips does the integrator check fail. The bench before the code check (commit a637a35) passes Kp not scaled by s(N) with 0 failed of 977 and Kp shifted by one with a single failure (a DR3 settled error).

### PI case

The PI case drives `snipe_ctrl` through its registers and TDC inputs and compares every falling edge with a plain model of the equations above (PI filter and sigma-delta), written in the testbench as their arithmetic: integrator, code, d, taps, the word in the half just written, the other half kept and the toggle, and the preset while the loop is stopped. The pair is the one that `fd_mode` names, s(N) the one of RATIO. From seed 38, at each N from 8 to 15, it makes 256 manual starts, one for each GAIN word, whose Kp field takes every mantissa and shift and whose Ki field takes them all in another order, with four updates after each. The preset is above code 127 in half of the starts (the first update lowering in three of four), within one LSB of code 0 in a quarter and anywhere in range otherwise. Then a lock on small readings turns on the window mode, and 256 LOCKGAIN words are written in the running loop in the same way, three updates each. Every reading is random: 0 to 16 taps, clean or with bubbles, either sign. A preset below code 0 cannot be written (MANUAL and MANFRAC are unsigned), so the low side is covered by updates that leave the range below.

The case prints two figures, both held at 0 in the sign-off: `pi_mismatches`, the edges where anything differs from the model, and `pi_uncovered`, the bins not reached (each pair, term, N, mantissa and shift, 8192 bins; each pair, sign, tap count and clean or bubbled reading, 128 bins; and one bin for the paths below). The run of commit 04d60e4 (`benches/logic.py`, Icarus 13.0, the RTL against the case's model):

| Figure | Value |
|---|---|
| falling edges compared, mismatches | 31,300, 0 |
| updates: on GAIN, on LOCKGAIN | 16,888, 6181 |
| lowering updates from above the top code, of them staying above | 751, 390 |
| raising updates from above the top code | 262 |
| updates that leave the range below, lowering and raising from within one update of code 0 | 3027, 2739 |
| updates clamped: integrator at 0 and 127, code at 0 and 127 | 1941, 3576, 3032, 4066 |
| bins missed | 0 |
| CPU, case alone; logic bench with it | 23.8 s; 48.5 s, and 53.2 s in `signoff sim signoff/snipe.toml logic --corner tt` (commit 8ce3caa, the same RTL and benches) |

Slips planted in copies of the PI and its gain units, the first two by pytest `tests/test_rtl_unit.py` from `tests/cases/logic/` (commit 04d60e4):

| Slip | Mismatched edges |
|---|---|
| the code from above the top code without Kp's cut low part | 48 |
| the table of cut low parts at 2·taps for 2·taps + 1 | 1038 |
| seven for six ones of the complemented operands on the sum from the top code | 377 |
| three times the summed high parts one short where Ki's high part is odd | 676 |
| s(14) at 12 for 11 | 2249 |
| bit 20 of three times Ki's high part dropped | 11 |
| three taps in the top group taken as two | 2154 |
| the word from the update while the loop is stopped, in place of the preset | 3861 |

The first two pass every other bench of the logic (unit, closed-loop and logic benches, gain, cross and fractional testbenches: 92, 20, 1213, 15, 12 and 4 checks, 0 failed, commit 04d60e4), as the slips of the SNIPE design review, DR38, did. The compare with the top code moved by one (a sum of exactly 127 taken as above) gives the same codes, since either side then gives 127 − Kp·d for a lowering update and 127 for a raising one, and the case passes it.

### Margin of the DR4 case

The DR4 reload locks in 3008 ns, 992 ns (310 reference cycles) before the 4 µs time-out, so it uses 75% of it. With the restart offset the same start takes 3152 ns (79%). This margin belongs to one start code, not to the logic. The lock time of a reload this far off is a sawtooth in the start code, where each tooth slips one more cycle than the last, the time falls by 200 to 500 ns a code within a tooth, and the first code of each tooth is the slowest. Fine 40 is the first code of the two-slip tooth. In the run of commit b023ab2, whose DR4 margin case took every code from 10 to 52 with the restart offset, fine 39, one code further off, slipped three cycles and locked in 1686 ns, and the teeth peaked at 2896 ns (one slip, fine 48) rising to 3709 ns (six slips, fine 18, 93% of the time-out). The case of commit 3ca073f takes every third code of that range and finds 3690 ns at worst.

The margin is enough for what the case tests. Every start from 1.5 to 3.5% off slips, then locks with `cal_fail` and `lol` low and keeps the window, also with the offset that the circuit gives its restart. It is not a margin for anything more. The peaks climb with the offset, and a slower pull-in moves them past the time-out: with the Kp shift slip, 8 of the 15 starts do not lock before it. A reload this far off is also not a case of the specification, whose reload row is 1 µs from stored codes. The reload of DR17 meets a DCO moved by 0.3% and locks in 0.25 to 0.36 µs in the model bench (design review, DR17). The bench's DCO step, 0.047% a code, is near ff's 0.046% and below tt's 0.075%, so at tt the same 2% is fewer codes and pulls in sooner. A reload several percent off that runs out of time ends at `cal_fail`, and a new search then recovers it, which is what the time-out is for.

The manual start was compared cycle by cycle with the controller of the first loop, both inside the d_cosim harness and driven with the same TDC readings (random, small, bad and saturated stretches) at N = 8, 10, 13 and 15. From the first reference edge on, every harness output (band, fine, n, arm, enable, locked and the debug frame) agreed at every edge of `clk` and `clk_sd`. `fd_mode` differed only after the tap rule cleared `locked`, where the window now stays on. That comparison predates the 10/N scaling and the pair in lock, which change the PI updates at every N but 10 and after the first lock.
