# Oscillator model had no operating point

The first cut of `snipe_osc_div` gave its phase states a DC equation inside `if (analysis("static"))` and the integrator `ddt` in the other branch. Under ngspice's OSDI the static branch was never taken, so the operating point saw only `-C * rate = 0` on the phase nodes. ngspice reported a singular matrix on `nosc#phi`, every stepping method failed, and the transient op landed at an arbitrary phase. A second attempt with `ddt` in both branches put the state at 3e9 V.

Cause: ngspice's OSDI evaluates the transient form at the operating point, so `analysis("static")` is false there.

Fix: a start term `exp(-$abstime / tstart)` that holds the states at zero at the operating point and is gone a few picoseconds into the transient. Every edge then lags by exactly `tstart` (1 ps), which the known-answer test takes into account. Model run `osc_known` at 1 ps and 5 ps maximum steps: ring, divider and clk_sd edges within 0.013 ps of the ideal grid over 400 ns.
