# flow: OpenSTA on the ripple counters' generated clocks

**Seen.** With every ripple stage of the logic a generated clock (design
review R17), in development runs of bench flow: (1) OpenSTA never finished
computing a divided clock's latency; (2) the last stages of the 16-stage
chain gave hold slacks of -7.45 ns that the circuit does not have. On the
synthesised netlist with only the gated clocks defined, 31 endpoints were
unconstrained (27 ripple-stage D pins, the two activity synchronisers'
first flops, tclk1 and tclk2).

**Cause.** (1) The latency search looped through the clock-gate latches'
D to Q arc. (2) OpenSTA keeps times in single precision: at the true rates
the chain's last edges sit near 1.6e8 ns, where times resolve to ~8 ns.

**Fix.** (1) The latches' D to Q arc is cut, with `set_max_time_borrow 0`
so that each enable settles before its latch opens and nothing passes D to
Q. (2) Each stage after the first is put on the first stage's waveform
(period 2T): every edge still falls on a rising edge of the gated clock,
and a stage's own checks get less time than they have, the safe side.
tclk1 and tclk2 get an output delay against ck1 and ck2. The bench then
prints 0 unconstrained endpoints, 0 route violations and hold slack 0.597
and 0.186 ns at the slow and fast corners (CI run of 618a99c).
