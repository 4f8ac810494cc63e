# fll: the loops' own ratio error is loop 1's extra capacitance on IIN

**Seen.** The transistor loops read f2/f1 0.27-0.36 % above the core's own
I2/I1 (design review R29; doc/notes model-agreement).

**Found with the two-capacitor scr** (development commit e9d835b: the ring
vco, and C_SC split in two halves that take turns on IIN at each CK edge).
Both loops from ideal bench currents of ratio 4 read f2/f1 +0.08 % above
it (doc/notes fll-ring-trtol). In the whole circuit at tt (bench convert,
development run) the code missed by -3.08 counts, and each loop's
f C_SC VREF / I over the conversion showed why:

| loop | f C_SC VREF / I, settled | expected with C_IN- = 4 pF |
|---|---|---|
| 2 (I2 = 11.82 nA, 68.6 kHz) | 0.9312 | 0.9324, (1 + k)/2 with k = C_IN-/(C_IN- + C_SC/2) |
| 1 (I1 = 3.32 nA, 19.5 kHz) | 0.9427 | the same |

Loop 1's ratio reads as if its IIN carried ~0.8 pF more than C_IN-. The
extracted cgen has it: I1OUT, which is loop 1's IIN, carries 1.08 pF of
wiring capacitance, and I2OUT 0.04 pF.

**Cause.** The loop holds the mean of V(IIN) over a period at VREF, while
the charge taken per period is C_SC times the sampled V(IIN). Their ratio
depends on the capacitance on IIN, so a capacitance that one loop has and
the other has not reaches f2/f1. With one C_SC shared once a period the
sensitivity is -0.41 % of f per pF at C_IN- = 4 pF: loop 1's extra ~1 pF
moves f2/f1 by about +0.4 %, the R29 term. With two halves taking turns it
is 1.56 % per pF, four times more, hence the -3.08 counts.

Smaller terms: the scr's charge per period at 19 and 72 kHz (bench
scr_charge, IN held at VREF, tt) differs by +0.0003 % with the landed
single capacitor and +0.011 % with the two halves (the switches' 0.5 pA
off current, which the halves see twice a period); the rings' lock VCs
5 mV apart with a famp gain of 1530, ~0.003 %.

**Fix.** Not made yet. Either the capacitance on both loops' IIN is made
equal (I1OUT's wiring shortened in the compact cgen layout, design review
R28, or matched on I2OUT), or C_IN- is raised until 1 pF no longer
matters (the loop's crossover and C_OUT then scale with it, R20); the
model can carry the term meanwhile. The two-capacitor scr, which makes the
duty's effect second order, waits for it (open item vco-duty).
