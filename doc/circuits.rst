Circuit description
===================

How each block of the analog core works. The sizes and the reason for each
sit beside the devices in ``cells/``; the faults met while designing them are
in ``doc/notes/``, and the review items in the design review. The values
quoted here are design values from development runs of each block on its
schematic (the reasons beside the devices); the signed-off figures, each
with its run, are in the datasheet and the README.

1. Analog core
--------------

The top cell wires five leaf blocks. The reference sets the currents of the
current generator, whose two outputs each drive one current-to-frequency
loop:

.. code-block:: none

   nbias --IR, IBC--> cgen --I1OUT--> cfc (loop 1) --> CK1   f1 = I1 / (C_SC VREF)
         --IBF1---------------------^
                           --I2OUT--> cfc (loop 2) --> CK2   f2 = I2 / (C_SC VREF)
         --IBF2---------------------^

Both loops share VREF, C_SC and the switch sizes, so the charge errors of
each period cancel in f2/f1 = I2/I1. Ring 2's starvers are 3.75 times ring
1's (15 and 4 fingers of 0.42 um), so both loops lock at nearly the same VC
and the famps' finite gain cancels too (design review R6).

2. Reference (nbias)
--------------------

A resistorless self-cascode (SCM) current reference. M1 (bottom, triode)
and M2 (top, saturated) share the gate G; M2 is diode-connected. A
weak-inversion pair, M3 (3 units, source at VSS) and M4 (24 units, source at
X), at equal branch currents sets X ~ UT ln 8: 57 mV at 0 C and 71 mV at
70 C, proportional to absolute temperature. The SCM turns it into a current
in moderate inversion,

.. math::

   I \approx 2 n \mu C_{ox} (W/L)_{M2} U_T^2 \, f(8, Q), \qquad Q = 1 + 2 S_2/S_1 = 5,

with no threshold voltage in it. Three equal branches of ~1.5 nA come from
a cascoded PMOS mirror. Every NMOS that must match is one unit, W=0.6 L=1
at 0.5 nA: the kit's corner shift of VT depends on the width.

The outputs are cascoded copies of M3 (NMOS sinks): IR 24 units (12 nA), IBC
8 units (4 nA), IBF1 and IBF2 4 units each (2 nA). Low-voltage cascodes hold
each bottom at M3's VDS, so each output is flat within 0.6 % from 0.3 V to
1.5 V at every corner.

Start-up: a PMOS gate capacitor holds node S high after a supply ramp, and
S is precharged to VDD while EN is low. With S and EN high the kick devices
pull the mirror gates low and lift G, so the SCM is driven along with H.
Once H is up, S is discharged and the kick stops; running, the start-up
draws no current. EN low turns every branch and output off.

3. Current generator (cgen)
---------------------------

A 16-high stack of equal devices at equal VGS divides VN = VREF evenly:

.. math::

   V_{D1} = V_N / 16 \approx 8\ \mathrm{mV}, \qquad
   \frac{I_2}{I_1} = \frac{1 - e^{-V_G/U_T}}{1 - e^{-V_{D1}/U_T}}.

MB1 is the I2 device, a diode at I_R. Every stack gate, the foot MA1's
included, comes from an identical lvt PMOS follower on one servoed bias PB
(design review R11), so a common error scales I1 only. The servo holds a
replica follower's output VR (the foot's gate) at MB1's gate G1. VR also
carries twelve off copies of the upper gates' hold switches, one for each
pair of its units, so that it takes the same leak from VDD a unit as every
upper gate.

The regulation loop holds VN at VREF: an OTA drives the pass device's gate
PG, and a copy of the pass device gives I1OUT. Both OTAs lift their inputs
by PMOS level shifts for the pair's headroom at 1.62 V; the servo's are lvt.

Mismatch weights (design review R21): the foot weighs
(e^(VD1/UT) - 1)/n, 0.31 mV/mV at 0 C; each upper level 1/16 of that; the
main OTA's offset 1/16.

While EN is low or the bias has not started, the block is held: VN at VREF,
every stack gate at VDD, PG and the pass-gate preset at VDD, PB at IBC. The
bias detector releases the hold once nbias pulls IBC down; its output BOK
is cleared while EN is low and latched at release, so the hold shuts or
opens in one step (doc/notes cgen-hold-oscillation). At release the
pass-gate preset (a diode of four pass widths at a copy of I_R) carries PG
through C_C to within ~10 mV of its working point.

4. Current-to-frequency loop (cfc)
----------------------------------

I_in is sourced into IIN (C_IN-); the switched capacitor takes
f C_SC V(IIN); famp integrates V(IIN) - VREF onto the loop filter; VC
starves the vco, whose CK drives the switched capacitor. More current raises
V(IIN), then VC and f, and the switched capacitor takes more. Locked,

