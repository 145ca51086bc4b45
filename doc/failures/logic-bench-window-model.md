# Loss of lock in benches whose freqdet had no window

Once loss of lock came from the window, the closed-loop bench failed 8 of its 20 checks (locked fell 5 cycles after every lock, and the window mode was left), and the first full run of the logic bench found `lol` set from the second DR3 group on (Icarus, event models).

Cause: the closed-loop bench tied `fd_in_window` and `fd_valid` low, because its freqdet model had no window pair, so every cycle in window mode read as a miss. In the logic bench the model's frequency was changed for the next case while the loop of the last case was still locked in window mode, which is a real loss of lock, and the sticky flag then failed the following cases.

Fix: the closed-loop bench's freqdet model has the window pair (fb within 40 ps of the reference edge, valid held high in window mode), and the logic bench disables the loop and clears the sticky flags before it changes the model.
