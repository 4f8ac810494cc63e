# line: runs without a fixed seed differ, and so does the loops' start

**Seen.** Two runs of the same whole-circuit deck outside signoff (the
kit's models by `.lib`, no `.option seed`) differed from the first time
point: the loop filter nodes, held only by leakage while EN is low, sat at
1.77226e-9 V in one and 1.77229e-9 V in the other. After EN, ring 2 stopped
after one period in the first run (70 s of CPU for 3 ms); in the second it
ran on (850 s).

**Cause.** Without a seed ngspice draws its random numbers from the clock,
and the kit's models use them even at the typical corner with mismatch
off, at the 1e-14 V level. The loops' start from EN amplifies that much.

**Fix.** Runs outside signoff carry `.option seed=1`, as signoff's own
header does, and repeat. That the start of the loops depends on a
difference of 1e-14 V is a property of the loops, listed with them.
