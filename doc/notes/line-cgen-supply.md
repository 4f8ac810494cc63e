# line: 5 C/V, and all of it from the current generator

**Seen.** Once the loops were resolved (doc/notes fll-solver-trtol) the line
bench at tt printed its figure for the first time: 5.01 C/V against the
row's 2 C/V. f2/f1 was 3.9135 at 1.62 V and 3.9002 at 1.98 V (-0.34 %), with
both loops locked by 1.83 and 1.72 ms and f2/f1 steady across the 2 ms
window (drift 0.04 and 0.01 C/V).

**Cause.** nbias and cgen alone, at tt and 27 C, outputs held at VREF as in
the calibration part of the bench (a development run, one 3 ms start-up
transient at each supply):

| supply | I1 | I2 | I2/I1 |
|---|---|---|---|
| 1.62 V | 3.00206 nA | 11.7568 nA | 3.91625 |
| 1.98 V | 3.04175 nA | 11.8716 nA | 3.90289 |

The ratio falls by the same 0.34 %, so the loops follow the currents and the
error is the current generator's: I1 rises 1.3 % and I2 1.0 % over the
supply range.

**Fix.** Open. The supply rejection of cgen (the regulation of V_N and the
copies of I1 and I2) is to be improved; the row stays on the pending list.