.. math::

   f = \frac{I_{in}}{C_{SC} V_{REF}}.

Loop filter: C_OUT from VC to REP, a replica diode of the vco's starvers fed
from IB. Its small-signal resistance 1/g_rep in series with C_OUT is the PI
zero (Kp = gm/g_rep ~0.5, w_z = g_rep/C_OUT), made of a MOS whose
conductance tracks famp's gm over the corners. REP also presets VC near the
lock point at enable. C_VC shunts the sawtooth of ~(C_SC/C_IN-) VREF that
the switched capacitor leaves on IIN, which otherwise frequency-modulated
the ring within each period. EN low turns famp, vco and replica off, empties
C_OUT and holds IIN at VREF.

5. Loop amplifier (famp)
------------------------

A PMOS-input transconductor: its output is a current into the loop
capacitor (the integrator); the proportional path is the replica diode in
cfc, so famp itself is a pure gm stage. A self-cascoded input pair and load
keep the DC gain at or above 55 dB at every corner with ~1 nA in the pair.

6. Switched-capacitor resistor (scr)
------------------------------------

Phase 1 (CK high): C_SC shares charge with IIN and is charged to V(IIN);
phase 2 (CK low): C_SC is emptied to VSS. The average current drawn from
IIN is f C_SC V(IIN). The phases do not overlap: p1 = NOR(ckb, ckdb) and
p2 = NOR(CK, ckd) leave a gap of at least one gate delay at each edge.
Charge injection is the same each period in both loops and cancels in
f2/f1.

7. Oscillator (vco)
-------------------

A current-controlled two-ramp relaxation oscillator. Two ramp nodes take
turns under a NOR latch (QL, QLB). While QL is high, A1 is discharged by its
starver (gate VC) at I_s; A2 is held at VDD and B2 at VSS. A regenerative
detector watches A1: PMOS XP1 (gate A1) against the holder XH1 (gate VC) on
node B1. When XP1's current passes the holder's, B1 rises, XN1 pulls A1
down, XP1 turns on harder, and the pair fires; B1 sets the latch. The idle
ramp is held for a whole half-period, so nothing depends on a pulse width:

.. math::

   f_{CK} = \frac{I_s}{2 C_A \Delta V}, \qquad \Delta V = V_{SG}(I_h) \approx 0.6\text{--}0.8\ \mathrm{V}.

CK's duty is set by the match of the two ramps (50 % nominal); the switched
capacitor's charge per period depends on it through the ripple on IIN
(open item vco-duty). Each slow node drives one gate only, starved or
regenerative, and B reaches the latch through a high-threshold inverter, so
QL, QLB and CK have ns edges (design review R7).

8. Conversion logic
-------------------

The logic counts rising edges of CK2 over a gate of exactly N = 2^W periods
of CK1, so the code is N f2/f1 within one count (the gate's synchroniser).
Its three clock domains are asynchronous to each other:

- clk (the SoC's 32.768 kHz clock): the lock delay after EN, then the main
  group (state, START and EN handling, flags, window setting, code
  register), clocked only on the edges where its next state differs from
  its state; and the status group (synchronisers from CK1 and CK2, the
  stopped-clock time-out), clocked once every 8 clk periods while a
  conversion runs or drains.
- CK1: the request synchroniser and the gate of N periods (a ripple
  counter).
- CK2: the gate synchroniser and a ripple counter of CK2 edges in the gate.

Power: at 1.8 V a sky130_fd_sc_hd flop costs about 41 fJ of clock-pin energy
a period by the kit's Liberty, 3.1 nW at 75 kHz, and a clock-gate latch
about 27 fJ. So the free-running clocks see few pins: CK2 one synchroniser
flop and a clock-gate latch, CK1 two synchroniser flops and a latch, clk four
clock-gate latches. Both counters and the clk prescaler are ripple counters,
about two flops' worth of clock energy at any width.

Handshake (four-phase, chained): clk raises the request; CK1 opens the gate
for N periods, then raises shut1; CK2 follows the gate and counts while it
is high; clk, having seen the gate high in CK2's domain, then sees shut1
high and the gate low: the count is final, clk latches it and drops the
request; CK1 clears shut1 and the CK2 counter; a new request waits until
clk sees shut1 and the gate low.

Reset (rst_n) asserts asynchronously everywhere. The clk domain is released
through a two-flop synchroniser. In CK1's domain the request synchroniser
takes rst_n directly (its input is held low through and after reset); the
rest of CK1's domain and the CK2 counter are cleared while the synchronised
request is low, and so released on a CK1 edge at which their clocks are
stopped. CK2's gate synchroniser takes rst_n directly; its input is held
low through and after reset.
