# Logic bench: failures of the first run (bench faults, not the logic)

First run of the self-checking bench: 349 checks, 4 failures, each traced to
the bench and fixed there; the logic was not changed for them.

- **Tester count 237 against code 241.** The tester process read the tclk1
  edge counter in the same time step as the always block that increments it
  (a race), so it gated 63 periods. Fix: the tester waits on 64 tclk1 rising
  edges itself.
- **"gck1 stopped while idle" failed.** The check began 3 clk periods after
  done, while the ck1 domain was still clearing its request (two
  synchroniser stages in each of ck1, ck2 and back, ~8 clk periods at
  20 kHz). Fix: the idle check starts 30 clk periods after done.
- **Stopped ck2 seen after 141 clk, bound 136.** The time-out counts
  TIMEOUT_CYCLES from the last moment both activity monitors had changed,
  which can be up to 8 ck1 or 16 ck2 periods before the clock stops. Fix:
  the bound is TIMEOUT_CYCLES + 24 clk periods (the design's own bound).
- **"reset mid-window clears every output" failed with every output 0.**
  Icarus 13 returned 1 from `$isunknown` on a fully known concatenation of
  the outputs in that statement. Fix: the bench tests for unknown bits with
  the reduction XOR (`^v !== 1'bx`), which is exact; the reset test samples
  bit by bit with `!==`.
