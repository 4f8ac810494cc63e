# cgen: MA1 on VR waits for the follower bias at start-up

**Seen.** With MA1's gate moved to VR (design review R11) and the rev. C
follower count (54 units), start-up transients of nbias + cgen at tt
(development runs, schematic, supply ramp with EN high) no longer settle:
I1 reached 2.3-3.0 nA, fell to a few pA between 0.6 and 1.3 ms and came
back, still outside 0.1 % at 2.1 ms (bench startup at tt, first cut). The
stack nodes went to -0.34 V when the hold let go and later to 1.5 V.

**Cause.** MA1's gate used to be G1, which follows MB1 as soon as I_R
flows. VR follows PB: 54 source gates load PB with ~2 pF, the servo's 2 nA
tail slews it at ~1 V/ms, and the C_PB preset (1 pF from a diode at 1 nA)
moved PB by a fifth of its step. Until VR comes up MA1 is off, the pass
device fills the stack, and the main loop then has to recover from a stack
at VDD. With W=3 L=12 sources the load was ~4 pF.

**Fix (partial).** Sources W=1.5 L=12 (the bias unit) halve the load; the
C_PB preset is gone; while held, PB is tied to IBC, so the source units
start at the bias units' 1 nA and the servo only trims PB by the corner's
share. VR then reaches G1 ~0.15 ms after the hold lets go (tt). Still
open: the hold lets go ~0.1 ms before I_R arrives, the main loop recovers
slowly from the stack's excursion, and the PB load on IBC delays nbias's
start by ~0.3 ms. Next steps: keep the hold until G1 is up as well as IBC,
and hold MA1's gate at G1 until VR has reached it.
