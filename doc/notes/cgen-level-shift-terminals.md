# cgen: level-shift followers drawn with drain and source swapped

**Seen.** In the first netlist the OTA's PMOS level-shift followers were
written `XLP SP INP VSS SP` (drain at the shifted node, source at VSS). The
loop had no working follower: VN settled at -1.7 V with the pass device fully
on.

**Cause.** A terminal-order slip (the kit's order is d g s b).

**Fix.** `XLP VSS INP SP SP`: drain at VSS, source and n-well at the shifted
node. VN then regulates to VREF within 1.3 mV at tt.
