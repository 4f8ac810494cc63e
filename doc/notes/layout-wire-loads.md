# layout: LVS refuses the schematic's estimated wire loads

**Seen.** `signoff run signoff/cgen.toml`, LVS of the drawn cgen: "the schematic
holds ideal elements, which can't be drawn: CWN, CWG1, ..." The same layout
against the same netlist without its `CW*` lines matches, with DRC clean and
the spec row met at all three corners.

**Cause.** The schematic still carries the ideal capacitors that stood in for
wiring before the block was drawn. A drawn block gets its wiring from
extraction (`parasitics = "c"`), and LVS has no device to match an ideal
element against.

**Fix.** Drop the `CW*` lines from `cells/cgen.spice` now that cgen is drawn; the
extracted netlist carries the wiring (about 20 pF in all, most of it the
isolated wells and n-wells to their surroundings).
