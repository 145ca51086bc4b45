# Gamma_dc counted the linearity kicks twice

The first full noise run at tt printed Gamma_rms 0.404 and Gamma_dc 0.054 as plain means over the 26 kicks of base charge into ph0. Two of them are the small halves of the linearity pairs, at phases 0.738 and 0.985, next to kicks of the even spread at almost the same phases. The one at 0.985 sits on the sensitivity's peak (Gamma 0.71), so the mean counted the peak twice.

Cause: a mean over samples is a mean over the cycle only when the samples are even in phase.

Fix: Gamma_rms and Gamma_dc are taken over an even grid of 720 phases, interpolated periodically between the kicks (`cycle_stats` in the noise model), with a test whose doubled sample at the peak would move a plain mean by half. c and B were never affected, since they use the sensitivity interpolated at the 16 bias points. The corrected figures are on the noise budget page.
