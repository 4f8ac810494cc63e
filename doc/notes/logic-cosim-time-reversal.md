# Logic in d_cosim: "time reversal" errors from the Icarus shim

**Seen.** The whole-circuit convert run printed 164 lines
`Error: time reversal (a->b) in Icarus Shim VPI!`, the logic demonstration
deck 138; in each, b (SPICE's new target time) lies at most 0.99 ns before a
(the Verilog time). signoff voids a run whose log has a line starting with
`Error`.

**Cause.** d_cosim cannot abandon a time step. When ngspice rejects a step
after the Verilog side has advanced into it, the next target time is earlier
than the Verilog time. The shim of ngspice 45 advances Verilog in whole
ticks of the design's global time precision, to the last tick at or before
the SPICE target, and reports a time reversal when the target plus one tick
is still before the Verilog time. With `timescale 1ns / 1ps` the tick was
1 ps, so nearly every rejected step that the Verilog side had entered was
reported.

**Fix.** `timescale 10ns / 10ns` in the logic and in its d_cosim wrapper (the
co-simulated design, whose finest precision is the global one). Verilog now
stands at most one back-up (under 1 ns) ahead of a backed-up target, less
than a tick. The logic has no delays: each input is applied at the tick at
or before its SPICE time, and d_cosim still places each output at the SPICE
time of the input that caused it plus its 1 ns delay. The Icarus benches keep
their 1 ps timescale. d_cosim's own notice "XSPICE time is behind vtime" (no
`Error`) still reports the same back-ups.

**Checked.** Logic bench: the same 549 output changes at the same times as
with the 1 ps logic. Demonstration deck: no time-reversal line (13 of
d_cosim's notices); code 241 against 64*f2/f1 = 240.96 as before; BUSY rises
at 2.198271 ms (was 2.198269 ms), DONE at 5.921418 ms (was 5.921413 ms).
Convert deck with the 10 ns logic (the analog cells as they stood then): no
time-reversal line and no line starting with `Error` (164 before), 345 of
d_cosim's notices; code 257, DONE high, ERR low.
