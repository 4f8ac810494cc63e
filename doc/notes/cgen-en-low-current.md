# cgen: 25 uA with EN low

**Seen.** The whole core with EN low drew 25.5 uA at 1.62 V (in the supply
currents of a development run of the line bench).

**Cause.** While held, XH2..XH16 pull every follower output G_k to VDD so
that the stack devices are on; the lvt followers, with their gates near VREF
and their drains at VSS, then conduct ~1.7 uA each from the holds.

**Fix.** The followers' drains return to VSS through one switch, XFD, that is
open while held. The whole core with EN low then draws 3.1 nA (tt, 27 C,
1.8 V) and 3.6 nA (ss, 70 C, 1.62 V) from VDD in an operating point.
