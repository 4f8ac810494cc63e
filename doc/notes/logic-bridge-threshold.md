# Logic in d_cosim: unknown state between two bridge thresholds

**Seen.** First run of the logic demonstration deck (win = 6, ck1 20 kHz, ck2
75.3 kHz): code 242 against 64*f2/f1 = 240.96, outside the +-1 count of the
gate synchroniser. The toggle record of the run counted 18 clean rising and
0 clean falling edges of ck1 out of 120 periods, and 0 of gck2.

**Cause.** The adc_bridge had in_low = 0.72 V and in_high = 1.08 V. Between
the two the bridge outputs the unknown state, and each 1 ns edge, taken in
more than one time step, passed through it. In Verilog both 0 -> X and X -> 1
are rising edges, so flops on ck1, ck2 and the gated clocks were clocked
twice on many edges (the ripple counter's first stage toggles on each).

**Fix.** One threshold, in_low = in_high = VDD/2, on every bridge into the
logic: no unknown state is ever produced. Code 241 against 240.96 after the
fix; the record shows 120/120 ck1 and 451/450 ck2 edges.
