# nbias: the reference current moved ±30 % at the process corners

**Seen.** The first self-cascode reference had M3 one device W=0.5 L=8 and
M4 one device W=4 L=8 (K = 8 by width). At 27 C the current was +34 % at ss
and −31 % at ff against tt, where a self-cascode reference should follow
only mu Cox UT^2 (a few %). X, the PTAT node, moved +12 % and −12 %.

**Cause.** The kit's corner shift of VT (`delvto`) is scaled per device by
(0.035 * 7 / W + 0.965): 1.46 for W=0.5, 1.03 for W=4. The ss shift of
+15 mV became +21.8 mV on M3 and +15.4 mV on M4, a 6.4 mV offset across the
pair, which moves X by the same amount; the loop multiplies a change of X by
about 5 in the current.

**Fix.** Every NMOS that must match (M3, M4 and the output bottoms) is the
same unit device, repeated (M4 = 24 units, not one wide device); the SCM
stacks M1 and M2 share one unit too. With units the spread at 27 C fell to
±4 % (tt 11.85 nA, ss 12.17 nA, ff 11.59 nA in the present cell).
Cascodes may differ in width: a few mV on a cascode's VGS only moves a
bottom device's VDS.
