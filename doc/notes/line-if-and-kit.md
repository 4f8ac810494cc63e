# line: a `.if` in the deck left the kit's parameters undefined

**Seen.** The first form of the line bench kept the calibration instance
(nbias + cgen) out of the whole-circuit transients with `.if (slope == 0)`
... `.else` ... `.endif`, switched by `alterparam` and `reset`. With the
kit's models ngspice-45 stopped before any analysis: "Undefined parameter
[rrdl]", "[cp1f]", "[cm1f]" and others, "Cannot compute substitute". A deck
with one transistor and one `.if (1 == 1)` fails the same way, with the
`.lib` call or with the kit's files included one by one; the same deck
without the `.if` runs.

**Cause.** The `.if` makes ngspice evaluate parameters before the kit's
resistor and capacitor parameter blocks are defined; not worked around
inside the kit.

**Fix.** No `.if`. Both parts stay in the netlist; the calibration instance
is unpowered (supply 0) during the transients and the core during the
calibration runs, each switched by `alterparam` and `reset`. Measured on
0.2 ms of the transient at 1.62 V: the calibration instance powered adds
about 60 % to the CPU time per time point, unpowered about 12 %.
