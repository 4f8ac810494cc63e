# vco: the ramp hold threw A above VDD when it let go

**Seen.** With the holds XS1, XS2 made pfet_01v8 W=2 L=0.5 (to cut their
off current at ff, 70 C), each ramp started from ~2.0 V at 1.8 V supply:
A1 overshot to 2.01 V when the latch handed the ramp over and first had to
fall back to VDD before the detector could see it (development run v1,
vco alone, tt, ring 1, VC 0.30 V, trtol 0.03). With the short hold of the
first core (W=2 L=0.15) the overshoot was 0.09 V.

**Cause.** Charge injection: when H1B rises the hold's channel charge
(~Cox W L (VSG - VT), ~10 fC at W=2 L=0.5) splits to its drain on A, an
~8 fF node once the MIM is gone. The drain-to-well junction clamps the
overshoot, so the dead time at the start of each ramp varies with the
corner and caps the frequency.

**Fix.** The holds are pfet_01v8_hvt W=0.42 L=0.15: ~0.5 fC of channel
charge, off current ~7 pA at ff, 70 C (VSD 1.7 V; 1.5 nA for the short
pfet_01v8 of that width). That leak is above the starver only at VC
< ~0.1 V at ff, 70 C, where the ramp then stops (no edge in 0.6 ms at
0.05 V), far below the lock point (0.198 V).
