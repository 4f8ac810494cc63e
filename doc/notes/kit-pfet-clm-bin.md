# Kit: pfet_01v8 with W=1 and L of 6 um or more is rejected at ss

**Seen.** At the ss corner ngspice stopped operating points with "Fatal: Pclm
= -0.00876 is not positive" for pfet_01v8 of W=1 and L=6, 8, 10 or 20 um
(cgen's bias units, nbias's cascode-bias diode, the benches' famp-like
loads). Inside a DC sweep the same devices ran without the message but gave
wrong currents, which showed as a VD1 drift at ss_cold.

**Cause.** The kit's ss card gives a negative channel-length-modulation
parameter for that geometry.

**Fix.** No pfet_01v8 of W=1 with L >= 6 um in the design or the benches:
cgen's units are W=1.5 L=12, nbias's diode stack W=1.5 L=20, the bench loads
W=2 L=4. An operating point of each of 19 pfet_01v8 geometries (those of
cgen, nbias and the benches, and the short ones of the vco) at ss, 0 and
70 C found no other; the whole netlist was not scanned device by device.
