# layout: a second build drew over the first

**Seen.** The first build of `layout/cgen.tcl` was clean in DRC and LVS; the
same script run again gave 70 DRC rules broken (licon, difftap, nsdm/psdm
overlaps by the ten thousand) and every port shorted to the substrate.

**Cause.** Magic's `load` reads a cell from the working folder when a `.mag` of
that name exists. The second run found `cgen.mag` and the device cells of the
first, and the kit's generators then drew each device a second time into a cell
that already held one, while the top cell kept the first run's wiring.

**Fix.** The script deletes the `.mag` and `.gds` files in its output folder
before it draws anything, so every build starts from empty cells.
