# cgen: the well junctions broke the operating point

**Seen.** The first cgen netlist, with the 15 isolated p-well junctions
(`sky130_fd_pr__model__parasitic__diode_pw2dn`) given `area=78 perim=38` (um2
and um, as other devices take their sizes under the kit's `scale=1u`), gave an
operating point with stack nodes at -0.25 to +0.25 V and a microampere on
I1OUT. Alone, the same diode gave exactly zero current, forward or reverse.

**Cause.** The kit's pw2dn model is an ngspice level-3 diode whose area and
perimeter are not read through the 1 um scale in the same way as the MOS
sizes; given in um2 the junction was degenerate.

**Fix.** The junctions take SI units (`area=78e-12 perim=38e-6`); the operating
point is then sound (VD1 = 7.76 mV at tt). In this form the junction's own
saturation current is far below ngspice's gmin (1 pS), so what the simulation
shows as the well leak is gmin's 1.7 pA per junction at 1.8 V, not the kit
junction's 0.1-0.3 pA at 70 C. The dummy wells on I1OUT cancel either. The
leak of the kit junction itself is therefore not simulated; this stands in
`signoff/pending`.
