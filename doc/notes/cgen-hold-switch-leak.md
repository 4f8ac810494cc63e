# cgen: VD1's TC followed the supply on slow transistors

**Seen.** Bench cgen_dc on the extracted cell at ss, 0 to 70 C (development
runs, `signoff sim` with `--at vdd`): TC of VD1 140.5 ppm/C at 1.62 V, 177.7
at 1.8 V and 226.0 at 1.98 V (limit 150). The cold end rose with the supply
(VD1 at 0 C 8.034, 8.062 and 8.101 mV) while the hot end hardly moved (7.956
to 7.975 mV). Typical and fast transistors stayed at or below 37.8 ppm/C.
The sign-off corners run slow transistors at 1.62 V alone, so no bench had
shown it. Row vd1_tc_supply of `signoff/celsius.toml` now takes the TC at
both ends of the supply at every corner.

**Cause.** Each upper level's gate G(k) carries its hold switch XH(k), an
off PMOS from VDD, beside its two follower units. VR, the replica of 24
units that sets the servo's bias, had none. ngspice puts gmin (1 pS) across
every junction, so XH(k)'s drain junction feeds G(k) with about (VDD - G(k))
x 1 pS, 1.1 to 1.6 pA a level. At ss, 0 C a unit runs at ~39 pA (doc/notes
cgen-follower-current), so the upper followers ran 1.5 to 2 % above the
replica. Their VSG, each upper device's VGS, then stood above VR, the
foot's, and VD1 rose by a part that grows with VDD and fades as the units'
current rises with temperature. With gmin at 1e-16 S and no other change,
the TC fell to 14 ppm/C at 1.62 V and at 1.98 V, so the kit's own junction
and channel leakage play no visible part (development runs on the extracted
netlist).

**Fix.** Twelve off copies of the hold switch on VR (XHR1..XHR12, one a pair
of units, as on each upper level), drawn in the hold switches' row. The leak
from VDD a unit is then the same on VR as on G(k), in simulation and for the
switches' junction and channel leakage in silicon. cgen_dc on the extracted
cell (development run, `signoff sim signoff/celsius.toml cgen_dc --samples
0`): TC at most 76.0 ppm/C (ss, 1.98 V), 67.2 at ss_cold, 21.0 at tt and 9.4
at ff_hot; VD1 7.876 to 7.921 mV; I2/I1 error after calibration -0.16 to
+0.29 C. At ss, 1.8 V, 27 C the crossing that had given 177.7 now gives 65.3
ppm/C.

**Left.** With the replicas and gmin at 1e-16 S the TC at ss is 12 to 22
ppm/C, so the remaining ~55 ppm/C is gmin on the junctions whose voltage
rises with the level (each source unit's and follower's drain junction),
which leave the upper units short by ~0.15 pA against the replica's. That is
within the row, though above the budget of 50 ppm/C in the architecture
(rev. D, Budgets).
