# nbias: start-up took 0.9-1.4 ms against 0.3 ms

**Seen.** The first complete cell (SCM stacks 12 + 8 units of W=0.6 L=20,
units W=0.6 L=8, PMOS mirror L=20, M4 cascoded at gate G with its drain at
4.5 UT) settled to 1 % in 1.43 ms after the supply ramp and 0.86 ms after
EN at tt. The tail was one slow pole, tau ~ 235 us.

**Causes.**
1. The self-cascode loop is nearly degenerate: in pure weak inversion any
   current would satisfy it, so its loop gain at the operating point is
   close to 1 and the slowest pole is ~6-15 times the node time constants
   (0.05-0.5 pF at ~1 nA). Adding 0.1 pF to a node showed which ones
   count: VP (+65 us), H (+46 us), the drain of M4 (+166 us), G (+12 us).
2. The kick (VP pulled low) charged H in ~1 us but the large SCM gate G
   slowly: M4 then poured current into X, X rose above G (0.6 V against
   0.4 V) and the circuit sat in a slow, wrong state.
3. M4's cascode, gated by G with M4 at only 4.5 UT of VDS, fed G's motion
   straight into M4's current.
4. After the kick the cascode bias CP (0.2 nA into a 1.3 pF diode stack)
   recovered over ~1 ms and moved I_R by ~1 % at ff, 70 C.

**Fixes.**
- MKG lifts G from EN2 during the kick, so the SCM starts with H and X
  stays below G; the loop then settles from above.
- Less capacitance on the slow nodes: PMOS mirror W=1 L=2 (VP), units
  W=0.6 L=1 (H), SCM at Q = 5 (M1 deeper in weak inversion, 6 stack units
  instead of 20), output cascodes L=1 (G).
- M4CAS wide (W=8 L=1): M4's drain at 0.21-0.27 V, VDS > 8 UT.
- CP bias sink doubled (2 series units instead of 4, ~0.1 nA).
- Branch current ~1.5 nA (core 4.6 nA at tt, inside the 3-5 nA budget).

**Result** (development deck of nbias, since removed; 1 % of the final I_R and I_BC): after the
supply ramp 0.229 / 0.216 / 0.208 ms at tt / ss_cold / ff_hot, after EN
0.186 / 0.228 / 0.183 ms; ff at 1.62 V and 70 C: 0.214 / 0.189 ms.
Speed still rests mainly on the branch current; a later cut that needs
margin should look at the loop's gain (Q, K) before adding current.
