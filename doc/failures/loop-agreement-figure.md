# Agreement figure: a Kp error of exactly a fifth reads 20%

DR44 asks that a model with its Kp or its fine step 1.2 or 0.8 times the loop's fail the 20% agreement row at every corner. With the reference-cycle model as both runs, at the tt, ss and ff fits of the clean-clone run of b8bed6b and LOCKGAIN (model figures: runs of the reference-cycle model of commit f1bc8fb, 10 step cycles of 40 ps, from rest in the first four rows and from the tests' held states, 0.15 ps a cycle apart, in the last), every form tried reads a Kp error of 1.2 at 20.0% or less at some corner:

| Form | Kp 1.2 | Kp 0.8 | t_fine 1.2 | t_fine 0.8 | tt, ss, ff |
|---|---|---|---|---|---|
| gap as a share of the step (the row before DR44) | 5.7, 8.3, 4.7 | 7.1, 6.1, 4.7 | 6.2, 8.9, 5.0 | 7.6, 6.8, 5.0 | % |
| gap against the transistor run's change in the window | 15.0, 18.7, 16.8 | 18.7, 13.8, 16.7 | 16.3, 20.0, 18.1 | 20.0, 15.2, 18.0 | % |
| the same against the smaller change of the two | 15.0, 18.7, 16.8 | 23.0, 15.9, 20.1 | 16.3, 20.0, 18.1 | 25.0, 17.9, 22.0 | % |
| decay rate, straight line through log error over cycles 14 to 20 | 19.9, 28.8, 21.0 | 30.2, 20.5, 23.2 | 22.0, 31.3, 22.8 | 33.2, 23.3, 25.8 | % (larger over smaller, less one) |
| Kp scale of the model fitted from each run's state (now judged) | 20.0, 20.0, 20.0 | 25.0, 25.0, 25.0 | 21.1, 21.1, 21.1 | 26.8, 26.7, 26.8 | % (larger over smaller, less one) |

Cause: over the window, Kp 1.2 moves the correction that the step has made by at most 19.7% at any cycle (the integral path holds the rest), and the loop takes some of that back, since a faster loop reads smaller errors; a figure that reads how far the two responses differ cannot then exceed 20%. The fitted Kp scale reads the gain error itself, so a Kp of exactly 1.2 gives 20.0%, on the row's inclusive limit, while 1.21 gives 21.0% and the three other cases fail. The gap against what the step changes also reads 8 to 14% for two runs of one model from held states 0.15 ps a cycle apart, because the held line is not the loop's own course, so it is printed and not judged.

On printed transistor runs against the reference-cycle model from the same state at tt (the development run of 480b917 with LOCKGAIN 0x141A, and the bench run with 0xB719 before it, Loop bench: earlier runs), the fitted Kp scale of the transistors is 1.067 and 1.081 (rms residual 0.30 and 0.31 ps), against 1.002 and 0.999 for the printed model lists, so the judged form would read 6.5 and 8.2%. The clean-clone run of 76b0554 printed no error a cycle of its step runs in the documents. The loop bench of commit f1bc8fb at tt (`signoff sim`, the same step cycles as that run to the printed digit) fitted 1.012 to the transistors and 1.072 to the behavioural run, so `agreement_pct` reads 5.9% against 3.7% in the old form (loop page, Results).

Open: whether a gain error of exactly a fifth must fail is a question for the row's definition, not a figure this form can change without reading more than the gain error. The Kp 1.2 case stays in the loop bench tests as a listed miss (an expected failure at each corner), and DR44 stays open on it.
