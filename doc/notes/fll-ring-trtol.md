# fll: the ring's truncation control, and what it costs

**Seen.** With the starved ring and the two-capacitor scr, both loops
(cfc, ring 1 and ring 2) fed from bench currents of 3.2 and 12.8 nA
(I2/I1 = 4 exactly), tt, 2 ms, EN at 20 us, gear, KLU, reltol 1e-3, one
core each; figures over the last 1 ms (celsius.lock), development runs:

| trtol | time points | CPU | spread CK1 | spread CK2 | f2/f1 span, 16 periods | f2/f1 | against trtol 0.03 |
|---|---|---|---|---|---|---|---|
| 7 (default) | 19.4 k | 195 s | 0.149 % | 1.52 % | 0.087 % | 4.00161 | -0.054 % |
| 1 | 58.2 k | 249 s | 0.066 % | 0.364 % | 0.020 % | 4.00044 | -0.083 % |
| 0.3 | 92.2 k | 235 s | 0.052 % | 0.088 % | 0.022 % | 4.00036 | -0.085 % |
| 0.1 | 140 k | 275 s | 0.057 % | 0.031 % | 0.029 % | 4.00227 | -0.038 % |
| 0.05 | 180 k | 285 s | 0.054 % | 0.024 % | 0.027 % | 4.00324 | -0.013 % |
| 0.03 | 217 k | 358 s | 0.055 % | 0.015 % | 0.027 % | 4.00376 | - |
| 0.01 | 319 k | 444 s | 0.055 % | 0.011 % | 0.027 % | 4.00439 | +0.016 % |
| 0.03, chgtol 1e-13 | 96 k | 202 s | 0.050 % | 0.069 % | 0.027 % | 4.00090 | -0.071 % |

The spread holds its budget (0.1 %) from trtol 0.3 down, but f2/f1 moves
by -0.085 % there against a run at 0.03; it stays within 0.02 % only from
0.05 down. A looser chgtol cut the time points in half and moved f2/f1 as
much as trtol 0.3 did.

**Cause.** A ring runs no regenerative fire, so its period no longer rests
on where the solver places a fire (doc/notes fll-solver-trtol), and the
spread holds at a much looser control. The ratio does not: the loop holds
the mean of V(IIN) over a period at VREF, and that mean is integrated
through every step of V(IIN) at the scr's shares, whose timing error at a
loose control shows directly in f2/f1. The CPU time falls far less than
the time points (3.0x fewer points from 0.03 to 0.3 for 1.5x less CPU):
each ring node's transition and each C-element's edge costs Newton
iterations whatever the step, 4.8 iterations a point at 0.3 and 3.3 at 0.03.

**Fix.** With the ring, trtol 0.05 would be the loosest value that keeps
f2/f1 within 0.02 % of trtol 0.03. The ring is not adopted (doc/notes
convert-cpu-ring): the benches keep the two-ramp core and the trtol 0.03
that its fire needs (doc/notes fll-solver-trtol).

The same 2 ms give the loops' own ratio error with ideal currents:
f2/f1 reads +0.08 to +0.11 % above I2/I1 = 4 over trtol 0.01-0.05
(design review R29; doc/notes fll-loop-ratio-terms).
