# convert: the starved ring does not cut the whole circuit's CPU time

**Seen.** The ring vco and the two-capacitor scr of development commit
e9d835b (doc/notes fll-vco-ring-second), every transient bench at trtol
0.05 (doc/notes fll-ring-trtol). Development runs with `signoff sim`, up
to nine runs on the 8-core machine at once, cgen extracted:

| run | CPU | CPU a simulated ms |
|---|---|---|
| convert, tt, to DONE at ~5.9 ms | 77.8 min | 11.6 (two-ramp core at trtol 0.03: 13.4) |
| convert, ss_cold, 1.4 to 4.0 ms | | 8.8 |
| convert, ff_hot, 1.4 to 1.8 ms (stopped there) | | ~21 (two-ramp core: 16.7) |
| analog core without logic, ff_hot, first 0.4 ms, trtol 0.05 | 402 s | 16.8 |
| the same at trtol 0.3 | 281 s | 11.7 |
| the same, trtol 0.05 and ngspice's bypass | over 402 s | |
| both loops alone from bench currents, tt, 2 ms, trtol 0.05 | 285 s | 2.4 |

**Cause.** The cost is the number of time points at each CK edge times the
cost of a point of the whole circuit. A ring period has ten ring-node
transitions and twelve C-element edges besides CK's, about 20 time points
each at trtol 0.05; a point of the whole circuit (the extracted cgen's 375
devices and 1429 capacitors, nbias, the kit's clock-pin cells, the logic's
bridges) costs about three times one of the loops alone. The truncation
control is no longer the lever: trtol 0.3, which moves f2/f1 by 0.085 %,
saves only 30 %.

**Fix.** None found in this attempt (the third on the CI time, after
doc/notes convert-cpu-profile and convert-cpu-trials). The ring is not
adopted (open item vco-ring); the CI time stays open (ci-time). What is
left: fewer devices a time point in cgen (the rev. D cell), and fewer
events a CK edge.
