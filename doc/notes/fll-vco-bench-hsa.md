# vco: ring 2's starver gave NaN in a plain ngspice deck

**Seen.** A development deck of the vco alone (kit header copied from a
signoff run folder, ngspice -b) failed its operating point with every node
at NaN for ring 2's width (ws 6.3, nf 15), and for ws 5.04 (nf 12); ring 1
(nf 4) and ws 4.62 (nf 11) ran. A single nfet_01v8 W=6.3 nf=15 L=8 at
VGS 0.3 V failed the same way. The fll_loop bench ran ring 2 at the same
sizes without trouble.

**Cause.** The kit's models expect ngspice's HSPICE compatibility mode.
Signoff's runs have it (their logs say "Compatibility modes selected: hs a");
a deck run by hand in a folder with no .spiceinit does not.

**Fix.** `set ngbehavior=hsa` in the .spiceinit of any folder where the
kit's decks are run by hand (with `set num_threads=1`).
