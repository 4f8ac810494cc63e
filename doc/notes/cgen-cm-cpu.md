# cgen: C_M on I2OUT cures the loops' ratio term but slows every whole-circuit run

**Built.** C_M, a MIM of 21.5 um square from I2OUT to VDD, drawn beside
C_BOK over the dummy-well row (development commit 6bb39b9). The extracted
I2OUT then carries 1.099 pF against I1OUT's 1.101 pF, so both loops' IIN
nodes match (design review R29; doc/notes fll-loop-ratio-terms).

**Seen.** The CI run of 887ca9e (`.ci/run` on a clean clone, empty HOME,
8 cores) and the CI run of 6bb39b9 (the same circuits, stopped after its
model bench) met the row model_agreement at every corner, and the codes
moved as R29 predicts:

| figure | with C_M | without (CI run of 618a99c) |
|---|---|---|
| model against the transistor core, tt / ss_cold / ff_hot | -0.073 / -0.079 / -0.172 % (ff_hot from 6bb39b9; in 887ca9e its core passed the 840 s CPU bound) | -0.351 / -0.386 % / refused |
| core's f2/f1 against its own I2/I1, tt / ss_cold / ff_hot | +0.092 / -0.018 / +0.114 % | +0.29 / +0.27 / +0.36 % |
| code error at tt / ss_cold | -0.378 / -12.5 counts | +0.50 / -13.1 counts |
| tester's count against the code at tt / ss_cold | 0 / -4 LSB | -1 / -3 LSB |

But every run of the whole circuit took longer, while the runs of cgen
alone did not (wall minutes, eight runs on eight cores):

| run | with C_M | CI run of c4c8c53 |
|---|---|---|
| startup, tt / ff_hot | 5.9 / 14.1 | 8.3 / 16.2 |
| model (blocks and the core), tt | 17.1 | 14.3 |
| line, tt | 53.0 | 38.7 |
| convert, tt / ss_cold | 92.1 / 68.8 | 69.6 / 50.2 |
| convert, ff_hot | ~117 | 83.7 |

`.ci/run` of 887ca9e took 130.3 minutes, against 99.9 for c4c8c53, past
CI's 120-minute limit, and ended SIGNOFF FAIL for celsius: the model's
core at ff_hot passed its 840 s CPU bound, so row model_agreement, taken
off the pending list for that run, had no figure there.

**Cause.** Not confirmed. With C_M the extracted I2OUT couples more to
cgen's own nodes: 42 fF to IBC (cgen's nA bias node from nbias; 8.2 fF
before), 41 fF to I1OUT (16.3 fF before) and 8.6 fF to the stack gate G9
(below 1.5 fF before). Each CK2 edge steps I2OUT by
~30 mV, so at 74 kHz it kicks cgen's bias and loop 1's IIN, whose nodes
relax over microseconds to milliseconds at nA currents; the truncation
control then keeps the steps short for longer after every edge.

**Fix.** Not adopted: the landed cgen has no C_M, and row model_agreement
stays open. Next: draw C_M with its top-plate lead clear of the IBC and
I1OUT tracks (or shielded by VDD), check the couplings in the extraction
and the cost on a short run of the analog core, then adopt it.
