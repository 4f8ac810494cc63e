# vco: the ramp-and-latch core that replaced the first relaxation vco

The first vco of this project (notes fll-vco-ring, fll-vco-latch,
fll-vco-period-spread, fll-duty-ratio) stopped with its latch stuck in a
two-loop run. It was replaced by the core now in cells/vco.spice. Each
failure met on the way there:

1. **One ramp, a delayed self-reset.** B (the detector) drove RST through two
   inverters, and RST reset B. That is a loop of three inversions: ngspice
   settled it at a DC mid-level (RST 0.73 V, ~100 uA). A NOR latch set by B
   and cleared by RST delayed was the same loop again and settled the same
   way. **Fix:** no pulse at all: two ramps take turns under an SR latch, the
   idle one held for a whole half-period.
2. **Holds taken straight from the latch.** Ramp and detector holds driven by
   QL and QLB (or by ordinary inverters on QL) withdrew the fired detector's
   set while QL was still mid-way; the symmetric latch then stayed at its
   metastable point (QL = QLB = 0.86 V, ~30 uA). **Fix:** low-threshold
   inverters (strong NMOS, weak PMOS, ~0.4 V) make the holds, so a hold starts
   only once the latch has decided.
3. **Latch fed from the detector's creep.** B creeps to ~0.45 V before the
   pair regenerates; a wide latch input began to flip there and flipped back,
   a ns glitch on CK that the logic would count. **Fix:** each B reaches the
   latch through a high-threshold inverter (long NMOS, trip ~1 V).
4. **Divide-by-two for an exact 50 % duty.** A transmission-gate toggle
   flip-flop clocked by QL raced: QL and QLB are both low for a latch delay,
   and with clocks from inverters the gates still overlapped for one inverter
   delay; its slave node stuck at 0.84 V. **Fix (for now):** no divider; CK is
   QL buffered and the duty rests on the two ramps' match (50.0 % nominal on
   the standalone bench). Under mismatch the duty error reaches f2/f1 through
   the ripple on IIN; this is on the pending list.

Result, standalone at tt, VC = 0.30 V: ring 1 21.3 kHz, ring 2 54.2 kHz,
period spread 0.16 % and 0.38 % (standard deviation), duty 50.0 %, 15 nA for
both rings at 1.8 V (development deck, not a signoff bench).
