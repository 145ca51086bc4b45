# Loop bench: the behavioural step run

The loop bench's `agreement_pct` compares the transistor run's step cycles with the same 40 ps step on the lock-time models (DR16; Closed loop, Model). Two things failed on the way there.

## Release one reference edge late

The first behavioural step deck gave errors of +320 ps at cycle 1 and about +1.33 ns from cycle 2 on, and every TDC reading saturated. Its freqdet event model (two XSPICE `d_dff` flops and a `d_or` on the harness's digital clock and arm) set only `clk_delay`, and the flops' `rise_delay` and `fall_delay` stayed at their default of 1 ns. Hold then rose 1.018 ns after r11 and fell 1.017 ns after r12, one edge later than in the transistor deck, and the second flop sampled the first flop's output while that output was still changing.

Fix: `clk_delay=9p` and `rise_delay=fall_delay=1p`, so that the release comes 17 ps after the edge (with the 1 ps input bridge and half of the 12 ps output edge), as in the lock harness. A rerun with the same fits gave -4.53 ps at cycle 1 at tt, against -0.23 ps on transistors.

## Start gap at ss

Scratch runs of the behavioural step deck (commit 90b07c8) used the fits, restart fits and transistor runs of the clean-clone run of commit 544e465, read from its waveforms. Against the transistor run's first error, the behavioural run starts 4.3 ps early at tt, 27.4 ps late at ss and 1.0 ps late at ff. At ss it pulls in over the held cycles (27.0 to 15.0 ps), so `agreement_pct` there is 28.7% (raw 32.6%), over the model_agreement limit of 20%. The Python figure is 11.8%. The tt and ff figures are 3.5% and 2.2%.

Taken apart at the DCO's ph0 edges after the release (behavioural less transistor):

| Part | tt | ss | ff |
|---|---|---|---|
| first ph0 edge after the release edge | -31.8 ps | -41.8 ps | -24.4 ps |
| first 10 DCO periods | -3.5 ps | +28.9 ps | +1.0 ps |
| rest to fb at the PFD (11th period, retime) | +31.0 ps | +40.3 ps | +24.4 ps |
| first compared error | -4.3 ps | +27.4 ps | +1.0 ps |

The first edge and the rest to fb nearly cancel. At ss the gap comes from the preset's arrival. The preset fine code reaches the model DCO after 8 periods at the reset code 64, and the transistor DCO after about 9.5 (a partial period of 304.8 ps, then 319.3 ps), at 17.5 ps a period between code 64 and 107 at ss. At tt the model switches after 5 periods and the transistors after 10, but the two codes are 2 LSB apart there, so the gap is small.

Cause: the preset reaches the model DCO 1 to 5 DCO periods sooner than it reaches the transistor DCO. The model's clk_sd is ph0 divided by four from the parked ring phase, while the transistor's comes from the divider. The first-edge delay (release delay and start share from the freqdet and DCO fits) is 24 to 42 ps shorter than in the whole deck. The restart fit and the transistor run carry both effects inside their measured offset, and the behavioural run, started at the transistor run's offset, moved by the gap.

Fix: the behavioural step run starts from a restart fit of its own, as the transistor run does: the behavioural model with both gains zero at the integer code nearest the fitted one for three compared cycles, whose first error is its restart offset and whose second interval gives its word. Development runs of the loop bench (`signoff sim`) then held -1.9 to +0.6 ps at ss (commit 3021693) and -0.9 to +0.3 ps at tt (commit b004d54) over cycles 1 to 10 of the behavioural run, with restart offsets of 257.5 ps at ss and 342.8 ps at tt against 229.4 and 347.1 ps on transistors. `agreement_pct` came to 3.8% at ss (raw 4.3%, the Python figure 10.2%) and 2.6% at tt (raw 5.5%, Python 3.2%). The lock-time runs race from the same model restart path, so the start gap bears on them too; they are not changed here.
