# Logic in d_cosim: CPU time of the demonstration run

**Seen.** `tran 20n 6m` had used 10.5 min of CPU at 4.4 ms of 6 ms.

**Cause.** Without a maximum step ngspice bounds the step by TSTEP, so 20 ns
forced 300 000 points. The rest of the cost is the kit's transistor cells on
ck1 and ck2 (eleven cells): every 1 ns clock edge drives their internal nodes
through sub-ns transitions.

**Fix.** `tran 1u 6m`: edges are still placed by the sources' breakpoints and
the step control. Measured on one core: 248 s user for 6 ms with the
eleven load cells (66 457 points), 9 s with them removed. The load cells are
what the whole-circuit run will pay per corner for the clock loads of the
design review's R7 (Design review of the architecture, rev. A to rev. B); no
further change made here.
