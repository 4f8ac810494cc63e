# fll: the loops' own ratio error, term by term

**Seen.** With the two-ramp vco and one C_SC shared once a period, the
transistor loops read f2/f1 0.27-0.36 % above the core's own I2/I1
(design review R29; doc/notes model-agreement).

**Terms, with the ring and the two-capacitor scr** (development runs, tt,
schematics):

| term | how it was found | effect on f2/f1 |
|---|---|---|
| both loops together, ideal bench currents of ratio 4 | 2 ms, last 1 ms (doc/notes fll-ring-trtol) | +0.081 % at trtol 0.05, +0.094 % at 0.03 |
| the scr's charge per period at f1 (19 kHz) and f2 (72 kHz) | bench scr_charge (IN held at VREF, CK through 1 kohm): 0.284 % and 0.272 % above C_SC VREF, the switches' and wires' capacitance; their difference is the switches' off current, 0.52 pA with CK held | +0.011 % |
| CK's duty | bench vco_duty: 50.2 % and 49.4 % at the lock VC | +0.0001 % |
| the famps at their two lock VCs | fll_blocks: the rings lock 5 mV apart (0.379 and 0.374 V), famp gain 1530, so 3 uV at the inputs | ~0.003 % |

What is left of the +0.08 %, about +0.07 %, is the famps' response to the
sawtooth on V(IIN): the loop holds the famp's mean output current at zero,
not the mean of V(IIN), and a sawtooth of 17 mV against the pair's 2 n UT
(~70 mV) at f1 and at f2 is rectified differently by the pair's curve and
its internal poles. The model carries the DC part of that term (the famp's
transfer at each lock VC, with the sawtooth of the two-capacitor scr), not
its frequency dependence.

**Fix.** The two-capacitor scr (doc/notes fll-vco-ring-second, circuit
description section 6) halves the sawtooth and makes each half period's
ramp the same, which removed the duty term (it was -0.97 to +0.85 % over
mismatch) and most of the rest: the loops' own error fell from 0.27-0.36 %
to ~0.08 %. The scr's leak and the duty are now below 0.02 % each. The
famp term stays in the circuit; the model bench's agreement row
(model_agreement) judges whether the model still misses it.

The I1 copy's drain against the pass device's is cgen's term (the model's
sawtooth_term_pct, printed by bench model) and is left to the rev. D
current generator.
