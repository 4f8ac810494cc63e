* cfc: current-to-frequency converter, a frequency-locked loop.
* I_in is sourced into IIN (C_IN-); the scr takes f * C_SC * V(IIN); famp
* integrates V(IIN) - VREF onto the loop filter; VC starves the vco, whose CK
* drives the scr. More current -> V(IIN) rises -> VC rises -> f rises -> scr
* takes more: negative feedback. Locked: f = I_in / (C_SC * VREF).
* Loop filter: C_OUT from VC to REP; REP is a replica diode of the vco
* starvers (same L, ~the lock current density) fed from IB. Its small-signal
* resistance 1/g_rep in series with C_OUT is the PI zero (Kp = gm/g_rep ~0.5,
* w_z = g_rep/C_OUT), made of a MOS whose conductance tracks famp's gm over
* corners (both set by IB), not of a poly resistor. REP also presets VC: with
* C_OUT empty at enable, VC starts at the replica's VGS, near the lock point.
* Sizes (celsius.fll on the vco's gain K ~ f/(n UT), tt): C_IN- = 4 pF,
* C_OUT = 2.5 pF and C_VC = 0.4 pF from VC to VSS give PM 52 deg (loop 1,
* crossover 1.5 kHz) and 87 deg (loop 2). The switched capacitor leaves a
* sawtooth of ~C_SC/C_IN- x VREF on IIN; through the proportional path it
* reached VC and frequency-modulated the ring within each period. C_VC
* shunts that ripple (loop 2's frequency over 0.25 ms windows varied by 6 %
* without it, 0.65 % with it), and C_IN- at 4 pF rather than 2 pF halves the
* sawtooth (the mean of V(IIN), which famp holds, then differs less from the
* value the scr samples; with 2 pF f2/f1 read -0.5 % against I2/I1, with
* 6 pF -0.07 %, but loop 1's PM fell to 45 deg). Larger C_OUT settled too
* slowly (the integrator's pole ~0.6 g_rep/C_OUT sets the lock time).
* EN low: famp, vco, replica off; VC, REP to VSS (C_OUT emptied); IIN held at
* VREF through an NMOS switch (V_IN- starts at its lock value).
* Parameter ws: vco starver width (ring 1 1.68, ring 2 6.3: 3.75x).
* Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) (um).
.subckt cfc VDD VSS VREF IIN EN IB CK ws=1.68
XAMP VDD VSS IIN VREF VC IB EN famp
XSCR VDD VSS IIN CK scr
XVCO VDD VSS VC EN CK vco ws={ws}
* C_IN- = 4.0 pF (MIM 44.7 um square)
XCIN IIN VSS sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7
* C_OUT = 2.5 pF (MIM 35.21 um square), VC to REP
XCOUT VC REP sky130_fd_pr__cap_mim_m3_1 W=35.21 L=35.21
* enable inverter
XIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica current: one famp bias unit (W=1 L=4 off IB: ~1 nA) behind an EN switch
XRPE rp0 enb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPM REP IB rp0 VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica diode: 14 fingers of the vco starver's (0.42/8): at ~1 nA it sits
* near ring 1's lock VC at tt (its starver carries ~0.07 nA a finger at 20 kHz)
XRD REP REP VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=5.88 nf=14 ad=1.705 as=1.705 pd=12.34 ps=12.34
XRDE REP enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* V_IN- held at VREF while EN is low (no current: both ends at VREF)
XHLD IIN enb VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads (plain C: wire estimates): VC runs to 6 starver gates
CWVC VC VSS 5f
* C_VC = 0.4 pF (MIM 14.1 um square): ripple shunt on VC (see the sizes)
XCVC VC VSS sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1
CWRP REP VSS 2f
CWIN IIN VSS 3f
.ends cfc
