# cgen_dc: the false DC state is nbias's zero-current state

**Seen.** Bench cgen_dc with 30 mismatch seeds prints, for a few seeds, VD1
far outside the stack's range at the sweep's last point (0 C): -275.85 mV at
tt sample 13 with the cell of design review R11's first run (sign-off sim,
schematic), +270.9, +272.4, +267.9 and +267.4 mV at tt samples 3, 12, 16 and
25 with the first rev. C sizes (development run, schematic). Every other
point of those seeds sat at 7.9-8.1 mV.

**Cause.** nbias + cgen has more than one DC solution, and the sweep jumps
to another when a point fails to converge from the last one. The node
voltages of tt sample 3 at 0 C (same run): G1 21 mV, BOK 54 mV, HOLD at VDD,
PB, PG, PREP at VDD, every G(k) at VDD, VN 264 mV. nbias carries no current
(its zero state, doc/notes nbias-dc-zero-state), the bias detector says so,
and cgen is held: the printed "VD1" is a held stack, not a working state.

**Start-up transient of the same seed.** A supply ramp (10 us, EN with the
supply) at 0 C does not end there: nbias starts (BOK 1.80 V, HOLD 43 nV,
G1 0.326 V after 3 ms). So the DC state is not a start-up fault of the
bias. The same transient, with the rev. C cell as it now stands, had not
brought the stack to its working state after 3 ms either (VN -23 mV, VD1
-3.9 mV, I1 0.24 nA, development run): that is the cell's start-up fault of
cgen-follower-bias-start, not the DC state.

**Fix (bench).** cgen_dc checks every point of its sweep: BOK above and
HOLD below VDD/2, G1 above 0.1 V, VN within 10 mV of VREF, VD1 within 1 to
30 mV. A point that fails is taken again from a start-up transient at that
temperature (supply and EN ramped in 10 us, values averaged over 2.7-3.0
ms); if that is not started (VD1 4 to 16 mV) or not settled (VD1 moving
more than 20 uV from 2.4-2.7 to 2.7-3.0 ms), the run prints a message, no
vd1_mv and no table, and fails. The settled test came after ss_cold seed 13
was accepted at 29.4 mV from an unsettled transient (development run). With the rev. C cell, tt, 30 seeds: 29 seeds pass
every point from the sweep; seed 3 is refused at 0 C (development run).
