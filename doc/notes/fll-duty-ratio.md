# cfc: f2/f1 1.6 % high from unequal CK duty

**Seen.** Both loops at tt with I2/I1 = 3.731 (measured): f2/f1 = 3.7915,
+1.63 %. f1 was 1.3 % above I1/(C_SC VREF), f2 3.0 % above I2/(C_SC VREF).
CK duty: 52.4 % (ring 1) and 48.9 % (ring 2).

**Cause.** famp regulates the mean of V(IIN); the scr takes the value at the
end of phase 1. With C_SC/C_IN- = 0.63 the sawtooth on IIN is ~30 % of VREF, and
mean/sampled = 1.030 at 50 % duty with a slope of about -0.5 per unit of duty
(hand model of the IIN waveform, matches the +1.6 %). The two halves of the
vco core were not equal (NOR3 against NOR2, EN devices and the output buffer
on one side only), and fixed delays weigh more at 75 kHz.

**Fix.** The two halves now carry equal devices and loads (third NOR input tied
off, dummy EN devices, dummy buffer): duty 49.99 % and 50.00 % at 20 and 41
kHz on the bench. A static divide-by-2 for an exact 50 % duty was tried and
removed: clocked by Q1 and its local inverse it raced through (master opened
before the slave closed) and slipped cycles; see the open item below.

**Open.** Duty is now set by matching of the two ramps (MIM and starver
mismatch: ~1 % duty, ~0.5 % on f2/f1 per loop before calibration; a constant
ratio error is removed by the two-point calibration, a temperature-dependent
one is not). Options: a correct divide-by-2 (core at 2f, ~+1-3 nA), or C_IN-
~10x larger with the proportional path rescaled (sensitivity falls with
C_SC/C_IN-).
