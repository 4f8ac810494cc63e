# vco: the starved ring, second attempt

The first ring (doc/notes fll-vco-ring) had three stages and a
threshold-based output stage. This one (development commit e9d835b) has
five stages starved on both sides and a restorer of C-elements. It works,
but it is not adopted: it costs the whole circuit as much CPU time as the
two-ramp core (doc/notes convert-cpu-ring), and the two-capacitor scr
built with it exposed the loops' unequal IIN capacitance (doc/notes
fll-loop-ratio-terms). Each failure met on the way, from
development runs of the vco alone (two rings, VC from the bench, tt,
`signoff sim` on a scratch configuration):

| seen | cause | fix |
|---|---|---|
| no oscillation for ~150 us after EN; nodes n2, n4 parked at 1.1-1.2 V | VP, the PMOS starvers' gate, slewed from VDD on one starver's current into ~1 pF of L=8 gates | starvers L=2 (NMOS) and L=1 (PMOS); VP settles in ~15 us |
| ring 2 (15 fingers) ran with 0.8-1.5 V swings, CK stuck, 40-100 nA | each large starver's drain (its virtual rail, ~5 fF at 0 V) shared charge with the ~4 fF output as the inverter turned on, so every node jumped halfway at once | ring 1 one finger, ring 2 four; both lock near one VC (~0.37 V at tt) |
| ring 1 drew 11 nA at 15.5 kHz | a two-level restorer left 75-215 ns edges into the first plain inverter: 0.29 pC of crowbar a period | a third level of C-elements (edges of a few ns) |
| 4.6 nA in the first level alone | its C-elements took adjacent ring nodes, whose edges overlap, so both networks conducted while both inputs were mid-rail | inputs two stage delays apart: c0 = C(n1, n4), ca = C(n3, n1), cb = C(n5, n3); 0.48 nA |
| a short pfet_01v8 leaks 1.95 nA at ff, 70 C (W=0.42, VDS 1.98 V), as much as a starver carries | short-channel leakage | ring and C-element PMOS are pfet_01v8_hvt L=0.15 (5.6 pA there); NMOS L=0.15 (13 pA) |

With these, ring 1 (ws 0.42) at VC = 0.35 V ran at 9.97 kHz with 3.2 nA
and ring 2 (ws 1.68) at 41.9 kHz with 11.1 nA; duty 50.2 % and 49.5 %. The
supply current split (ring 1 at 12 kHz): ring 1.74 nA, first level
0.48 nA, second 0.25 nA, third level and output 1.40 nA. The two-ramp core
it replaces drew 6.5 nA at 19.6 kHz (ring 1) and 25.9 nA at 82 kHz
(ring 2) in the same bench.

A restorer without its starved keepers ran 2.6 times faster in ngspice,
but its dynamic nodes drifted (ee from 1.8 V to 1.58 V within 10 us at
tt, pulled down through the next level's half-open stack), so the keepers
stay.
