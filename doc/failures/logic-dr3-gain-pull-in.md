# Logic bench: GAIN 0x963A does not pull in a 32 ps detector offset

With the reset GAIN chosen at tt as the linear design at N = 10 (0x963A, Kp 9/2^6 and Ki 3/2^10) and LOCKGAIN 0x141A, the logic bench (Icarus, `rtl/tb/snipe_logic_tb.sv`, commit dcd6b35) fails 28 of its 977 checks: the 14 DR3 cases with a detector offset of +32 or −32 ps, at all seven band tops, never lock (no lock time, settled error about 70 ps). The ±8 ps cases lock in about 705 ns. With GAIN 0x347A (Kp 3/2^4, Ki 7/2^10) and the same LOCKGAIN every check passes, the ±32 ps cases locking in 1056 to 1078 ns.

| GAIN | LOCKGAIN | failures of 977 | DR3 ±32 ps at top +0.00% |
|---|---|---|---|
| 0x347A | 0x141A | 0 | lock 1078 and 1056 ns |
| 0x963A | 0xB719 | 28 | no lock |
| 0x963A | 0x141A | 28 | no lock |

Cause: a 32 ps offset at the race is 1% of the reference period, so the fine search ends about 17 codes (0.8% in the bench's DCO, 0.047% a code) from the target, as against a few codes at ±8 ps. With the TDC saturated (d = ±33) the integral path moves 33 · 3/1024 ≈ 0.10 code an update with Ki 3/2^10, against 0.23 with 7/2^10, and the phase slips a cycle before the integrator is there. The pair in lock plays no part, since the loop never locks. The bench's DCO step is near ff's (0.046% a code at N = 10) and below tt's (0.075%); the behavioural lock-time model at tt, with the same GAIN, locked with ±32 ps race offsets in 1.12 and 1.29 µs (SNIPE model bench, Earlier runs).

The linear design at N = 10 sets GAIN for the bandwidth and damping of the linear loop, and says nothing of the pull-in range that DR3 asks for.

Fix: GAIN keeps 0x347A, whose pull-in locks every DR3 case of the logic bench, and LOCKGAIN takes 0x141A. The reset GAIN is the acquisition pair from the closing restart to the first lock, so its choice at tt rests on the pull-in of a 1% residual at the smallest DCO step, not on the linear loop's bandwidth. The 14 cases stay in the bench, and with 0x347A they pass.
