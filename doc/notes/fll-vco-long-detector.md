# vco: the long detector quartered the frequency

**Seen.** With the detector PMOS XP1, XP2 as pfet_01v8 W=0.42 L=1 (the
floor fix of doc/notes fll-vco-ff-floor) and the rest of the first core
kept, ring 1 at tt, VC 0.30 V gave 4.7 kHz against 21.8 kHz (development
runs v1a and orig, vco alone, trtol 0.03). The lock VC would have moved up
by ~80 mV at every corner, away from the replica diode's preset in cfc.

**Cause.** The swing. A falls at the same ~8 mV/us (I_s / C_A, with the
9 fF MIM), but the long detector fires only at A ~1.15 V: dV ~0.65 V against
~0.25 V for the short one, whose drain-induced barrier lowering let B creep
up from VSG ~0.15 V. f = I_s / (2 C_A dV) fell by that ratio, and the charge
per period rose by it.

**Fix.** No ramp capacitor: A's load is the detector's gate (~3.7 fF), the
junctions and the wire, ~8 fF at ring 1's width. The vco alone at the lock
points of fll_loop then gives, against the first core at its own lock
points (development runs v5 and orig, trtol 0.03):

| corner | ring | VC | f | supply current |
|---|---|---|---|---|
| tt, new | 1 | 0.2915 V | 20.23 kHz | 6.62 nA |
| tt, first core | 1 | 0.2953 V | 19.95 kHz | 7.97 nA |
| tt, new | 2 | 0.3164 V | 76.04 kHz | 23.34 nA |
| tt, first core | 2 | 0.3178 V | 75.73 kHz | 28.61 nA |
| ss_cold, new | 1 | 0.3545 V | 20.27 kHz | 4.56 nA |
| ss_cold, first core | 1 | 0.3803 V | 20.35 kHz | 6.31 nA |

The larger swing also weighs the detector's VT mismatch less. Eight
mismatch samples of ring 1 at tt (development runs, kit mismatch on,
seeds 11 to 18, at the lock VC of each core) gave a CK duty of
50.1 +- 1.3 % (standard deviation) against 48.7 +- 1.8 % for the first
core, and a frequency spread from sample to sample of 1.5 % against 5.7 %.
The duty's spread still reaches f2/f1 (pending: vco-duty).
