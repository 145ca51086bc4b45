# Lock model: every band race read fast

The first lock-time run at tt and N = 10 read every band and fine race as fast, so the search ran to band 127 and fine 127 and set `cal_fail`. The model's fb_div rose 130 ps after each release, long before the divider's N-th counted edge.

Cause: while `restart` is high, the divider phase of the oscillator model is pulled to the nearest whole cycle of its park phase, not to the park phase itself. The gate that holds fb_div low until the divider is past the uncounted first edge compared the phase with the park phase directly, so after a restart that parked one cycle ahead the gate opened at once and fb_div rose when it did. A single restart from the operating point, as in the settling run, never shows this.

Fix: the lock model's oscillator counts the divider's own cycles since the release in a state that `restart` clears, and opens the gate on that count. After the fix the first fb_div edge after a release at band 64 came 4.11 ns after the release (ten periods of 398 ps plus the first-edge and divider delays), and the band search went 64, 32, 48 as expected.
