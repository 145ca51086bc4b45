# First update after a restart took an unsettled reading

After every closing restart (after a search, a reload or manual codes) fb reaches the PFD 347, 229 and 297 ps late at tt, ss and ff at the first compared edge (the loop page's restart fit), beyond the TDC's range. That reading changes from the value held before the start to saturated, and in the restart fit's deck the TDC's last output edge came 500 ps after the reference edge at tt and 459 ps at ss, where the flow's constraint allowed 300 ps. The falling-edge update took it, so at the slow Liberty the first code after a start could be anything from 0 to 127 (SNIPE design review, DR36). Neither Icarus nor d_cosim has gate delays, and the logic bench's TDC changed its outputs 300 ps after the later edge with no unknown window, so no bench saw it. The settling run's first reading of −33 half-steps while fb was 36 ps late (the loop page, Settling start) is the same first comparison.

Cause: the loop ran from the first compared edge, since `run` rose with the TRACK state.

Fix (commit 89c1fc9): `run` rises one reference edge after TRACK is entered (one flop), so the PI holds its preset at the first compared edge (d = 0), and the lock rule, the window and the saturation watch start at the second. `run` still falls with the state. The loop model's settling start and lock count and the lock-time model's tap rule hold the first update after a restart as well, and the cosim known answer counts its updates from one edge later.

Test (commit 43e4e0a): in the logic bench the TDC's bits and sign that change at a reading are unknown from the later of the ref and fb edges until 300 ps after it, and the bus reaches the controller 1.15 ns later, half a cycle less the flow's input delay of 450 ps (the TDC's range at ss, 115.6 ps, plus 300 ps of settling, with margin). A reading settled more than 450 ps after the rising edge is then unknown at the update. The two DR19 restart-offset cases (a search and a reload, fb 347.4 ps late at the first compared edge) check that this reading is still unknown at its update's edge and that no update takes an unknown reading (`tdc_settle_failures`, the `logic_tdc_settle` row). `tests/cases/logic/restart_first_reading.patch` puts `run` back on the state. The bench of 43e4e0a on the RTL of b17863d fails 34 of 1218 checks: the search case's first update takes the unknown reading, the unknown reaches the sigma-delta's accumulator, and every later restart-offset case fails. On the fixed RTL all 1218 checks pass.

Open: a phase step of more than about 150 ps in lock gives the next update a reading that changes with fb beyond the range, so it settles after 450 ps too. The 300 ps slips of three lock cases (the pair in lock, DR12 slip and DR19 lowered counts) did that with the new TDC model (first unknown update at 5676.8 ns, in the pair-in-lock case). The logic cannot tell such a reading from a settled one. Those cases, which judge the loss-of-lock counts, now slip by 130 ps (the input delay less the settling, less 20 ps), which sets `lol` at the same misses as before. The 300 ps slip stays in the bench as a case of its own, run last since its unknown code stays in the sigma-delta: its update takes the unsettled reading (1 update, `slip_settle_failures`), and its row `logic_slip_settle` stands unmet in the sign-off's open items. A fix needs the TDC side, for example a valid flag or the sample flops clocked at the end of the line when fb comes later, and is not built.

Runs at tt of commit 89c1fc9 (`signoff sim`, shared machine): the loop bench's settling run needs 100 cycles where it needed 104, `locked` from cycle 74 (73 in the model) where it was 75, DJ 1.53 ps (2.15), agreement 3.7% (4.1), and the loop locks on transistors (the loop page, Results). The model bench gives the same figures as the clean-clone run of b2e5d47 but the reload lock time, 0.259 µs against 0.253 (worst: N = 8, table moved by +0.3%), with 0 false locks, 15 updates in the longest good run before a lock time and no phase whose tap reading puts `locked` at another edge than the logic.

Clean-clone `.ci/run` of 76b0554: the loop locks on transistors at tt, ss and ff with every loop row met (settling runs 100, 100 and 104 cycles; DJ 1.53, 2.65 and 0.75 ps), the model's worst lock times are 0.432, 0.435 and 0.480 µs with both searches and 0.259, 0.253 and 0.368 µs from a stored set, `logic_tdc_settle` reads 0 and `logic_slip_settle` 1 (README, Results).
