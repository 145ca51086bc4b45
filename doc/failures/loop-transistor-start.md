# Transistor run at tt did not hold lock

In the CI run of commit 946767f the loop bench at tt settled its model run to -7.4 to -6.5 ps, then started the whole transistor deck from that run's integrator word with the reference moved by the restart offset (342.7 ps predicted from the fit, 330.3 ps after the settling run's correction). The transistor run's PFD error went 20.8, 19.0, 16.3, 12.2, 8.0, 4.0, 0.9, -2.6, -5.1, -7.2, -9.3, -10.8 ps over cycles 1 to 12, so cycles 5 to 12 missed the ±10 ps window by 0.8 ps and `locked` was 0 (1666 s of CPU, 1603 devices, transistors). Count and TDC signs were right. At ss the same run stayed within ±8.6 ps, but that corner's settling run ended at +10.2 to +11.6 ps.

Cause: the transistor run does not start in lock. The 20.8 ps start error is the gap between the restart offset that the bench predicts from its fit and the one that the transistor restart gives, and the steady drift through zero to -10.8 ps is the integrator still pulling a small frequency error between the fitted oscillator table and the transistor DCO at the handed-off word. The restart offset itself (fb about 330 ps late after a restart, because the divider counts from the second ph0 edge) is a design fault of the restart path, recorded in its own note.

Attempts so far, each with its figure:
1. A development run assembled by hand, preset to the fitted fine code: start 17 ps, last errors -0.5 to -8.1 ps after the reference step, judged on the last 4 cycles.
2. The chained bench with a 6 ps settling step: the settling run aborted at 87.26 ns, no transistor figure.
3. The chained bench with a 4 ps settling step, judged on cycles 5 to 12: start 20.8 ps, -10.8 ps at cycle 12, locked 0.

4. The restart fit on the whole transistor deck (both gains zero, integer code 62, two compared cycles) measured the offset as 351.1 ps, 8.4 ps more than the model's 342.7 ps, and the DCO period at code 62 as 319.826 ps. The transistor word became 62.73 against the model table's 62.19, which is the 0.54 LSB (1.3 ps a cycle at N = 10) that the table missed by. The transistor run then started at -0.0 ps and drifted -0.23 ps a cycle to -2.3 ps at cycle 11, `locked` 1, DJ 0.94 ps, agreement 5.7% (development run of the loop bench at tt with the fit of the same day; transistors).

Fix: the bench measures both the offset and the word on the transistor deck, as in attempt 4. The restart offset itself is still in the design and is recorded in its own note.
