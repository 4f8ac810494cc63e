# convert: where the CPU time goes with trtol 0.03, and the clock-pin loads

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

**Seen again.** With the extracted cgen the first 0.3 ms of the convert
deck at tt (one core, development run) took 24 576 time points (7 543 of
them rejected) and 72 640 Newton iterations. ngspice's own account: 71 %
of the time in loading the devices, 12 % in factoring the matrix. The
accepted points come in one burst of 310-390 points a CK edge, most of
them steps of 2-5 ps while the vco's latch, CK, the scr's phases and the
cells on CK switch, and then a few tens more at the logic bridges' events.
Between bursts the step is 0.1-1 us. A point costs ~2 ms: ~760 MOSFETs,
half of them the extracted cgen's 375. The same 0.3 ms with other
settings:

| deck variant | time points | Newton iterations |
|---|---|---|
| as landed (trtol 0.03) | 24 576 | 72 640 |
| bridges' and d_cosim's delays 0.1 ns instead of 1 ns | 24 774 | 73 091 |
| ngspice's bypass | 62 047 | 146 513 |
| trtol 0.05 | 20 444 | 62 642 |
| the six whole cells on CK1 and CK2 replaced by their clock pins | 24 176 | 71 135 |

trtol 0.05 does not hold the vco's period (doc/notes
fll-vco-trtol-corners). The clock pins alone took 13 % less CPU time a
Newton iteration than the whole cells: 1.82 ms against 2.10 ms in the
bridges' variant run beside it (the timings of the other runs were taken
with more runs on the machine and are not compared). The whole convert
deck at ff_hot, both loads side by side (development runs): the clock
pins reached 2.05 ms of circuit time in 45.6 CPU minutes, the whole cells
1.56 ms in 44.6. All of the gain came in the first 1.1 ms, while the loops
were still locking; from 1.6 to 2.05 ms both advanced 0.059 ms a CPU
minute.

**Second fix.** Every cell on CK1 and CK2 is now the devices of its clock
pin only: the first clock inverter of each dfrtp_1 and dlxtn_1, the A
gates of each and2_0 (with the B device where B is high), each with an
estimate of the gates that its output drives inside the cell. CK sees the
same gates as before. The cells' internal energy on CK1 and CK2 now comes
from the kit's Liberty with the rest of the logic (celsius.logic_power,
no net left out), so the first inverters' own switching is counted twice,
on the safe side. In the CI run of a9d5530 at tt the transistor part of
the power fell by 0.6 nW (242.17 against 242.75 nW) and the logic's part
rose by 7.4 nW (42.62 against 35.19 nW), to 284.79 nW in all; the
conversion took 68.3 CPU minutes against 74.9 with whole cells, with the
same code (223) and tester's count.
