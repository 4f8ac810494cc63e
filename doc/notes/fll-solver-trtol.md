# fll: the CK period jitter was the solver's truncation-error control

**Seen.** In the whole circuit at tt the CK periods varied by 1.3 % (loop 1)
and 3.5 % (loop 2) period to period, so lock_ms printed nan and the line
bench refused its figure (design review R13). A maximum step of 50 ns or
20 ns lowered the spread but did not remove it, and in the convert bench
loop 1 still showed periods ~1.5 % short every five to ten periods, a beat
with loop 2's edges. The vco alone (ring 2 width, VC held at 0.316 V) gave
a mean frequency that moved with the step bound, so the error was not only
random:

| vco alone, 1 ms, gear, reltol 1e-3 | f | period spread (sd) |
|---|---|---|
| max step 1 us | 83.41 kHz | 5.16 % |
| max step 200 ns | 76.21 kHz | 1.13 % |
| max step 50 ns | 74.51 kHz | 0.25 % |
| max step 20 ns | 74.03 kHz | 0.22 % |
| max step 1 us, trtol 0.1 | 73.87 kHz | 1.38 % |
| max step 1 us, trtol 0.03 | 73.26 kHz | 0.008 % |
| max step 1 us, trtol 0.01 | 73.14 kHz | 0.002 % |
| max step 1 us, trtol 0.003 | 73.07 kHz | 0.001 % |

A tighter reltol (1e-5), abstol (1e-15) or chgtol (1e-18) at the default
trtol left the spread at 3-5 %.

**Cause.** ngspice accepts a step whose estimated local truncation error is
up to trtol (default 7) times its tolerance. The vco's detector takes
~0.4 us to fire on an exponentially rising PMOS current at tens of pA; that
approach has little curvature until it fires, so the step control let the
fire land anywhere inside a long step, and a breakpoint elsewhere in the
circuit (the other loop's edges, the bridges of d_cosim) moved it.

**Fix.** `trtol=0.03` in every bench that runs the vco in a transient
(convert, line, fll_blocks). One loop (cfc, ring 2, 12 nA from a PMOS
mirror, 1.5 ms at tt) against trtol: 0.1 gave a spread of 3.3 %, 0.07
0.97 %, 0.05 0.013 %, 0.03 0.009 %, 0.01 0.005 %, so 0.03 keeps a margin
to the value where the control fails. The analog core alone at tt (nbias,
cgen, both loops, 3 ms, EN at 20 us) then gave a spread of 0.059 % (loop 1)
and 0.023 % (loop 2), lock by the lock row's definition 1.79 ms and
0.99 ms after EN, and f2/f1 over the two halves of the last millisecond
within 0.010 %. It costs 292 CPU seconds per simulated millisecond there,
against 38 with the default control and a 1 us step bound.

These are development runs of the analog core outside signoff (the kit's
tt models through the header that signoff writes); the whole-circuit
figures are those of the convert and line benches.
