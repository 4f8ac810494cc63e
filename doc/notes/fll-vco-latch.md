# vco: dead states of the thyristor/latch core

**Seen.** (1) At start-up both pairs fired with Q1 = Q2 = 0: each pair held by
its own thyristor, no reset active, 0.28 mA. (2) A pair that had started to
fire was reset by the latch before it finished (runt), then both fired.
(3) The latch stopped half-way (Q1 = Q2 = 0.81 V, 33 µA) and stayed there.

**Cause.** (1) With EN low the idle pair's nodes were undefined. (2) The latch
was first driven from Bk, whose slow pre-fire rise crossed the NOR threshold
before the thyristor regenerated. (3) A strong reset PMOS (W=1.5) recharged Ak
within ~0.1 ns, so the latch's set input vanished before the latch had
regenerated; gear at 0.2 µs steps then holds a balanced latch (an implicit step
much longer than the latch time constant damps its unstable mode).

**Fix.** EN low holds A2 high and B2 low (pair 2 armed, no current). The latch
is driven from inverters on Ak (threshold ~0.8 V, far below the fire point).
Pair k is reset by T_k only once the other latch output is high, and S_k is
10x weaker than N_k, so a_kn stays high until the latch has settled. A series
NMOS pair (a1n, a2n) on B2 breaks the both-fired state if it ever occurs.

**Open.** The balanced latch state (Q1 = Q2 = 0.81 V, 53 µA) is still met in
the two-loop run at tt (a development deck since removed, after the halves were made equal and
the breaker added): ring 2's core stops at 1.5 ms, and ring 1's frequency
wanders by +-10 % over 0.4 ms windows in the same run; lengthening
T_k and S_k (L=2) to widen the set pulse made the simulation crawl (tiny
steps) and was undone. A latch with a deliberate imbalance, or a set input that
is held until the opposite output is high (an SR latch with acknowledge), is
the next step.
