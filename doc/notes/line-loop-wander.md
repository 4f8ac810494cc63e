# line: f2/f1 of the whole core wanders by more than the row allows

**Seen.** Bench line at tt (cells of the two-ramp vco and the 4 pF C_IN-),
each supply 3.05 ms from EN at 20 us, f over the last millisecond:

| supply | f1 | f2 | f2/f1 | first half | second half | period spread CK1, CK2 |
|---|---|---|---|---|---|---|
| 1.62 V | 18.77 kHz | 74.00 kHz | 3.9420 | 3.9138 | 3.9477 | 1.7 %, 4.7 % |
| 1.98 V | 19.14 kHz | 74.29 kHz | 3.8814 | 3.8978 | 3.8647 | 1.2 %, 4.6 % |

With the slope of the same deck (0.0073738 per C) the two means differ by
22.8 C/V, but each mean moves by 12.5-12.8 C/V between the halves of its own
window: the difference is the loops' wander, not the supply.

**Cause.** The loops' periods vary by 1-5 % period to period (the IIN
ripple and the vco, see the fll notes), and their 16-period means by more
than the 0.1 % lock band. A mean over N periods then carries about
spread/N of error; the row needs f2/f1 to ~0.02 % (0.2 C/V), which the
wander allows only over several milliseconds.

**Fix in the bench.** The post script takes lock as the lock row does
(16-period windows within 0.1 %) and refuses the run unless f2/f1 agrees
between the two halves of its window within 0.2 C/V; it printed no
figure here. The fix of the wander itself belongs to the loops.
