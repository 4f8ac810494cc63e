# Benches: trapezoidal ringing in a holding source's current

**Seen.** In the start-up bench, case B (EN rising), the current into the
source that holds I1OUT at VREF read 25-28 nA after EN, ten times the pass
device copy's 2.5-3.0 nA; the same circuit's operating point gave 3.0 nA,
and case A (supply ramp) 3.0 nA.

**Cause.** Not the circuit: consecutive time points alternated between +24.5 nA
and -20.4 nA, averaging 1.8 nA, the copy's current at that moment. The
trapezoidal rule rings undamped in the current of an ideal source that holds
a capacitive node after a step (EN), so any single sample of that current
is meaningless.

**Fix.** The transient benches use `.option method=gear`, which damps the
ringing; settling is read on the source currents again.
