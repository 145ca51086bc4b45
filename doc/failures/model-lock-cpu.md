# Lock decks: more CPU with the moved-table reloads and two searches

Before the moved-table reloads and the measured race offset, each lock deck ran one search and one reload, 3.65 µs, in 108 to 112 s of CPU at tt (run of 79d5bec). With the three reloads, and a second search at N = 8 and 15 for the other sign of the offset, each phase watched to its limit plus 300 ns would make the decks 8.5 µs (N = 8 and 15) and 6.3 µs (N = 10) long, about 2.3 and 1.7 times the CPU.

Tried: the harness ends each phase 158 cycles (505 ns) after `locked` rises, as a user polling the status would, and falls back to the full watch only without a lock; the deck stops on the harness's `done` output. In the bench's run at tt on commit 7caacab the decks ran 5.07, 3.90 and 4.90 µs at N = 8, 10 and 15, in 215, 164 and 212 s of CPU with other runs on the machine on the machine, and the race on transistors took 123 s. The lock part of the bench thus went from about 330 s to 714 s of CPU, and its chain (fits, then the longest lock deck) from the staircase plus 112 s to the staircase plus 215 s.

Still open: the hold after the lock could come down towards the 300 ns that the measurement needs once the ±10 ps window is reached before `locked` rises in every case, and the second search at N = 8 and 15 goes away if those bands are raced too (two more races, about 240 s).
