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

**Fix.** Built in development and not adopted (commit 6bb39b9): cgen
carried C_M, a MIM of 21.5 um square drawn over the dummy-well row, from
I2OUT to VDD, so that the extracted I2OUT carried 1.099 pF against
I1OUT's 1.101 pF. The bench model on the extracted cell (CI runs of
887ca9e and, at ff_hot, 6bb39b9) then gave:

| corner | core's f2/f1 against its own I2/I1 | model against the core (row model_agreement) |
|---|---|---|
| tt | +0.092 % (without C_M +0.29 %) | -0.073 % (without -0.351 %) |
| ss_cold | -0.018 % (+0.27 %) | -0.079 % (-0.386 %) |
| ff_hot | +0.114 % (+0.36 %) | -0.172 % (refused, core not steady) |

So the term is this capacitance. The whole-circuit runs took 20-37 %
longer with C_M (doc/notes cgen-cm-cpu), so the landed cgen has none and
the row stays open. The MIM's own capacitance follows the kit's cap
corners (+-11 %), the extracted well and wiring capacitance does not: at
ss_cold and ff_hot the two nodes then differ by about 0.1 pF, 0.04 % of
f2/f1 with one C_SC, and 0.16 % with the two-capacitor scr (doc/notes
scr-two-halves-cpu).

**Second fix, adopted.** The term is handed to the model. model_cgen.sp
puts 1 V of AC on each of cgen's pins at its loop's lock frequency and
takes the pin's capacitance from the imaginary part of its current: on the
extracted cell 1.0864 and 0.0401 pF at tt, 1.0870 and 0.0402 pF at
ss_cold (development runs). celsius.model adds each to its loop's C_IN-
in the mean-to-sample law, so loop 1's IIN is 5.59 pF and loop 2's 4.55 pF
at ss_cold, and the loop term comes out at +0.264 %. The model then read
f2/f1 0.088 % below the transistor core at ss_cold (development run of
bench model), against 0.386 % below without the pins. In the CI run of
a9d5530 the model stood 0.046 % below the core at tt and 0.088 % below at
ss_cold; at ff_hot the core's run passed its 840 s CPU bound and gave no
figure, so row model_agreement stays open there.
