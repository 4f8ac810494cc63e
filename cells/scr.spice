* ==========================================================================
* scr.spice: switched-capacitor resistor, f * C_SC * V(IN)
* ==========================================================================
* Switches NMOS W=0.42 L=0.15: R_on ~2 kohm at VGS 1.67 V, tau ~2.5 ns with
* C_SC, settled (e^-20) in 50 ns against T/2 >= 6.7 us; off ~1 pA at ff
* 70 C against I_in >= 2 nA (< 0.03 %).
* C_SC = 1.25 pF: MIM 24.85 x 24.85 um (2 fF/um^2 on (w+0.15)(l+0.15)).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt scr VDD VSS IN CK
* clock inverters: ckb = /CK, ckdb = /(CK delayed) via ckd
XIAP ckb CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIAN ckb CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBP ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBN ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICP ckdb ckd VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICN ckdb ckd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p1 = NOR(ckb, ckdb): high while CK and its delayed copy are both high
XP1A p1a ckb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B p1 ckdb p1a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1C p1 ckb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1D p1 ckdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p2 = NOR(CK, ckd): high while CK and its delayed copy are both low
XP2A p2a CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2B p2 ckd p2a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2C p2 CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2D p2 ckd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switches
XS1 IN p1 top VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 top p2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C_SC
XC top VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
* estimated wire load of the top plate route (plain C: wire estimate)
CW top VSS 2f
.ends scr
