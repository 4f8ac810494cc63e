# vco: at ff, 70 C the rings do not slow below ~200 kHz

**Seen.** The analog core alone at ff_hot (ff, 1.98 V, 70 C; development
run with trtol 0.03, EN at 20 us) ran both rings at about 200 kHz from the
start. Both famps then drove their VC down, from 0.20 V to 5 mV (loop 1)
and 18 mV (loop 2) by 1 ms, V_IN- fell to 15 mV and 67 mV against VREF's
128 mV, and the rings kept their ~200 kHz. In the convert bench the loops
never lock at this corner and the run ends at its time limit. The fll_blocks
runs at ff_hot show the same floor: ring 1 gives 200 kHz at VC = 0.20 V and
228 kHz at 0.26 V, so the vco's gain and lock point that fll_loop derives
there rest on an extrapolation far outside the measured points.

**Cause.** The detector PMOS (XP1, XP2: pfet_01v8 W=0.42 L=0.15, gate on
the ramp, source at VDD) leaks enough at ff and 70 C to charge its detector
node past the holder, whose current falls with VC, so the pair fires
without the ramp. The vco alone at ff_hot (development runs, trtol 0.03,
ring 1 width, 0.3 ms) ran at 199 kHz with VC = 0.05 V and 203 kHz with
VC = 0.2 V; the same cell with both detector PMOS as pfet_01v8_hvt gave no
edge at either VC in that time.

**Fix.** Every PMOS on a ramp or detector node is now long or hvt:
detector XP1, XP2 pfet_01v8 W=0.42 L=1 (off current at ff, 70 C ~2 pA,
the junction and gmin level), holds XS1, XS2 pfet_01v8_hvt W=0.42 L=0.15
(~7 pA; doc/notes fll-vco-hold-injection for the size), EN pull-ups XAE1,
XAE2 pfet_01v8 W=0.42 L=0.5. The long detector fires at a larger swing
(A falls ~0.75 V at tt instead of ~0.25 V), so the 9 fF MIM ramp capacitors
were removed (doc/notes fll-vco-long-detector). The vco alone (development
runs, trtol 0.03, schematic of cells/vco.spice):

| corner | ring | VC | f | note |
|---|---|---|---|---|
| ff_hot | 1 | 0.05 V | no ramp in 0.6 ms | A held by the holds' leak |
| ff_hot | 1 | 0.10 V | 3 edges in 0.6 ms (< 5 kHz) | |
| ff_hot | 1 | 0.15 V | 8.7 kHz | |
| ff_hot | 1 | 0.20 V | 20.9 kHz | lock 0.198 V |
| ff_hot | 1 | 0.25 V | 54.0 kHz | |
| ff_hot | 2 | 0.10 V | 3 edges in 0.4 ms | |
| ff_hot | 2 | 0.20 V | 43.0 kHz | lock 0.229 V |

A step of VC from 0.05 V to 0.20 V at 200 us restarts the ramp (3 edges in
the next 150 us, ring 1); the old core gave 39 edges in the first 200 us
at 0.05 V. fll_loop at ff_hot (VC points 0.18 and 0.24 V) gives lock points
0.198 V and 0.229 V between its measured points, and pm_deg 59.4 and 96.6.

The analog core alone at ff_hot (development run of the line bench's core
deck at 1.98 V, EN at 20 us, 2.5 ms, trtol 0.03, cgen.spice of the work
tree) now locks both loops: VC1 0.204 V and VC2 0.243 V from 1.5 ms on,
f1 22.83 kHz and f2 97.41 kHz (period spread over 2.00-2.25 ms 0.009 % and
0.023 %); loop 1's periods settle below 0.1 % spread from ~1.6 ms, loop 2's
from ~0.9 ms. Lock, code and tester_count at ff_hot wait for the convert
bench.
