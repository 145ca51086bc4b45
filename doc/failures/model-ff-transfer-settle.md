# Model at ff: sigma and the transfer did not settle

With both noise decks running (failure note "DCO noise deck gave nothing at ff"), the model bench at ff on commit a3adaf9 completed every transistor run and printed its fits and noise sources (Model bench, Results at ff). The model part then stopped: "sigma and the transfer did not settle in 8 runs". The model's runs set each probe amplitude from the σ of the run before and stop when σ and |H| agree between two runs; at ff they did not within 8 runs. So the bench printed no lock time, bandwidth, peaking, jitter, σ or CPU total at ff.

## Open

Not yet investigated: which N and phase groups move between runs, and whether the ff staircase (mean step 4.50 ps, first edges +5.0 and -4.0 ps) with the gains in lock gives a σ that does not settle. No attempt has been made, and no limit or iteration count has been changed.

## Since

The iteration is gone (commit eaf2eec): the transfer now comes from a fixed probe of σ/4 of an unprobed run, two runs a case with nothing to settle (SNIPE model bench, Bandwidth and peaking). The bench has not been run at ff since, so whether its model part now completes there is not known.
