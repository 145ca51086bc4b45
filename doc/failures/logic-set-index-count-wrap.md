# A set index of 8 to 15 aliased, and a lowered count wrapped

The design review found two faults in the register block and the lock counters (DR19). The logic bench's new DR19 cases, run against the logic of commit 085d7fd, failed 17 checks (Icarus, event models, RTL): a SET_INDEX write of 8 selected set 0 and one of 15 selected set 7 with the refused flag low, so the following SET_CODES write filled set 0 and then set 7; with the lock count lowered from 64 to 20 at 42 good updates, `locked` came after 276 good updates; with the loss-of-lock count lowered from 15 to 4 at 10 window misses, `lol` came at the 20th miss.

Cause: the write check of SET_INDEX was missing, so the write kept bits 2:0 of any value. The three counters compared their run with `==` against LOCKCFG, so a run already past a lowered count went on until it wrapped at 256 or 16 and reached the count again.

Fix: a SET_INDEX write outside 0 to 7 is refused like the other refused writes (the refused flag set, nothing else changed), and the good, bad and miss counts are compared with `>=`. The same cases then pass (commit 417b608): the index stays at 2 and SET_CODES writes set 2 only, `locked` comes at the edge after the write (43 good updates), and `lol` comes at the edge after the write (11 misses).
