Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the specification and the plan. Each finding below came with a failing case worked by hand or with small loop calculations. Every fix is in the plan, and none eases a limit of the specification. The last column names the run that covers the finding in this project, or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A tuning ratio taken from device speed alone (about 3.6) ignores that the bank, wire and diffusion capacitors follow cscale too. The ff/ss spread at a fixed code is then 2.3, so N = 8 and 9 are lost at ff or N = 14 and 15 at ss, and the bottom band's fine bank leaves about 0.25% overlap against the 1% row.
     - blocks the range rows
     - Capacitance ratio of at least 5 within one corner with parasitics and doubled wires counted, a 7-bit coarse bank with a top step of at most 4.5%, and a fine bank sized at the bottom band.
     - ``dco`` bench at every corner and at wscale 2 (rows range_low, range_high, band_overlap and their wire2 rows), with the end points (band 0 at fine 0 at ss with wscale 2, band 127 at fine 127 at ff) reported in the DCO datasheet.
   * - DR2
     - With a 7-bit integer fine code the proportional step of 0.3 to 0.5 LSB cannot be applied, so the code sits and jumps, giving 4 to 10 ps peak-to-peak TIE at tt and 7 to 15 ps at ss, and an 11 ps TDC step at ss adds about 3 ps of bang-bang cycle.
     - blocks deterministic_jitter
     - First-order sigma-delta on 5 fractional bits clocked at f_dco/4, TDC step of at most 8 ps at ss, loop latency of one reference cycle.
     - ``loop`` bench, transistor run started in lock from the restart fit (dj_pp_ps over its 11 cycles, 0.98, 1.66 and 1.19 ps at tt, ss and ff), and the ``tdc`` bench (step at every corner). The model run started in lock with the table offset swept is not built yet and stands in signoff/pending.
   * - DR3
     - Judging each band at fine 0 (its top) lets a wrong ``fast`` keep a band whose top is 0.2 to 0.5% below the target, so the loop pins at fine 0, never locks, and waits for the 4 us time-out. Even right decisions start up to a coarse step away and pull-in takes 0.7 to 1.2 us.
     - blocks lock_time_search
     - Band search at mid-scale fine, then a binary fine search with the same detector, one band step if the fine search ends at an end code, integrator preset, and a restart on a reference edge when the loop closes.
     - ``logic`` bench: band tops at 0, +/-0.1, +/-0.2 and +/-0.25% from the target with detector offsets of +/-8 and +/-32 ps, 28 cases, each locking within 2 us (560 to 1085 ns) with cal_fail low. The model-bench cases come with the model bench and stand in signoff/pending.
   * - DR4
     - In lock the half-rate race kept the divider replica in the reference path while the retimed feedback has no divider delay (50 to 100 ps apparent advance, beyond W = 40 ps), and one odd cycle slip during pull-in put the half-rate toggles in antiphase, so loss of lock fired while locked.
     - blocks loss of lock and logic_bench
     - Window mode: the early and late sense flops sample the level of ``fb`` at ref - W and ref + W at full rate, with no replica and no half-rate state.
     - Transistor half: ``window`` bench at every corner with fb at 0, +/-30 and +/-50 ps. Logic half: ``logic`` bench, lol low through every start (also the pull-ins from about 1% off that the +/-32 ps detector offsets leave), and a forced slip in lock setting lol, which stays set after the relock until it is cleared. A reload about 2% off the target at N = 15 slips one cycle in its pull-in and locks with lol low.
   * - DR5
     - A detector bench fed from a stand-in source started on the reference edge misses the release path (release flop, hold driver, hold device, ring start: 25 to 65 ps), which reads a DCO 1% fast as slow. The stand-in is also an ideal source in place of an analog block.
     - blocks detector_sign
     - Replicas of the release path and the divider's clock-to-output on the race's reference side, start offset of at most 8 ps, and a detector bench that holds the real DCO released by the detector's own hold.
     - ``detector`` bench at every corner, N = 8 and 15, both signs, codes at +/-1.00% from the DCO measured by the bench, with the start offset printed beside wrong_signs.
   * - DR6
     - One hold device on one node drives the ring into the state where each stage's outputs are equal, a DC point of the free ring, so nothing moves on release, every race reads slow and the search walks to an end code.
     - blocks the search on transistors
     - Differential hold pair on stage 1 (one node to vss, its partner to vdd), matched dummy pairs on the other stages, restart one reference cycle before hold while the ring runs, both released on the same reference edge, and the divider tapped eight stage delays after stage 1.
     - ``release`` bench (dco, divider, retime, freqdet on transistors) at every corner, at bands 0 and 127 and those for N = 8 and 15: eight phases in order within one period, and the N-th tap edge within 8 ps of N T.
   * - DR7
     - A binary search never races its end codes, so a reachable band 0 at ss and N = 15 could set cal_fail, an unreachable target could run to the time-out, and a target inside band 127 at ff and N = 8 set cal_fail.
     - degrades margin at the range ends
     - When every decision went the same way, race once more at the end code and set cal_fail only if it still asks to go further.
     - ``logic`` bench with the four DCO tables (band 0's top 1% above and below the N = 15 target, band 127's bottom 1% below and above the N = 8 target): two lock, two set cal_fail 106 ns after the start.
   * - DR8
     - The loop's slow pole (tau of 80 to 115 ns) left a 60 ps start error at 7 to 11 ps after a 120 ns run, and a settled transistor run of 350 ns costs about 97 minutes a corner.
     - puts CI at risk
     - The two-run form of the specification: a settling run with the fitted behavioural oscillator and dividers around the transistor pfd_tdc, retime and freqdet, then the whole transistor deck started in lock, with the DCO word and the restart offset measured on the transistor deck itself.
     - ``loop`` bench at every corner: settling run of 110 ns, a restart fit of two reference cycles on the whole transistor deck, and two transistor runs of 10 cycles side by side (one plain, one with the 40 ps step from its first cycle), printing the device count, the CPU time of each run and the longest chain of runs. The CPU time of every bench is in the README.

Second review
-------------

