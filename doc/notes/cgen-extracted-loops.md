# cgen: the regulation loop loses phase margin on the extracted cell

**Seen.** Bench cgen_loop on the extracted cgen (development run, after the
estimated wire loads CW* left the schematic), pm_deg of the regulation and
the servo loop: 38.1 and 53.5 (tt), 42.6 and 20.2 (ss_cold), 35.5 and 68.7
(ff_hot), unity gain at 1.84, 1.87, 1.96 kHz for the regulation loop. The
schematic gave 72.3, 79.5, 62.0 for the regulation loop (cgen-vd1-mismatch).
Row cgen_stability >= 45 deg: missed at every corner.

**Cause (to confirm).** The drawn cell carries its own capacitance, about
20 pF, most of it the isolated wells and n-wells (layout-wire-loads): the
stack nodes and VN gain a second pole near the regulation loop's crossover,
which C_C (4.2 pF) set with the schematic's estimates.

**Fix.** Not yet made. To try: a larger C_C (lower crossover), or the pole
of VN moved up. The servo's 20 deg at ss_cold is unchanged by extraction.
