# tdc bench: operating point, stalls and a false solution

**What happened.** Four separate simulator faults met while bringing up the tdc bench at tt (schematic, transistors).

| Run | Symptom |
|---|---|
| operating point, any homotopy | every node NaN, also with the kit buffers replaced by resistors |
| `uic` with the supply stepped to 0.7 V at t = 0 | 1.5 ns not reached in 10 CPU minutes |
| trap, default tolerances, supply ramp | time step of 1e-23 s at 3.9 ns, reported at the kit buffer input |
| gear with `rshunt=1e9` | ran to the end, but the PFD clock settled at 0.54 V and the taps stopped switching |
| any method with the maximum step at 10 ps | tap delay 8 to 23% off the 1 ps reference (7.14 and 8.10 against 6.63 ps at ss) |

**Cause.** The latches of 19 flip-flops leave the operating point without a unique answer, and the step control of the OSDI BSIM-CMG devices under the default `reltol` and `trtol` lets large steps through fast edges. The gear run with `rshunt` converged to a point that the 1 ps reference and trap both rule out, so it is a wrong solution, not a circuit fault.

**Fix.** The supply ramps over 200 ps with `uic`, and the bench sets `.options method=gear trtol=0.3 reltol=1e-4 abstol=1e-10 klu` with a 20 ps maximum step. These options gave 5.438 ps a tap at tt against 5.421 ps with trap at 1 ps steps, and ran every corner without a stall.
