# cfc: the IIN sawtooth frequency-modulated the rings

**Seen.** Both loops on one VREF, fed from PMOS mirrors at I2/I1 = 3.73
(development deck, tt): loop 2's frequency over 0.25 ms windows varied by 6 %,
and f2/f1 read +1.6 % against the current ratio. In the whole core, -2.25 %
against I(MB1)/I(MA1).

**Cause.** The switched capacitor leaves a sawtooth of ~C_SC/C_IN- x VREF on
IIN (C_IN- was 2 pF: ~50 mV). famp's proportional path carried it to VC,
which modulated the ring within each period; and the mean of V(IIN), which
famp holds, differs from the value that the scr samples by an amount that
grows with the sawtooth.

**Fix.** A 0.4 pF MIM from VC to VSS shunts the ripple, and C_IN- is 4 pF.
Window-to-window spread of loop 2: 0.65 %. Whole core at tt (schematic,
development deck, no logic): f2/f1 = 3.903 against I(MB1)/I(MA1) = 3.912,
-0.23 %. Sampled-loop phase margin from celsius.fll_margin on estimated block
figures: 52 deg (loop 1) and 87 deg (loop 2).

**Still open.** Period to period the CK periods still vary by 1.3 % (loop 1)
and 3.5 % (loop 2) in the whole core, against 0.16 % and 0.38 % for a free
ring: the 0.1 % lock band of the architecture is not reached over 16-period
windows. The code is a count over whole periods; whether the jitter reaches
it is judged by the convert bench's code_error.
