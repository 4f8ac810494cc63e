# Logic power: 112 nW during a conversion against a 50 nW budget

**Seen.** Conversion with N = 64 (ck1 20 kHz, ck2 75.3 kHz, clk 32.768 kHz),
averaged from the first rise of BUSY to the first rise of DONE, the interval
over which the convert bench averages the supply: 104 nW from the toggles and
the kit's typical Liberty (celsius.logic_power), plus 8.2 nW in the
transistor cells on ck1 and ck2 (logic demonstration deck): 112 nW. The
budget is 50 nW (Celsius-Ladder architecture, rev. B, Budgets: supply
current). Averaged over the whole 7 ms run (2 ms lock delay, the conversion,
idle) the estimate was 66 nW; idle after the lock delay 14 nW.

**Cause.** A sky130_fd_sc_hd flop costs ~41 fJ of clock-pin energy a period
at 1.8 V (Liberty), 3.1 nW at 75 kHz, 1.3 nW at 32.768 kHz. During a
conversion 21 status flops ran at 32.768 kHz (three acknowledge
synchronisers, two activity monitors, the time-out), seven free-running
state and reset flops on clk, seven flops and a gate latch at 75 kHz in the
ck2 domain (request synchroniser, reset synchroniser, ready, gate
synchroniser, finish) and an 11-bit synchronous gate counter on ck1.

**First proposal, not enough.** Sampling the monitors and time-out at clk/4
and gating the ck2 reset synchroniser would have saved about 18 nW: 94 nW.

**Fix (rtl/celsius_logic.sv).**
- Chained four-phase handshake: clk -> ck1 -> ck2 -> clk. ck1 opens the gate
  once it sees the request; ck2 synchronises the gate with one free-running
  flop and one flop behind a clock gate (no request, reset or ready flops on
  ck2); clk reads the end of the count from the gate closed in ck1 and the
  gate seen low in ck2, after ck2 was seen to follow it up.
- Status group (synchronisers, monitors, time-out) at clk/8 from a 3-stage
  ripple prescaler, both gated off outside a conversion and its drain.
  Monitors c1[5] and q2[6] change at most once per 244 us tick up to 75 kHz
  and 150 kHz. The time-out is 512 clk periods (15.6 ms, was 3.9 ms), long
  enough for those bits at the slowest clocks the logic bench runs.
- Main group (state, flags, window setting, code, the clk reset
  synchroniser) behind a data-driven clock gate: clocked only on the clk
  edges where its next state differs.
- The ck1 gate counter is a ripple counter with a terminal-count compare.

**After.** Same conversion, same window: 34.9 nW from the toggles and
Liberty (leakage 1.5, data toggles 5.8; by clock net: gck2 and the ck2 count
11.6, status group 4.3, the clk pins of four clock gates 3.6, prescaler 3.6,
gck1 and the gate counter 3.9, main group 0.7) plus 5.2 nW in the
transistor cells on ck1 and ck2: 40.1 nW, within the 50 nW budget. Whole
7 ms run 26.6 nW from the toggles; idle after the lock delay 5.1 nW.

**Costs.** A stopped ck1 or ck2 is caught after up to 15.6 ms plus four
status ticks (the logic bench measures 486 and 521 clk periods, bound 544).
DONE follows the closing gate by up to about 0.75 ms (three status ticks).

**Left open.** The convert bench's post script reads the whole-run toggle
record (26.6 nW here), not the conversion window; the d_cosim wrapper now
also writes the window's record, logic_toggles_window.txt, in the run
folder. The convert deck's transistor loads on ck2 are still the earlier
logic's (two dfrtp_1 and an and3_1 where the logic now has one dfrtp_1).
