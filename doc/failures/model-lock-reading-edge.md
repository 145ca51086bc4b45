# Model bench at ss stopped on the lock runs' tap reading

In the clean-clone `.ci/run` of commit b8bed6b the model bench at ss stopped with "`locked` first rises at edge 178, the tap rule at a count of 64 at edge 179", so its five rows at ss (lock times, bandwidth, peaking, jitter) gave no value and the sign-off ended SIGNOFF FAIL. The bench at tt and ff gave every figure.

Cause: the false-lock figure reads the TDC model's third tap at each falling edge and checks that the tap rule at LOCKCFG's reset count puts the first `locked` rise where the logic did. In two ss phases (N = 8, search and reload into the table ×0.997) an update's error lies on the tap's edge, and the model's pin and the logic read it on opposite sides, so the reading's rule comes one edge after the logic's. The check stopped the bench on a disagreement of the figure's own reading, not of the design.

Fix (commit 404b9f7): each phase records the gap between the reading's first rise and the logic's, and the bench prints the phases with a gap as `pre_lock_reading_off`; `false_locks` counts the logic's own rises before the lock time and does not depend on the reading. The CI run's ss lock decks, read again with that code: no false lock, the longest run of good updates before a lock time 22 (N = 8, reload into the table as stored), two phases off by one edge, every lock time as printed by the bench before the stop.

Result: `signoff sim` of the model bench at ss on commit c125bd3 ran to its end with the CI run's lock times (0.426 and 0.256 µs), bandwidth, peaking and jitter (13.09 MHz, 1.11 dB, 1.349 ps), `false_locks` 0, `pre_lock_run` 22 and `pre_lock_reading_off` 2, in 2250 s of CPU. No whole `.ci/run` has run on that commit.
