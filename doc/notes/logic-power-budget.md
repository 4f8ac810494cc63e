# Logic power against its 50 nW budget (open)

**Seen.** The logic power estimate from the demonstration run's toggle record
and the kit's typical Liberty (celsius.logic_power; ck1 20 kHz, ck2 75.3 kHz,
clk 32.768 kHz, 6 ms run: 2 ms lock delay, one conversion of 64 ck1 periods,
then idle): 85 nW averaged over the run, 75 nW without the pins on ck1 and
ck2 that the run simulates as transistors. By clock net, averaged over the
run: clk 12 nW, gclk_b (status group) 17 nW, gck2 14 nW, gck1 8 nW, ck2 8 nW,
ck1 2 nW, ripple counter 3 nW, leakage 1.6 nW. Idle after lock about 30 nW;
during a conversion about 105 nW. The budget is 50 nW (Celsius-Ladder
architecture, rev. B, Budgets: supply current).

**Cause.** A sky130_fd_sc_hd flop costs ~41 fJ of clock-pin energy per
period at 1.8 V (Liberty), 3.1 nW at 75 kHz. The count itself is cheap (a
ripple counter, ~3 nW); the handshakes are not: 21 status flops run at
32.768 kHz during a conversion (three acknowledge synchronisers, two
activity monitors, the 7-bit time-out), and 7 flops plus a gate latch at
75 kHz in the ck2 domain.

**Fix proposed, not made in this cut.**
- Sample the activity monitors and the time-out at clk/4 (a 2-bit prescale
  and a fourth clock gate), watching counter bits 6 (ck2) and 5 (ck1) so
  nothing aliases: about -12 nW during a conversion; stopped-clock detection
  then takes ~16 ms instead of ~4 ms.
- Release the ck2 domain's reset synchroniser through its own gate once
  released, and drop rdy2 for a fixed wait in ck1: about -6 nW.
- Whether the budget applies to the average over the convert run or to the
  conversion alone decides how much of this is needed.
