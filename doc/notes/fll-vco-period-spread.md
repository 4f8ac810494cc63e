# vco: period varies 0.2-1 % from cycle to cycle in simulation

**Seen.** At constant VC the two-ramp vco's period varies by 0.2-1 % (std)
from one period to the next; the spread and even the mean move with the time
step and with abstol (1e-12 against 1e-15), and do not vanish at 20 ns steps.

**Cause.** Partly the ramp switch: with a switch in series with the starver
the starver's source or channel carried charge from one cycle to the next
(fixed: the starver now conducts all the time and the reset PMOS holds the
ramp at VDD against it). What remains comes from the slow start of each fire:
the pair regenerates over a few n UT / (dV/dt) ~ 2 µs at 0.1-0.3 nA, where pA
tolerances of the solver move the fire point.

**Fix / handling.** None in the circuit yet. It does not reach the code: the
scr takes C_SC V per period whatever the period's length, so the count over N
periods follows the charge balance and the spread does not accumulate. Benches
judge lock on the frequency over 8 periods, and run with
`.option method=gear reltol=1e-4 abstol=1e-15` (trapezoidal integration once
failed to start the core at all). A steeper fire (larger ramp current and
capacitance, or a lower-threshold N) is the circuit-side fix.
