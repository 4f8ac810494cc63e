# cgen: VD1 over 30 mismatch seeds with the rev. C sizes

Bench cgen_dc, schematic, seeds 1..30 (signoff sim, development runs on a
copy of the work tree), with MA1 on VR (design review R11) and the sizes of
cells/cgen.spice: 24 foot units, 2 per upper level, stack and MB1 W=60 L=6
nf=6, main OTA pairs 64-128 um2. The table gives VD1 at 0 C, where the
weights are largest, over the seeds that the bench did not refuse.

| corner | seeds | mean (mV) | sigma (mV) | range (mV) | refused |
|---|---|---|---|---|---|
| tt | 29 | 7.992 | 0.141 | 7.716 to 8.287 | seed 3 (0 C) |
| ss_cold | 28 | 9.103 | 4.063 | 7.748 to 29.354 | seeds 5, 26 (0 C) |
| ff_hot | 30 | 7.947 | 0.124 | 7.692 to 8.170 | none |

At ss_cold without seed 13 (29.35 mV at 0 C, taken from an unsettled
start-up transient before the bench tested settling) sigma is 0.30 mV at
10 C and below 0.23 mV from 20 C up; some seeds drift upwards below 30 C,
as the servo's headroom did before (doc/notes cgen-servo-headroom). The
seeds refused are those of doc/notes cgen-dc-false-state: their start-up
transient is not settled after 3 ms (doc/notes cgen-follower-bias-start).

Other figures of the same runs: vd1_tc at the nominal sample 29.8 (tt),
143.2 (ss_cold), 12.9 (ff_hot) ppm/C; cal_error_c -0.54 to +0.38 C at the
three nominal samples. cgen_loop, pm_deg of the regulation and the servo
loop: 72.3 and 57.6 (tt), 79.5 and 19.9 (ss_cold), 62.0 and 72.7 (ff_hot).
Bench startup, supply ramp and EN: 1.96 and 1.43 ms (tt), 1.55 and 1.16 ms
(ff_hot), never settled at ss_cold. nbias + cgen draw 96.6 nA from VDD at
tt, 27 C (op, bench's loads), as before the change.
