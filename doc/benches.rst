Benches
=======

What each bench under ``benches/`` simulates and how its figures are taken.
Signoff runs them (``signoff/celsius.toml``, ``signoff/cgen.toml``, and the
make targets that use ``benches/extra.toml``); each prints its figures as
``name = number`` lines, and a bench that cannot take a figure prints none
and fails.

1. cgen_dc: drain voltage and I2/I1, 0 to 70 C
----------------------------------------------

nbias biases cgen as in the whole circuit; I1OUT and I2OUT are held at
VREF, as the loops hold them. One DC sweep from 70 C to 0 C in 10 C steps;
the post script (celsius.cal) prints vd1_mv, tc_ppm (box method) and
cal_error_c (the error of I2/I1 against a line through 10 and 60 C). Row
vd1_tc_supply runs the bench again at 1.62 and 1.98 V at each corner's
process, because the corners pair slow transistors with 1.62 V alone.

nbias with cgen has more than one DC solution (design review R12): the sweep
can land where nbias carries no current and cgen stays held. Each point is
checked; one that the bias detector (BOK, HOLD) or the stack (G1, VN, V1)
calls not started is taken again from a start-up transient at that
temperature; one still not started, or not settled (VD1 moving by more than
20 uV between 2.4-2.7 and 2.7-3.0 ms), refuses the run: no vd1_mv, no table,
a message. The first refusal ends the sweep's transients.

2. cgen_loop: phase margin of cgen's two loops
----------------------------------------------

The whole cgen biased by nbias, outputs held at VREF. Both loops compare a
node with a reference through matched level-shift followers at unity
feedback, so the loop gain follows from the closed-loop response H of the
regulated node to its reference, L = H / (1 - H):

- drain-voltage regulation (OTA, pass device, stack): AC on the VREF source,
  H = v(VN) / v(VREF pin);
- follower-bias servo (servo OTA, PB, replica follower): AC current into G1,
  H = v(VR) / v(G1).

The post script (celsius.phase_margin) prints pm_deg once for each loop.

3. startup: cgen and its bias from a supply ramp and from EN
------------------------------------------------------------

Two copies of nbias with cgen in one run: (A) the supply ramps from 0 to VDD
in 10 us with EN tied high through 1 kohm; (B) the supply is up and EN rises
at 0.1 ms with a 1 ns edge. Outputs are held at VREF. The post script
(celsius.settle) finds when I1OUT and I2OUT last leave a band of 0.1 %
around their final values and prints settle_ms for A (from the start of the
ramp) and for B (from the EN edge).

4. convert: one whole conversion on transistors
-----------------------------------------------

The analog core (nbias, cgen, both cfc loops) as transistors; the logic as
RTL in XSPICE d_cosim (Icarus) between ADC and DAC bridges. CK1 and CK2 are
also loaded by the kit's transistors of every clock pin that takes them in
the synthesised logic (each pin's first inverter or gates, with an estimate
of what they drive inside the cell); the cells' internal energy comes from
the Liberty with the rest of the logic's power (design review R7, R15). VREF comes through 10 kohm with 1 pF at the pin;
CLK, EN, START, RST_N, WIN and TEST through 1 kohm with 1 ns edges. EN rises
at 20 us with START high, so the conversion begins when the lock delay (66
CLK periods, 2.01 ms) ends; WIN = 6 (N = 64). TEST is high: TCLK1 and TCLK2
follow CK1 and CK2 for the tester's count without stopping the normal count.

The run ends at DONE (ngspice ``stop when``) or at 8 ms. The post script
(celsius.convert) prints lock_ms, code_error (against 64 I2/I1 at cgen's
outputs), tester_diff and power_nw, and as information f1_hz, f2_hz, i2_i1
and the transistor and logic parts of the power. It needs
``build/celsius_cosim.vvp`` (make cosim).

The d_cosim wrapper writes two toggle records for the logic's power: the
rising and falling edges of every net that clocks a flop or latch, and the
total of flop and latch output toggles, over the whole run
(``logic_toggles.txt``) and over the first conversion, from BUSY's first
rise to DONE (``logic_toggles_window.txt``, the interval over which the
supply current is averaged). celsius.logic_power turns the window's record
into power with the kit's typical Liberty.

5. fll_loop: phase margin of each frequency-locked loop
-------------------------------------------------------

``benches/fll_blocks.sp`` measures the loops' block figures at the corner:
famp's DC gain a0 and gm (from |A| at 100 Hz on a 10 pF load, OUT held at
the lock VC by a slow bench servo on INP); the replica diode's g_rep; the
vco's frequency at two VC points a ring, hence VC at f_lock (by log
interpolation) and k_vco = f_lock ln(f_b/f_a) / (VC_b - VC_a); f_lock from
I1 and I2 at their nominal 3.2 and 12.0 nA; and the kit's MIM values drawn.
``benches/fll_loop.sh`` sets the VC points around each corner's lock points
(0.29-0.32 V at tt, 0.35-0.38 V at ss and 0 C, 0.20-0.23 V at ff and 70 C):
a point far below gives too few edges, one far above runs the rings at MHz.
celsius.fll_margin then prints pm_deg for each loop from the sampled-data model
(V_IN- pole, half-period delay).

6. line: line sensitivity of the calibrated temperature
-------------------------------------------------------

