# Logic bench expected a set's gains that a reset had cleared

The first run of the new DR4 case with the restart offset, while the bench of commit b023ab2 was written, failed 2 checks (Icarus, RTL): 784 PI updates off their pair, integrator and code alike, all in that case, and shown at the next case that checks the PI count. The loop ran Ki 7/2^10 where the bench expected 6/2^10 (pair 0x346A at N = 15). Its lock time, 2205 ns, belonged to the wrong pair.

Cause: the case reloads set 4 after the refused-writes case has reset the logic, and a reset returns every set's GAIN and LOCKGAIN to 0x347A and 0x141A. The bench still held the words that the DR13 cases had written into set 4, so its PI check expected them. The logic did what the registers document says.

Fix: the case writes set 4's GAIN and LOCKGAIN itself before the reload, as the first DR4 case's words, and checks the PI counts at its end. The same start then locks in 3152 ns with every update at its pair (commit b023ab2, and the same at 36d992b).
