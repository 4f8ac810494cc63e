* ==========================================================================
* cfc.spice: current-to-frequency converter, a frequency-locked loop
* ==========================================================================
* Locked: f = I_in / (C_SC * VREF).
* Sizes (celsius.fll at tt): C_IN- 4 pF, C_OUT 2.5 pF, C_VC 0.4 pF give
* PM 52 deg (loop 1, crossover 1.5 kHz) and 87 deg (loop 2).
* C_IN- at 4 pF halves the sawtooth on IIN: f2/f1 read -0.5 % against I2/I1
* with 2 pF, -0.07 % with 6 pF (loop 1 PM then 45 deg). A larger C_OUT
* settled too slowly (integrator pole ~0.6 g_rep/C_OUT).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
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