Three runs side by side, each on one thread: the whole analog core
(``benches/line_core.sp``) at 1.62 V and at 1.98 V, and the calibration
slope (``benches/line_cal.sp``). In line_core the supply ramps from 0 in
10 us with EN low, so the initial operating point is the trivial one; EN
rises at 20 us; CK1 and CK2 carry the logic's clock inputs as 15 fF each.
line_cal holds I1OUT and I2OUT at VREF and takes each temperature from a
start-up transient, not an ``op`` (nbias and cgen have more than one DC
solution), with the ratio of the two currents averaged over 2.5-3.0 ms.
celsius.line turns the change of f2/f1 between the two supplies into
degrees through the slope from 10 and 60 C, and refuses a figure while
f2/f1 still drifts across its window.

7. logic and reset: the logic in Icarus
---------------------------------------

``benches/logic_cmd.sh`` builds the self-checking bench or the reset test
from ``rtl/`` and ``tests/rtl/`` and runs it; only the figure lines go to
stdout. The logic bench prints checks and failures (code = N f2/f1 within
one count, START as a level, the lock delay, aborts, saturation, clock
gating outside the window, and test mode: the tester's count of TCLK2 over
2^W TCLK1 periods against the code within one LSB, at every window setting,
at the frequencies f = I/(C_SC VREF) of cgen's I1 and I2 at 0, 27 and 70 C);
the reset test prints the number of
output bits ever unknown after the first reset release. A bench that does
not build, crashes or prints no result fails.

8. Outside CI: loops, vco_duty and the crossings
------------------------------------------------

``make loops`` runs ``benches/loops.sh``: the analog core alone at tt, each
loop's lock, rms period-to-period spread and f2/f1 over consecutive windows
of 64 periods (design review R13), and ``benches/scr_charge.sp``: the scr
alone with IN held at VREF and CK through 1 kohm at 19 and 72 kHz, its
charge per period against C_SC VREF at each and their ratio, the scr's term
in f2/f1 (design review R29). ``make duty`` runs
``benches/vco_duty.sp`` over 30 mismatch seeds: each ring alone at the VC
where it locks at tt, CK loaded as in cfc; what reaches f2/f1 is C_SC/C_IN-
times the difference of the two rings' duties (design review R20).
``make crossings`` runs each block's shortest bench at the crossings of the
ranges, on the corners of ``benches/extra.toml``.

9. Solver settings
------------------

Every transient bench that runs the vco sets ``trtol=0.03``: with the
default, the solver placed the vco's fire anywhere inside a long step and
the CK periods varied by 1-4 % from one period to the next (doc/notes
fll-solver-trtol).

10. flow: the logic through the stock OpenROAD flow
---------------------------------------------------

``benches/flow.sh`` runs the logic through the kit's stock OpenROAD flow
(sky130hd, ``flow/config.mk``) from synthesis to routing, with the slow and
fast Liberty corners repaired together and the work folder outside the
flow's own tree; then one OpenSTA session per corner on the routed netlist
and its extracted parasitics, with ``flow/celsius_logic.sdc`` and a 5 %
derate (early 0.95, late 1.05). It prints route_violations, derate_pct, the
setup and hold slack at each corner, and unconstrained_endpoints, which must
be zero (design review R17).

The constraints: clk at 32.768 kHz; CK1 at 50 kHz and CK2 at 200 kHz,
above the ~40 and ~150 kHz they reach at the fast corner; every clock-gate
output and every ripple stage a generated clock; crossings between the
three domains bounded at 2 us with no hold check. Two workarounds for
OpenSTA are commented in the SDC: the clock-gate latches' D to Q arc is cut
(with no time borrowing, so nothing passes through it), and each ripple
stage after the first is put on the first stage's waveform, because OpenSTA
keeps times in single precision and the chain's late edges lost ~8 ns.

11. model: the error and noise model against the transistor core
----------------------------------------------------------------

``benches/model.sh`` runs four decks at the corner and then celsius.model:

- ``model_cgen.sp``: nbias and cgen with I1OUT and I2OUT held at VREF; a DC
  sweep from 70 C to 0 C in 10 C steps writes VD1, VG (MB1's gate, its
  VDS), VR (the foot's gate), n and both pin currents, and refuses a point
  that the bias detector or the stack calls not started; at the corner's
  temperature a transient with the loops' sawtooth on the pins (from
  sources: a block bench) gives the sawtooth term, which the model prints
  and does not apply; ``.noise`` gives the spectra of I1, I2 and I2/I1;
  1 V of AC on each pin at its loop's lock frequency gives the capacitance
  that the pin puts on that loop's IIN (the extracted wiring, wells and
  drain), which the model adds to C_IN- (design review R29).
- ``model_famp.sp``: famp as in cfc with its output held at each ring's
  lock VC; its DC transfer, gm, output conductance and output current
  noise.
- ``model_vco.sp``: each ring alone at its test VC and 20 mV above, CK
  loaded as in cfc: duty, frequency and the starver's slope.
- ``model_core.sp``: nbias, cgen and both loops on transistors, started at
  lock (V_IN- at VREF and each VC at the model's lock point, each ring near
  the end of its first ramp) rather than from the supply ramp, so that it
  fits 15 CPU minutes; start-up and lock are judged by the startup and
  convert benches. Its f2/f1 over the last window is the comparison.

celsius.model then prints f2f1_error_pct (model against the core),
resolution_mk (an estimate from ``.noise``, window of 2^11 periods of f1)
and error_c (the worst error over 0 to 70 C after calibration at 10 and
60 C). It refuses a figure when the core's f2/f1 still moves by more than
0.1 % between the halves of its window.
