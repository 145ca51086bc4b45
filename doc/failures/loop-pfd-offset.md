# PFD offset with the retime flop on fb

In lock the loop rests where the PFD's decision flips, so the settled error at the PFD pins is the PFD's offset with its real drivers. The TDC fit, with ref and fb both from kit buffers, reads every sign right down to -12 and +8 ps. In a development run of the settling run at tt, 80 compared cycles in place of the bench's 110 ns, the single half-step readings put the decision point between -4.0 and -2.7 ps (cycles 21 to 40 of the 80-cycle run), so fb must arrive about 3 ps early at the pins. The edges at the pins differ: ref from the kit buffer (BUFx4, twelve output fins) rises in 11.1 ps from 20 to 80%, fb from the retime flop's output pair (three fins) in 16.1 ps. The PFD's input inverter switches later on the slower edge, which the loop makes up by bringing fb earlier.

Attempts at tt, each a 40-cycle settling run with the tt fit and one change, figures over cycles 21 to 40 (model oscillator and divider, schematic blocks):

| Attempt | fb rise | ref rise | decision point | mean error |
|---|---|---|---|---|
| none (80-cycle run) | 16.1 ps | 11.1 ps | -4.04 to -2.69 ps | -6.0 ps |
| 1. retime output pair 2 and 12 fins, as the kit buffer (fit rerun, retime 71.0 ps) | 7.5 ps | 11.0 ps | +1.70 to +5.87 ps | +0.6 ps |
| 2. identical buffers (`snp_div_buf`) in front of both PFD inputs, figures at their inputs | 14.4 ps | 10.6 ps | -2.86 to -1.53 ps | -4.3 ps |
| 3. retime output pair 2 and 6 fins (tt fit of the unchanged retime) | 9.5 ps | 11.0 ps | +0.41 to +0.70 ps | -0.1 ps |

The mean errors are taken while the integrator still walks back by Ki a cycle with every reading at one half-step (at tt it moved 0.047 LSB over the last 16 of 80 cycles), so they lie below the decision point. The decision point follows the fb edge at about 0.8 ps per ps of rise time, and it crosses zero near matched edges.

Cause: fb's driver is three times weaker than the clock buffer that drives ref, so the two PFD inputs see different edges.

Fix: attempt 3 is built as attempt 4, a leaf cell `snp_div_fbbuf` (input pair 2 fins, output pair 6 fins) as the output stage `xob` of `retime`, in place of `snp_div_buf`, on commit e8834e7. Figures per corner (transistors, with the model oscillator and divider in the settling runs), rise times 20 to 80% at the PFD pins over the last 20 edges:

| Corner | Run | fb rise | ref rise | decision point | errors |
|---|---|---|---|---|---|
| ss | loop bench (`signoff sim`, settling run 110 ns from -115 ps) | 15.1 ps | 16.7 ps | not reached | last 8: +15.3 to +18.0 ps and rising, the overshoot of the pull-in |
| ss | development settling run of the same deck and fit, 40 cycles, reference moved 115.4 ps earlier so that it starts at 0 ps | 15.1 ps | 16.7 ps | +0.30 to +0.51 ps | cycles 21 to 40: -1.5 to +3.0 ps, mean +0.4 ps; last 8: -0.4 to +1.1 ps |
| ss | loop bench transistor run | 15.0 ps | 16.7 ps | +0.30 to +0.46 ps | -1.5 to +1.2 ps over 10 cycles, no wrong sign |
| tt | loop bench (`signoff sim`, settling run 110 ns from +27 ps) | 9.5 ps | 11.0 ps | -0.11 to +0.59 ps | last 8: -2.0 to -1.2 ps, still walking back from the undershoot |
| tt | loop bench transistor run | 9.3 ps | 11.0 ps | +0.49 to +1.43 ps | -0.4 to +2.4 ps over 10 cycles, no wrong sign |

The decision point sits within 1.5 ps of zero at tt and ss, so the 2/6 size stands; at ff a standalone run of the bench on the same commit (`scripts/loop.py --corner ff`, stopped after its settling run) aborted its settling run at 16.9 ns on a time step of 5e-24 s, as before the change (13.7 ns), so ff gives no rest point yet. The tt bench reads `locked` 1, `dj_pp_ps` 1.72 and `agreement_pct` 3.7, the ss bench `locked` 0, 2.37 and 12.8. The ss settling run of the loop bench still misses the ±10 ps window, but not by the PFD: it starts 115 ps early, because the model's restart offset (394 ps) is 164 ps above the one measured on transistors (230 ps), and 110 ns is too short to settle from there. The same deck started at 0 ps rests at +0.4 ps. That is the open item of the settling run's start and length, not of the PFD. The divider bench at tt, ss and ff on the same commit counts every ratio and keeps the retime's setup and hold margins (79.5 ps least, setup at ss) and the replica error (0.54 ps most, at ss); the retime's clock-to-output drops by 3 to 7 ps.