A second round, after the first loop had been built and run, read the specification, the plan and the built tree. Its findings DR9 to DR13 and three cases from a separate reading of the plan (C1 to C3) are below, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR9
     - The race is balanced because the divider skips the first ph0 edge after a release; counting that edge so that the loop starts near lock would make fb_div one DCO period early in every race, so every trial reads fast and the search aims 11% off.
     - blocks detector_sign and lock_time_search
     - The restarts for a race and the restart that closes the loop are not the same: the race keeps the skipped edge, and the closing restart must land the first compared fb edge within 20 ps of its reference edge at every N and corner.
     - Race half: ``detector`` bench at every corner (the divider still skips the first edge, and the race is balanced at tt). Closing half: not in the netlist yet. A design of it (freqdet drops the divider's restart while the ring is still parked on a closing restart, the retime moves to ph0 and the loop reference passes a replica of the release, hold and divider path) gave first compared fb edges of +13.45, +8.87 and +2.75 ps at N = 8, 10 and 15 at tt and +6.33, +2.06 and -2.96 ps at ss on transistors (release bench, commit 7b7f8af, kept in the history but not in the tree); its release bench took four times the CPU and stopped at ff on a small time step, and the loop and detector benches were not rerun on it. Today the closing restart still lands fb about 343 ps late at tt (loop bench, restart fit), the loop bench moves the reference by the measured offset to start in lock, and the lock-time model shows the closing restart's pull-in (270 to 400 ps) setting the lock time. The release bench's row of the loop's restart offset comes with the fix.
   * - DR10
     - Fine-search trial codes sent through the sigma-delta on clk_sd, which stops while the ring is held, land inside the race, so a target at fine 85 ends the search about 11 LSB off.
     - degrades lock_time_search and cal_fail
     - During a search the fine bits come straight from a reference-domain register, set one edge before the hold.
     - ``logic`` bench, clk_sd stopped while held: targets at fine 85.3 and 42.4 (the latter after a band step) at N = 8, 10 and 15, searched codes exact and no code moving between a hold and its race's end in any case. The model's search comes with the model bench.
   * - DR11
     - In lock the error stays within about one tap, so the TDC acts as a sign detector whose gain, sqrt(2/pi)/sigma, is 1.5 to 3 times the linear model's at a sigma of 1 to 1.5 ps, and the locked loop runs at 16 to 39 MHz with up to 3.6 dB of peaking.
     - blocks bandwidth_typical, bandwidth_max, peaking, integrated_jitter
     - Bandwidth and peaking from the reference-cycle model with the measured TDC staircase, the quantized gains, the latency at each N and clk_sd phase and the noise sources injected from fixed seeds, iterated until sigma and the transfer agree; gains chosen for the loop in lock.
     - ``model`` bench (``make model``), run standalone and not yet in the sign-off. With the single pair and the measured noise (commit 9152272, tt) it gave 20.02 MHz at N = 10 and 31.93 MHz worst, as the finding predicts. The logic now runs a second pair (LOCKGAIN, Kp 11/2^7, Ki 1/2^9 at reset) from the first lock until lol or a new start, with both pairs scaled by 10/N: 10.24 MHz at N = 10, 11.42 MHz worst (N = 11), 0.99 dB, 0.733 ps at tt (commit 79d5bec); 13.38 MHz worst, 0.94 dB, 1.101 ps at ss (commit 240d468), model figures. The ``logic`` bench checks the switch at lock, lol and start and the scaling at every N. ff is not run yet; the rows stand in signoff/pending until the bench is in the sign-off.
   * - DR12
     - locked clears at about 17 to 20 ps and the window followed it, so a drift under 5.5 ps a cycle passed W unwatched and lol never set.
     - blocks loss of lock and logic_bench
     - The window mode stays on from the first lock until lol or a new start, and the window alone decides lol.
     - ``logic`` bench: a drift of 1 ps a cycle with the fine code pinned at 127 sets lol at the fourth miss after the tap rule has cleared locked, and a forced slip sets it with LOCKCFG at six misses.
   * - DR13
     - A code set of 34 bits does not fit one 16-bit register, so it can be neither read back nor preloaded.
     - blocks the register block
     - SET_INDEX selects a set, and SET_CODES, SET_GAIN and SET_RATIO read and write it.
     - ``logic`` bench: all eight sets written, read back in reverse order and reloaded against their own DCO tables at N = 8 to 15 (lock in 227 ns, one restart, no race), and a store after a search reloaded.
   * - C1
     - At N = 8 a reference cycle holds two ``clk_sd`` periods, and a toggle through a two-flop synchroniser is caught two to three periods after launch, so a single holding register could be read while the next word is written, and 63 to 64 could be taken as 127. The crossing also adds 2 to 3 ``clk_sd`` periods to the loop's latency.
     - degrades deterministic_jitter and peaking
     - Held already in the first loop: each word is written into its own half of a ping-pong buffer and stays there for two reference cycles. The loop model takes the latency as half a reference cycle plus 2.5 ``clk_sd`` periods at each N, and the model bench runs every clk_sd phase that gives a distinct run at each N and takes the worst.
     - Icarus case ``snipe_cross_tb`` (pytest ``test_rtl_cases``): ``clk_sd`` 0.1% off N/4 so that its phase sweeps every offset, words with every bit flipping, at N = 8 and 15. No word is wrong, the half read has been stable 3.2 ns (N = 8) and 1.7 ns (N = 15) before the read and is not rewritten for 1.6 and 3.8 ns after it, and the latency spans 2.00 to 3.00 ``clk_sd`` periods with a mean of 2.50, as the model has it. A single holding register, planted in a copy, fails at N = 8 with 847 wrong words.
   * - C2
     - Five fractional bits cannot hold an integral gain of about 0.005 LSB a cycle, so Ki·d truncates to zero for small errors and the integrator ignores errors of up to two taps.
     - blocks peaking and lock
     - Held already in the first loop: the integrator and both gain products keep 15 fractional bits, and only the word to the sigma-delta is cut to 5.
     - Icarus case ``snipe_frac_tb`` (pytest ``test_rtl_cases``): with Ki = 3/2^10, 200 cycles of d = +1 and of d = -1 move the integrator by exactly 19200/32768 LSB each way. A copy with the product cut to 5 fractional bits fails both.
   * - C3
     - The same fault as DR11: at ss the settled error gives d = +/-1 only, and the sign decision's gain moves the crossover from about 9 to 27 MHz.
     - blocks bandwidth and peaking
     - As DR11.
     - As DR11: at ss the model bench with the pair in lock gives 13.38 MHz worst over N and 0.94 dB (commit 240d468, model, sigma 1.94 ps at N = 10); ff is not run yet.

Third review
------------

A third round, after the logic and the model were built, read the logic and its bench, reran the model bench, ran the detector at two more ratios and timed a clean-clone CI run. Its findings are DR14 to DR21; the row of each comes with its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR14
     - The model bench's sinusoidal probe was as large as the error's sigma, which includes the probe's own tracking error, so the sign detector's gain fell and the bench read 10.3 MHz at tt and N = 10. Fixed probes of 0.4 and 0.2 ps give 18.0 to 20.8 MHz, outside the 8 to 12 MHz row, and the pair in lock was chosen with the same measurement.
     - blocks bandwidth_typical
     - A fixed probe of at most a quarter of the no-probe sigma, averaged over enough cycles and seeds, sigma printed without the probe, the pair in lock chosen again, and the bandwidth also printed with the DCO's noise power halved and doubled.
     - Done. ``model`` bench in the clean-clone ``.ci/run`` of commit 544e465 at tt, ss and ff (model), with the figures of its ``signoff sim`` runs on commit c703bd0 to the printed digit: the probe is σ/4 of each N and phase's unprobed σ over 4 noise streams, and σ/8 at N = 10 over 16 streams agrees within 1.6, 2.9 and 6.1% at tt, ss and ff. LOCKGAIN 0x141A, chosen at tt with this transfer, gives 10.32 MHz at N = 10 and tt, a worst bandwidth of 13.09 MHz (ss, N = 12) and a worst peaking of 1.12 dB; σ without the probe is 0.906 ps at tt. With the DCO's noise halved and doubled the tt bandwidth is 18.78 and 5.42 MHz, so no word keeps 8 to 12 MHz over that range (failure note on the DCO noise range).
   * - DR15
     - The loop bench and the lock-time model design Kp and Ki at each corner from that corner's own fine and TDC steps, while a chip has one set of register words, so the transistor runs judge a loop that no chip has.
     - blocks lock_transistors, deterministic_jitter and model_agreement as evidence for the product
     - One gain plan, the logic's reset GAIN and LOCKGAIN words scaled by 10/N in the logic, used unchanged by every bench at every corner.
     - Done. The reset words are GAIN 0x347A and LOCKGAIN 0x141A, the same at every corner in every bench, and every bench prints the words it ran. The model bench and its lock runs write no gain, and the logic bench runs the reset words (977 checks, 0 failed, in the run of 544e465). The loop bench writes LOCKGAIN's word into both registers for its transistor run, which starts in lock; its settling run starts 40 ps off, outside the logic's lock rule, writes no gain and runs GAIN to the logic's lock and LOCKGAIN from it, with the loop model switching at the same rule (failure note on the loop bench's CPU, attempts 23 to 27: each word alone left one corner's settling run near 150 to 200 cycles). ``loop`` bench in the clean-clone ``.ci/run`` of commit 544e465 (transistors, the settling run on the model oscillator): every settling run settled at its first length (52, 88 and 100 cycles at tt, ss and ff; ``locked`` set at cycles 72 and 79 at ss and ff against the model's 71 and 78), ``locked`` is 1 at every corner, ``dj_pp_ps`` 2.14, 3.20 and 1.65 ps and ``agreement_pct`` 2.2, 11.8 and 1.8.
   * - DR16
     - ``agreement_pct`` compares the transistor step run with the Python reference-cycle model, not with the ngspice behavioural loop that gives the lock times.
     - degrades model_agreement
     - The same 40 ps step in the ngspice behavioural model with the same fit, gains and start, the Python figure printed beside it.
     - Done. The loop bench runs the transistor run's 40 ps step on the lock-time models (``snipe_lock_osc``, ``snipe_lock_pfd_tdc``, ``snipe_ctrl`` through d_cosim) with the bench's block fits and the same register words, started in lock from a restart fit of its own, as the transistor run is from its own (commits 90b07c8 and 3021693; failure note on the behavioural step run). ``agreement_pct`` takes each run's held cycles' line off its own errors, and the Python figure is printed beside it as ``agreement_python_pct``. ``loop`` bench in the clean-clone ``.ci/run`` of commit 8a4eb11 (transistors against the behavioural model): ``agreement_pct`` 2.6, 4.1 and 1.4% at tt, ss and ff (raw 5.5, 4.3 and 4.5%), ``agreement_python_pct`` 3.2, 5.1 and 1.4%. Started from the transistor run's offset instead, the behavioural run began 27.4 ps late at ss and gave 28.7% there.
   * - DR17
     - The lock-time runs race with no start offset, while the detector bench measures 6.3 ps at tt and 21.1 ps at ss, and a reload never meets a DCO that has moved since its store.
     - degrades lock_time_search and lock_time_reload
     - Race with the start offset that the model bench measures at its corner, and reload into a DCO table moved by 0.3%, which must lock within 1 us.
     - Done. ``model`` bench in the clean-clone ``.ci/run`` of commit 544e465 at tt, ss and ff (model on transistor fits), as in its ``signoff sim`` runs on commit c703bd0: the start offset measured in one transistor race at the N = 10 band is +0.36, −16.82 and +9.25 ps at tt, ss and ff; N = 10 races with it and N = 8 and 15 with both signs of its size; every set is reloaded into the table as stored and moved by × 1.003 and × 0.997. ``lock_search_us`` is 0.435, 0.458 and 0.518 µs and ``lock_reload_us`` 0.253, 0.250 and 0.362 µs. Open: the offset's size is not measured at the bands of N = 8 and 15, where the detector bench finds it 5 to 6 ps at tt.
   * - DR18
     - The noise budget has no source for the sigma-delta's quantization or the limit cycle, takes the ring's device noise from two bias points an edge, leaves out the bank switches and draws the reference's 100 fs white once a cycle.
     - degrades integrated_jitter
     - The sigma-delta and the limit cycle in the budget (or the jitter from the model's own noisy run), the ring's noise coefficient shown to converge against 32 and 64 bias points, the bank switches included, the reference stated as a floor or an integrated figure.
     - Done. ``model`` bench in the clean-clone ``.ci/run`` of commit 544e465 at tt, ss and ff (estimate from transistor runs), as in its ``signoff sim`` runs on commit c703bd0: the sigma-delta is a source of its own (0.287 ps open loop at tt, through 1 − H), the limit cycle is inside the TDC residual's spectrum from the model's run without the probe, the bank switches are in the ring's ``.noise`` (2.5e-18 of 3.8e-17 s at tt), the reference is a −157.1 dBc/Hz floor, and the ring's coefficient moves 0.30% from 16 to 32 bias points and 0.24% from 32 to 64 at tt. ``jitter_rms_ps`` is 0.884, 1.349 and 0.627 ps at tt, ss and ff, and the model's own noisy run gives 0.903, 1.384 and 0.643 ps. The ring's figure of merit, −160.6 dBc/Hz at tt, stays better than rings usually reach; its cause is not traced (Noise budget).
   * - DR19
     - A SET_INDEX write of 8 to 15 kept bits 2:0 and was not refused, so writing 9 and then SET_CODES overwrote set 1. The lock and loss-of-lock counters compared with ``==`` against LOCKCFG, so a lock count lowered below a running one gave lock after 273 updates instead of 42, and ``lol`` could come 16 cycles late. The logic bench tried only four bad writes, reloaded an empty set only at index 0 with set 0 also empty, had no intermittent window misses, checked the integrator but not the proportional path, and closed with an ideal restart where the circuit lands 343 ps late.
     - degrades the register block and loss of lock
     - Refuse out-of-range indices with the status bit, compare counts with ``>=``, and a bench case for each (indices 8 and 15, an empty set at a non-zero index with set 0 full, misses one cycle in three, the proportional term checked every update, the circuit's measured restart offset).
     - The two repairs are in (commit 417b608). ``logic`` bench (Icarus, RTL, commit 417b608): cases DR19 set index 8 and 15 are refused with the status bit, leave every other register and the index unchanged, and the following SET_CODES write lands in the selected set only; cases DR19 lock count lowered and DR19 lol count lowered give ``locked`` and ``lol`` at the edge after the LOCKCFG write (43 good updates, 11 misses). Against the logic of commit 085d7fd the same cases fail 17 checks (lock after 276 good updates, ``lol`` at the 20th miss), and pytest ``tests/test_rtl_unit.py`` plants those faults in a copy. The other four cases are in too (``logic`` bench, Icarus, RTL, commit 3ca073f, 1213 checks, 0 failed, no miss): reloads of empty sets 1 to 7 with set 0 full are refused with every register kept, also in lock; with LOCKCFG at reset (loss-of-lock count 4) one miss in three and three in four leave ``lol`` low and four in a row set it at the edge after the fourth; every PI update (23,897 on GAIN, 5,350 on LOCKGAIN) is checked against the integrator and the proportional term from the register words and s(N); and the closing case restarts 347.4 ps late, the restart offset of the loop bench at tt in the clean-clone run of 544e465, and locks in 662 ns (search) and 477 ns (reload) at N = 10, against 410 and 227 ns with the ideal restart. pytest ``tests/test_rtl_unit.py`` applies seven slips to copies (empty check on the wrong set, in-window cycle that keeps the miss count, ``lol`` one miss late, Kp shifted, Kp's sign, Kp unscaled, the ideal restart); each fails the new cases, and none of the Kp slips fails the integrator check alone. The clean-clone ``.ci/run`` of commit 8a4eb11 ran the same bench: 1213 checks, 0 failed.
   * - DR20
     - The race's sign comes from a sense flop that decides 12 to 19 ps after its clock at ss, and the start offset there is -20 ps at N = 15, so a feedback edge 12.4 ps late still reads early and N = 15 slow reads fast.
     - blocks detector_sign at ss
     - Decide the race with a symmetric arbiter (the TDC's mutex) and load the reference-side replica as the real release path is loaded, so that the start offset is within 8 ps at ss and ff.
     - Done. The race goes to the TDC's mutex through equal inverter pairs, each output into a reset flop, and every stage of the reference-side replica drives a copy of its original's load, with the replica ring node now a resistor into gate load so that it spreads as the ring's start does (commit 0b1ae7c). ``detector`` bench (schematic, ``signoff sim`` at each corner, commit 0b1ae7c): wrong_signs 0 at tt, ss and ff; start offset 6.01, 6.49 and 6.74 ps at worst (+5.2 to +6.7 ps at N = 8, -4.1 to -6.5 ps at N = 15), against 6.25, 21.05 and 13.46 ps before; the feedback edge 24 to 38 ps from the reference edge at the arbiter in every race. ``detector_sign`` and ``detector_offset`` left signoff/pending. The clean-clone ``.ci/run`` of commit 8a4eb11 printed the same detector figures at every corner, and ran the window, release and loop benches on the changed freqdet: window_errors 0 at every corner, the release rows as before (start_errors 0, 0 and 1, tap error 22.8, 33.8 and 14.0 ps), and the loop locked on transistors at tt, ss and ff.
   * - DR21
     - A clean-clone ``.ci/run`` of commit 085d7fd took 118 minutes of CI's 120 (866.8 CPU-minutes; spec stage 6481 s, faults 454 s), before the model, spacing, power and flow benches and two faults were in, with every bench started at once and 50 processes on 8 cores.
     - puts every CI run at risk
     - A CPU budget for every bench (the architecture, Run time): today's benches at 60% of their CPU, as many runs at once as there are cores with the longest chains first, one transient serving several figures, code searches from a short table, windows and cycle counts cut where a figure is shown unchanged within its tolerance.
     - Done for the total. Every bench prints ``cpu_s`` and ``cpu_chain_s``, every ngspice run of every bench, the deck benches' included, waits in a machine-wide pool held to the cores with the loop's runs first, the release rows come from the detector's own releases, and ``.ci/run`` prints its own CPU. The clean-clone ``.ci/run`` of commit cf2c148 (README, Run time) took 486 CPU-minutes, against 520 asked for, and 69 minutes (594 and 84 in the run of b2b461f), with every figure of the run of b2b461f but the window's late edge at ff, which moved by one sweep step to the figure of a 1 ps run. Open bench by bench: the loop (4644 and 5764 s at tt and ff, budget 4500; ff chain 2592 s, budget 2400), the detector at ss (1250 s, budget 1200) and the own block benches (1925 to 2119 s a corner, budget 1800; the tdc deck one run of up to 1174 s, chain budget 600).

Fourth review
-------------

A fourth round, after the room in the sign-off, read the change since commit 085d7fd, the loop bench's settling test and its runs at tt, ss and ff in a clean-clone ``.ci/run`` of commit e4aef0a, eleven logic slips kept outside the project, and a bare DCO deck at each corner's lock codes from -40 to 125 °C. Its findings are DR22 to DR25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR22
     - Inside the TDC's first code the integrator moves by Ki an update at most (16 · 3/2^10 = 0.047 LSB at tt, 16 · 5/2^11 = 0.039 LSB at ss), so a bound of 0.05 LSB over 16 updates cannot fail there. The ss settling run of e4aef0a passed while its last 16 errors fell from -2.3 to -8.3 ps, all on one side. DJ read on a grid fitted to the run's own edges hides the frequency error that the start leaves: 2.72, 5.03 and 2.04 ps against the reference's grid at tt, ss and ff, where the fitted grid gave 1.86, 2.41 and 0.64 ps.
     - blocks lock_transistors and deterministic_jitter at ss, degrades model_agreement
     - A settled test that asks for readings of both signs, an error trend under 0.1 ps a cycle, the word's move under 0.05 LSB and every error within 10 ps over the last 16 updates, used by the model's choice of preset and length and by the bench, whose settling run runs once more and twice as long when it has not settled. ``dj_pp_ps`` is the TIE of ph0 against T_ref/N with its mean removed, the fitted figure printed beside it (``dj_fit_pp_ps``).
     - pytest ``tests/test_loop_model.py`` (the one-sided walk at the ss fit and gains with the integrator 0.2 LSB off fails, a limit cycle passes, short, NaN, unequal and one-sided inputs fail) and ``tests/test_loop_bench.py`` (the bench's window on two cases of its own, the two DJ grids told apart by a known period error). ``loop`` bench at ss (``signoff sim`` of commit d9e413c, model oscillator and divider in the settling run, transistors in the others): the window ending at cycle 36 fails (trend -0.21 ps a cycle), every window from cycle 40 passes, 56 cycles, mean +0.22 ps, ``locked`` 1, ``dj_pp_ps`` 3.84 (fitted 2.10), ``agreement_pct`` 16.1. In the clean-clone ``.ci/run`` of commit 17bb103 every settling run passed at its first length (52, 56 and 52 cycles at tt, ss and ff), ``locked`` is 1 at every corner, ``dj_pp_ps`` 2.97, 3.84 and 2.66 ps (fitted 1.49, 2.10 and 0.76) and ``agreement_pct`` 6.6, 16.1 and 5.1 (README, Results).
   * - DR23
     - Two slips of the write checks (fewer bits checked than the field holds, and a word of two counts refused only when both are zero) left the logic bench at 0 failures, since it wrote a handful of bad values per register.
     - degrades the register block
     - For every checked register, each field's bounds, a value past the field's width whose low bits are legal, and each field out of range alone with the others legal, with every register and set read back after each write.
     - ``logic`` bench (Icarus, RTL, commit 96f70ea): 977 checks, 0 failed, no miss. pytest ``tests/test_rtl_unit.py`` applies each slip to a copy from ``tests/cases/logic/`` and expects the misses of the fields that it touches and the failures that name the words it takes (96 and 8 failed checks in the run of 96f70ea).
   * - DR24
     - The searches run once, at start, and the loop then tracks with the fine bank alone. In a bare DCO deck the ff chip calibrated at -40 °C runs out of fine range near -11 °C, and the ss chip calibrated at 125 °C near 65 °C.
     - a lane clock drops as the die warms or cools
     - First, measure and state the swing that one calibration holds; then, once the specification is built, a tracking mode that steps the band by one when the fine code nears an end.
     - ``make temperature`` (``scripts/dco_temperature.py``, commit 19b2e19, transistors with the dco bench's loads; the DCO page): one calibration holds 25.7, 26.8 and 55.7 °C of warming at ff (N = 8, 10, 15), and from 11.6 °C at ss and -9.1 to 98.6 °C at tt for N = 8. The architecture's budget is missed at every corner; the tracking mode is not built and stays open.
   * - DR25
     - A clean-clone ``.ci/run`` of e4aef0a took 88 minutes and 615 CPU-minutes on a slower machine of the same kind, against 69 minutes and 482 CPU-minutes on another, so the whole specification would end near 120 minutes there.
     - puts CI at risk once the last benches come in
     - Budget in CPU seconds as the slower machine counts them (the architecture, Run time), with today's benches at about 75% of their CPU there.
     - Open. The benches are not yet brought to that budget. In the clean-clone ``.ci/run`` of commit 544e465, with the model bench in, the whole run took 105.5 minutes and 754 CPU-minutes; the loop took 6263, 6590 and 8358 s at tt, ss and ff against 4000 s, the tdc deck up to 1644 s in one run, and the divider deck about half its CPU of e4aef0a (README, Run time; failure notes on the loop bench's CPU and on the block decks' CPU). The clean-clone run of 8a4eb11 took 66.6 minutes and 383 CPU-minutes on a faster machine, where the decks that did not change took 0.42 of their CPU in the run of 544e465; the loop took 3161, 5341 and 4217 s there. In the clean-clone ``.ci/run`` of commit cdb994f, on the slowest machine of this kind seen yet (yardstick 50.4 s against 40.6 s on the slower machine), the benches took 38,302 s in the slower machine's seconds (943 yardstick units), and at tt the benches of e4aef0a took 0.92 of their CPU there, against the 0.75 asked, and the loop 1.05, against 0.65, since its settling run now runs on past the lock (DR26); ``make check`` took 115.8 minutes there (README, Run time). The clean-clone ``.ci/run`` of commit 7dbe534, on a machine whose yardstick took 34.7 s alone but whose benches took about 52,300 s of CPU under the sign-off's load, took 124.3 minutes and ended SIGNOFF FAIL on a pool time-out of the dco bench at tt, the order of commit c7bdc22, since taken back; there the benches of e4aef0a, run at tt on the same machine as development runs, gave the loop 1.59 times its CPU of e4aef0a, and the window and cosim decks, nearly unchanged, 1.54 and 1.59 (README, Run time). The clean-clone ``.ci/run`` of commit 84dd071 (the same benches) took 123.5 minutes and 878 CPU-minutes and ended SIGNOFF OPEN, with the benches at 49,850 s of CPU (1360 yardstick units, yardstick 36.6 s) and the loop at 8644, 7203 and 9534 s (README, Run time). The loop cannot reach 0.65 with its present decks (failure note on the loop bench's CPU, the floor and attempts 32 and 33). Still open.

Fifth review
------------

A fifth round, after the settled test, the gain plan and lock on transistors at every corner, read the change since commit e4aef0a against a clean-clone ``.ci/run`` of commit 6d0f16f (78 min 58 s, 437 CPU-minutes, SIGNOFF OPEN), eleven logic slips kept outside the project, the detector bench at two ratios between 8 and 15 at ss and ff, and short sensitivity runs and a synthesis of the parts still to be built. Its findings are DR26 to DR34; DR30 to DR34 concerned parts that were not built then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR26
     - The ss settling run of 88 cycles failed its settled test only because the window (cycles 68 to 84) held the logic's switch from GAIN to LOCKGAIN at cycle 72 (trend 0.197 ps a cycle), and the bench then ran a second run of 180 cycles from the start, 2698 s of CPU. That chain set CI's wall time: for the last 25 minutes one core ran.
     - puts every landing at risk on a slower machine
     - The first length comes from the loop model's lock cycle, the window and the update latency with a margin, so that the window lies after the switch; a run that has not settled goes on only by what it lacks; the window's cycles are printed with its figures.
     - ``loop`` bench in the clean-clone ``.ci/run`` of commit cdb994f (transistors, the settling run on the model oscillator): every settling run settled at its first length, 104, 100 and 104 cycles at tt, ss and ff, with ``locked`` from cycles 75, 72 and 79 and the window on compared cycles 85 to 100, 81 to 96 and 85 to 100, wholly after the switch; no second run. The ss loop chain took 3416 s there (2752 s in the slower machine's seconds). pytest ``tests/test_loop_bench.py`` and ``tests/test_loop_model.py``: a lock at cycle 71 gives 100 cycles and one at 75 gives 104, a lock that never comes and garbled inputs fail, and both kinds of second run get their lengths. Still open: the loop's chain at ff, 4273 s in the slower machine's seconds, is 7% over its 4000 s (README, Run time).
   * - DR27
     - The tdc deck, unchanged from e4aef0a to 6d0f16f, took 1422, 1175, 567 and 657 s at tt on four machines of this kind, so a CPU budget in seconds cannot be judged from one run.
     - CPU budgets in seconds mislead
     - A fixed yardstick deck runs first and prints its CPU; every bench prints its CPU and chain in yardstick units as well, and the budget is kept in the slowest machine's seconds.
     - ``make yardstick`` (a fixed ring of 15 kit inverters) runs first in ``make check``. Its CPU on the slower machine, 40.6 s, comes from its ratio to the tdc bench of 6d0f16f at tt on one machine (46.2 s against 1615 s, with that machine's speed drifting by about a fifth). Every bench prints ``cpu_yu`` and ``cpu_chain_yu``, and CI prints the table of ``scripts/run_time.py`` (pytest ``tests/test_yardstick.py``, ``tests/test_run_time.py``). In the clean-clone ``.ci/run`` of commit cdb994f the yardstick took 50.4 s and the benches 943 yardstick units, 38,302 s in the slower machine's seconds; the budgets of the loop and of the own block benches at ff are still missed (README, Run time).
   * - DR28
     - In lock the TDC acts as a sign detector whose gain is √(2/π)/σ, so the bandwidth follows the DCO's noise estimate: 10.32 MHz at tt, 18.78 MHz with that noise halved and 5.42 MHz with it doubled, outside 8 to 12 MHz both ways.
     - degrades bandwidth_typical
     - After the specification is built, a bandwidth-holding mode in the logic; until then the datasheet states the bandwidth's dependence on the noise.
     - Open. The model bench prints the bandwidth with the noise halved and doubled at every corner (README, Results); the holding mode is not built.
   * - DR29
     - At ratios between 8 and 15 at ss the detector's code search for a DCO 0.90 to 1.00% off ended 0.002% outside that window or found no code, and the bench failed; the fine step there is about as wide as the window.
     - degrades detector_sign as evidence for the ratios between the ends
     - The search settles on a code at every N from 8 to 15 at every corner, and a make target runs the detector at every N at one corner, its result recorded.
     - ``make detector-ratios`` at ss (schematic, commit 12d02ff): all 16 cases at N = 8 to 15 read the right sign, with start offsets of +3.96 to −6.49 ps, and the window reached in only at N = 13 fast (0.83 to 1.00%). In the clean-clone ``.ci/run`` of commit cdb994f the sign-off's N = 8 and 15 raced the same codes with the same figures at every corner. pytest ``tests/test_detector_search.py``. tt and ff were not run at every N (the frequency detector page, Every divide ratio).
   * - DR30
     - Each phbuf chain's 3-fin input stage (15.6 mV at σ = 27 mV/√nfin) sees a ring edge of about 20 mV/ps, so the chain's delay σ is 1.25 to 1.84 ps and the median worst spacing error over ten seeds 4.6 to 6.7 ps against 3 and 5 ps.
     - blocks spacing_high and spacing_low, both wire settings
     - Size the chain for mismatch, first stage first, to a σ near 0.55 ps; rerun range, overlap and power with the larger load; the spacing bench judges rising edges from about 2.5 ns after the release.
     - Open. The spacing bench is built (``benches/spacing.py``, ``make spacing``), outside the sign-off for its CPU: in its run of commit 1b83baa (schematic, seeds 1 to 10, rising edges from 2.5 ns after the release) the worst error over seeds is 3.35, 4.50 and 2.75 ps at tt, ss and ff at 4.6875 GHz and 5.09, 5.96 and 4.47 ps at 2.5 GHz, with doubled wires within 0.07 ps of these, and the seed-free runs within 0.03 ps of T/8 (the DCO page, Phase spacing). pytest ``tests/test_spacing.py``. The phase buffers are not resized; in trial runs a chain of 12, 24, 48 and 90 fins gave 2.55 and 3.23 ps at ss (failure note on the phase spacing over mismatch). The rows stay in signoff/pending.
   * - DR31
     - ``snipe_pi`` computes from the TDC inputs and the gain registers into falling-edge flops in half a reference cycle; before placement at the SS Liberty the path arrives at 3357 ps against 1556 ps (slack −1801 ps).
     - blocks slack_setup_slow
     - Close the update at the slow corner with the least added latency, and put the latency into the model, the lock-time model and the logic bench; the flow reads the RTL through slang.
     - The PI registers its gain units beside their words from their next state and sums side by side (commit 75b3ede): the same codes, integrator, words and toggle at every compared edge as commit a7fdc3a over 200,000 random reference cycles in Icarus, the same logic, unit and cosim figures, no added latency (the snipe_ctrl datasheet, PI timing and latency). The flow (``make flow-bench``, outside the sign-off for its 7008 s of CPU) on the tree of e79bb7f with LVT cells and the adders left to ABC (the settings of b0d4211) routes with 0 violations and a worst setup slack of 29.6 ps at the slow and 112.5 ps at the fast Liberty, hold 42.5 and 19.2 ps; with RVT cells it stood at −366 ps after the global route. pytest ``tests/test_flow.py``, ``tests/test_rtl_cases.py``. The five rows stay in signoff/pending while the bench is outside the sign-off.
   * - DR32
     - The model bench fits the fine step over the 32 codes around the lock code, so a tenfold capacitor in fine bits 0 to 4 leaves every model row unchanged, and in bit 5 it can stop the bench at ss.
     - blocks the circuit fault that moves a model row
     - The model takes the loop's gain from the local fine steps that the sigma-delta dithers over at the lock code, and the fault aims at bandwidth_typical at tt.
     - Open: not built (signoff/pending, fault-circuit-model).
   * - DR33
     - A fault reruns its row's bench after the spec stage; the model bench's chain and the flow's come to 16 to 19 minutes of fault stage on the slower machine, against 600 s in the plan.
     - puts CI at risk
     - Each fault aims at a row judged at one corner, and the plan budgets the fault stage at its real chain (1100 s).
     - Open for the new faults, which are not built. CI prints the fault stage's wall time: 152 s in the clean-clone ``.ci/run`` of commit cdb994f, about 120 s in the slower machine's seconds, against 1100 s.
   * - DR34
     - With CORNERS = slow fast the flow reports power only at 0.63 and 0.77 V, 22% low or 39% high against typical.
     - degrades the power row
     - The power bench reads the routed logic at the TT Liberty with the clocks and activity of lock, and says which.
     - The flow bench reads the routed logic at the TT Liberty (LVT, 0.70 V, 25 °C) with its parasitics, ``clk`` at 3200 ps and ``clk_sd`` at 853 ps, and the activity of the last 100 locked cycles of the RTL loop bench's N = 15 case, every register annotated by name: 4.080 mW on the tree of e79bb7f with the settings of b0d4211, the arithmetic's nets at OpenSTA's propagated activity (the snipe_ctrl datasheet, Flow). The power bench is not built (signoff/pending).

Sixth review
------------

A sixth round read a clean-clone ``.ci/run`` of commit 17d1675 and the flow bench beside it. Its findings are DR35 to DR39.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR35
     - The flow takes the TDC as valid 300 ps after the reference edge, but its outputs settle 300 ps after the later edge, so in a pull-in with fb up to the TDC's range late (115.6 ps at ss) they arrive about 416 ps after it, and the routed setup slack of 29.6 ps at the slow Liberty becomes negative.
     - blocks ``slack_setup_slow``
     - The input delay is the TDC's range at ss plus its settling, with margin, and the update closes again at the slow Liberty with as little added latency as it can.
     - Built: ``flow/constraint.sdc`` gives ``tdc``, ``tdc_sign`` and the detector outputs 450 ps. The flow bench of commit 7ff6d23 (LVT cells, the route settings of DR39) routed with 0 violations but missed setup at slow by 82.4 ps; ABC's clock period does not act in the stock speed script (identical netlists at 800, 1150 and 3200 ps). With SLVT cells beside LVT (commit c419681) the flow bench routed with 0 violations, setup +24.8 ps at slow and +112.2 ps at fast, hold +41.7 and +21.4 ps, 13,206 cells, 4.730 mW at TT, 6385 s of CPU at four cores (routed layout, stock flow; the snipe_ctrl datasheet, Flow). No latency was added. On commit 2850127, with DR36's flop, the flow bench routed with 0 violations, setup +34.3 and +112.8 ps, hold +29.4 and +14.1 ps at slow and fast, 13,810 cells, 5.090 mW, 6106 s of CPU. The flow bench is outside the sign-off (``make flow-bench``), so the five rows stay open (failure note on the TDC's valid time in the flow).
   * - DR36
     - After every closing restart fb is 347, 229 and 297 ps late at tt, ss and ff at the first compared edge, beyond the TDC's range, so that reading settles about 500 ps after the reference edge and the first update after a search or a reload can take any code.
     - degrades every lock
     - The update holds at the first compared edge after a restart; the logic bench's TDC drives unknown bits from the later edge until the reading settles, with a case after a search and after a reload.
     - Built: ``run`` rises one reference edge after the TRACK state (commit 89c1fc9), so the PI holds its preset and the lock rule, window and saturation watch start at the second compared edge; the loop model and the lock-time model hold the first update too. The logic bench's TDC (commit 43e4e0a) drives the changing bits unknown from the later edge for 300 ps, and its bus reaches the controller half a cycle less the flow's 450 ps input delay later; the restart cases after a search and a reload check that the first reading is unknown at its update's edge and not taken (row ``logic_tdc_settle``, 0 updates in ``signoff sim`` of 5d6110d). The same bench on the RTL before the change fails 34 checks, as does the planted case ``tests/cases/logic/restart_first_reading.patch``. ``signoff sim`` at tt of 89c1fc9: the loop bench locks on transistors (settling run 100 cycles, DJ 1.53 ps, agreement 3.7%), and the model bench gives the figures of the run of b2e5d47 but the reload lock time, 0.259 against 0.253 µs. In the clean-clone ``.ci/run`` of 76b0554 the loop locks on transistors at tt, ss and ff (settling runs 100, 100 and 104 cycles, DJ 1.53, 2.65 and 0.75 ps, agreement 3.7, 3.9 and 1.9%), the worst lock times are 0.480 µs with both searches and 0.368 µs from a stored set (ff), and every loop, model and logic row but ``logic_slip_settle`` is met. A 300 ps slip in lock gives an update an unsettled reading too; it is a case of its own (row ``logic_slip_settle``, 1 update, open), since its fix is on the TDC side (failure note on the first reading after a restart).
   * - DR37
     - The flow bench reads the power script's "annotated X of Y registers" line without comparing X with Y, so its own partial test log (286 of 678) gives a figure.
     - degrades the power row
     - The bench fails unless every register is annotated; the partial log becomes a failing case; the datasheet calls the gates' share a propagated estimate.
     - Built: the power report's parser raises unless X equals Y and Y is not zero; the partial log (286 of 678), one with more annotated than there are and one with none are failing cases of ``tests/test_flow.py``, and a whole annotation (678 of 678) is its known answer. The snipe_ctrl datasheet (Flow) calls the gates' 3.43 mW a propagated estimate. The flow bench itself was not rerun after the change; it runs outside the sign-off (``make flow-bench``).
   * - DR38
     - Two of five slips of the rebuilt PI pass every logic testbench; no bench starts above the top code with a lowering update, and the one closed-loop case with low bits in its gain units runs in lock.
     - degrades the logic bench
     - A self-checking PI case in the logic bench against a plain model of the update's equations, over every mantissa and shift of both words, every ratio, every thermometer count with and without bubbles, presets above and below the range and both signs of d, from a fixed seed.
     - Built: ``rtl/tb/snipe_pi_tb.sv`` in the logic bench, rows ``logic_pi`` (mismatches, 0) and ``logic_pi_coverage`` (bins missed, 0). ``signoff sim`` of the logic bench at commit 8ce3caa: 0 mismatches at 31,300 edges (23,069 updates), 0 of 8,321 bins missed, 53 s of CPU for the whole bench. Two slips written here that pass every other logic testbench (a code from above the top code without Kp's cut low part, and the cut table at 2·taps) are planted cases of ``tests/test_rtl_unit.py`` and fail the PI case (48 and 1,038 edges); six more slips tried by hand fail it too (the snipe_ctrl datasheet, PI case). A preset below code 0 cannot be written, so the low side is covered by updates that leave the range below.
   * - DR39
     - The whole specification needs about 1450 yardstick units against CI's 950: the loop bench is 52% of the sign-off's CPU, its transistor decks at ``trtol=0.2`` and its settling runs set by the lock rule's 64 updates.
     - blocks the spacing, power and flow benches and the last faults in the sign-off
     - Every bench within its budget in yardstick units, the whole sign-off within 950 in CI's own table; step control without the ff abort, the lock count from a false-lock case, the static pins without kit buffers.
     - Open. ``scripts/run_time.py`` prints every budget line and the total against 950 (pytest ``tests/test_run_time.py``). In the clean-clone ``.ci/run`` of commit b2e5d47 (README, Run time; yardstick 37.5 s) the sign-off counted 1205 units, spec 1189 and faults 17, the loop 583 against 360 with a chain of 120.9 against 100, and ``.ci/run`` took 6626 s; the same CPU counts 1047 units by the yardstick of the run of b8bed6b. In the clean-clone run of commit 76b0554 (yardstick 26.9 s) the benches took 40,699 s of CPU, 10% less, but counted 1512 units, the loop 735 with a chain of 161.2, and ``.ci/run`` took 5764 s. The loop bench at tt took 0.97 of the CPU of the loop bench of 17d1675 beside it (``signoff sim``, 7405 against 7642 s). The static band and ratio pins take the transistor deck from 1620 to 1510 devices; the detector's rig decks on KLU with only their written vectors, the tdc's single warm-up cycle and the divider's two runs save 2 to 9% each. The ff stop at ``trtol=1`` is an event where the TDC line's end meets the divider's count edge, and ``trtol=0.5`` stops there too on the present deck, so the transistor decks keep 0.2 (failure note on the ff restart fit at trtol 1); the settling deck stops at ff at every step limit above 4 ps tried (failure note on the loop bench's CPU, attempt 29); the lock count stays at 64, twice the longest run of good updates before a lock time seen (32 at ss in a development run, 22 in that run), since a lower one moves the switch to LOCKGAIN ahead of GAIN's pull-in at ff (registers page; attempt 34).

Seventh review
--------------

A seventh round read the logic, its constraints and the flow since commit 17d1675, worked cases through copies of the logic bench, read every sign-off deck for where its CPU goes, synthesised the controller, and ran the loop model over acquisition gains and lock rules. Its findings are DR40 to DR45.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR40
     - The TDC's conversion time is unbounded: a pull-in from a slow start or a missed divider count in lock puts fb beyond the range, and the update takes a reading still moving after the flow's 450 ps input delay.
     - blocks ``logic_slip_settle``
     - The later edge samples the line's end when it comes after the range, one sampling edge a conversion, so that a conversion is complete at a fixed time after its first edge.
     - Open: not built. ``logic_slip_settle`` reads 1 update in the clean-clone ``.ci/run`` of commit ea43293 and stays in ``signoff/pending``.
   * - DR41
     - The update's timing after a restart is checked only against the controller's own run signal; one of four slips of the held first update passes every bench.
     - degrades the logic bench
     - A check of the update's timing of its own.
     - Open: not built.
   * - DR42
     - The settling run is set by the acquisition gear, and the plan's 950 units are out of reach of step control and tolerances; the TDC is swept three times a corner.
     - blocks spacing, power, flow and the last faults in CI
     - GAIN's reset word and the lock count chosen together from the loop and lock-time models; one TDC sweep a corner in the model bench; the other levers of the deck reading; the budget at 1400 units.
     - Built. GAIN's reset word is 0x1216 (Kp 1/2^2, Ki 1/2^6) and LOCKCFG's reset count 40, chosen by ``scripts/gain_grid.py`` over twelve words and four counts (the registers page, Acquisition gear). The model bench's TDC sweep gives the tdc rows and the staircase, and the tdc bench is gone. The settled window ends at the run's last update, the fine, arm, mode and enable pins of the transistor decks come from the bridge through 500 Ω (1410 devices), and the loop's block fits run on KLU; a shorter preamble and park is not kept (failure note on the loop bench's CPU, attempts 35 to 39). In the clean-clone ``.ci/run`` of commit ea43293 (yardstick 19.4 s): settling runs of 69, 67 and 69 cycles with ``locked`` from cycles 47, 46 and 48, all at their first length; worst lock times 0.352, 0.346 and 0.381 µs with search and 0.179, 0.170 and 0.230 µs from a stored set (model); no false lock, longest pre-lock runs 6, 12 and 3 against the count of 40; GAIN's linear phase margin 45.9, 41.1 and 48.5° against a floor of 40° (model); the loop 448 units against 540 (chain 106.5 against 100), the model with the tdc rows 255 against 320, the whole sign-off 963 units against 1400, and ``.ci/run`` 2737 s. The loop bench of ea43293 at tt took 0.82 of the CPU of the loop bench of 4fec337 beside it (``signoff sim``, 2659 against 3254 s) against the 0.80 asked (failure note on the loop bench's CPU, attempt 40). Every TDC figure equals the tdc bench's of the run of 76b0554.
   * - DR43
     - The controller is 11,456 cells after synthesis, and the route's CPU follows.
     - degrades the flow's room
     - Exact changes that keep every code and the latency: the store as a register file, the sign applied once to the sum, a manual preset clamped at load.
     - Open: not built; the flow bench stays outside the sign-off.
   * - DR44
     - The agreement row cannot fail for a model with half the loop's gain.
     - degrades ``model_agreement``
     - Judge the two step responses so that a 20% error in the model's loop gain fails at every corner, with a test of the model scaled by 1.2 and 0.8.
     - Built, with one case open. ``agreement_pct`` is the Kp scale that the reference-cycle model fits to each run's step cycles from its own held state, larger over smaller less one; the gap as a share of the step is printed as ``agreement_step_pct``. In the loop bench's tests at the tt, ss and ff fits, Kp scaled by 0.8 reads 25.0%, the fine step scaled by 1.2 and 0.8 reads 21.1 and 26.7 to 26.8%, and Kp by 1.21 reads 21.0%; Kp by 1.2 reads 20.0%, on the inclusive limit, and stays a listed miss (failure note on the loop agreement figure). In the clean-clone ``.ci/run`` of commit ea43293 the figure reads 5.0, 4.8 and 5.2% at tt, ss and ff.
   * - DR45
     - Ten held cycles can read well under the settled deterministic jitter.
     - degrades ``deterministic_jitter``
     - The transistor run keeps its 10 held cycles, and the bench prints beside DJ the model's settled peak-to-peak TIE at the corner's fit and the run's fraction, with the share a window of the held length shows at worst.
     - Built: ``model/limit_cycle.py``, a DCO-edge model of the locked loop, with known-answer tests. In the clean-clone ``.ci/run`` of commit ea43293, DJ over the held cycles 1.57, 2.61 and 1.31 ps beside settled figures of 1.83, 2.85 and 1.06 ps at the runs' fractions (1.89, 3.22 and 1.11 ps at worst over 40 fractions), of which a 10-cycle window shows 45, 52 and 47% at worst.
