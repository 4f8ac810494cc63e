# convert: where the CPU time goes with trtol 0.03

**Seen.** With `trtol=0.03` (doc/notes fll-solver-trtol) the convert bench
at tt advanced about 0.11 ms of circuit time per CPU minute with eight other
runs on the machine, so a conversion (DONE at ~6.1 ms) came within a few
minutes of the bench's 60-minute limit.

**Cause.** Every fast edge (CK, the scr's phases, the vco's latch, the kit's
cells on CK1 and CK2) is now resolved in steps of ~10 ps: in 100 us of the
analog core alone, 7000 of 8100 time points were steps shorter than 1 ns.
The cost of a time point then depends on what switches at each edge. The
first 0.4 ms of the convert deck at tt, one core each, all runs with the
same ~40 000 time points:

| deck variant | CPU |
|---|---|
| as landed: nine kit cells on CK1 and CK2, logic in d_cosim | 213 s |
| dac bridges' edges 10 ns instead of 1 ns | 211 s |
| six kit cells (one of each kind on each clock) | 157 s |
| no kit cells, logic in d_cosim | 123 s |
| no kit cells, no logic (analog core alone) | 106 s |

**Fix.** One kit cell of each kind on each clock (dfrtp_1, dlxtn_1, and2_0);
the second dfrtp_1 on CK1 and the two and2_0 whose B is low are replaced by
the transistors of their clock pins (the dfrtp_1's first clock inverter, the
and2_0's A gates). The power figure then lacks the internal clock power of
the second dfrtp_1 beyond its first inverter, about 0.5 nW by the kit's
typical Liberty (internal energy ~41 fJ a CK1 period at 19 kHz).
