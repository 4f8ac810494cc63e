* ==========================================================================
* vco.spice: current-controlled two-ramp relaxation oscillator
* ==========================================================================
* f_CK = I_s / (2 C_A dV),  dV = VSG(I_h) ~ 0.6-0.8 V
* Every PMOS on A and B is long or hvt: at ff, 70 C a short pfet_01v8 of
* 0.42 um leaks ~1.5 nA at VSG = 0, above both the holder and the starver,
* and the ring ran at ~200 kHz whatever VC was (doc/notes fll-vco-ff-floor).
* A slow edge drives one gate only, starved or regenerative.
* A divide-by-two for an exact 50 % duty raced on its clock skew and stuck
* mid-rail; the duty rests on the two ramps' match (open item vco-duty).
* Parameter ws: starver width in whole 0.42 um fingers (the kit's VT
* depends on the finger width): ring 1 1.68 (4), ring 2 6.3 (15).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt vco VDD VSS VC EN CK ws=1.68
.param nfs={ws/0.42}
* enable inverter
XEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VC to the starver and holder gates only while EN (VGS 1.5 V when on)
XSW VCI EN VC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL VCI enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- ramp 1, active while QL is high ----
* starver: fingers of 0.42/8 (long L: output resistance, matching)
XR1 A1 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
* No ramp capacitor: A's load is XP1's gate (~3.7 fF), the junctions and the
* wire, ~8 fF at ws = 1.68. With the long detector the swing dV is ~3x the
* short one's, so the 9 fF MIM the first core had would cut f and raise the
* charge per period by the same factor.
* detector pair and holder (holder at a fixed width: the fire point and the
* ramp swing do not move with ws)
* XP1 L=1: off current ~2 pA at ff, 70 C (1.5 nA at L=0.15); fires at
* VSG ~0.75 V at tt, ~0.8 V at ss, 0 C (VDD 1.62 V), ~0.6 V at ff, 70 C
XP1 B1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 A1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1 B1 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* held while the latch says ramp 2: A1 to VDD, B1 to VSS. A hold starts
* only once the latch has decided: HI1 is high only when
* QL is below ~0.4 V, HI2 only when QLB is (low-threshold inverters below).
* Until then the fired detector keeps setting the latch. (Holds taken from
* QL through ordinary inverters switched at the latch's own metastable
* point, withdrew the set, and left QL and QLB both at 0.86 V, ~30 uA.)
* XS1 hvt, minimum size: ~7 pA off at ff, 70 C (1.5 nA as a short pfet_01v8),
* and little channel charge to throw onto A when it lets go (a W=2 L=0.5 hold
* lifted A ~0.2 V above VDD, a dead time at the start of every ramp)
XS1 A1 H1B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1 B1 HI1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- ramp 2, active while QL is low, the same ----
XR2 A2 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP2 B2 A2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 A2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2 B2 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 A2 H2B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2 B2 HI2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- detector outputs to the latch: B through a high-threshold inverter
* (long weak NMOS against a strong PMOS, trip ~1 V) and an inverter, so the
* latch sees a fire only after the pair has regenerated: B creeps to ~0.45 V
* before it does, and a latch fed straight from B began to flip there and
* flipped back, a glitch on CK. At 0.45 V the long NMOS passes ~pA.
XB1N B1N B1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P B1N B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1Q B1S B1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1R B1S B1N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2N B2N B2 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P B2N B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2Q B2S B2N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2R B2S B2N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- latch: QL = NOR(B1S, QLB), QLB = NOR(B2S, QL); EN low forces QL low ----
XL1A QL B1S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1B QL QLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1C L1M B1S VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL1D QL QLB L1M VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* EN low forces QL low (and so QLB high)
XL1E QL enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2A QLB B2S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2B QLB QL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2C L2M B2S VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2D QLB QL L2M VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- hold signals: low-threshold inverters (strong NMOS, weak PMOS, ~0.4 V) ----
XH1P HI1 QL VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1N HI1 QL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH1Q H1B HI1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH1R H1B HI1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2P HI2 QLB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2N HI2 QLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2Q H2B HI2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2R H2B HI2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: ramps at VDD (L=0.5: off current at ff, 70 C), detectors at VSS
XAE1 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAE2 A2 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBE1 B1 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBE2 B2 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer: CK = QL through two inverters; CK drives the scr phases,
* the logic's clock cells and a pin
XO1P QN QL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1N QN QL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2P CK QN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N CK QN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (plain C: wire estimates)
CWA1 A1 VSS 2f
CWA2 A2 VSS 2f
CWQ QL VSS 2f
.ends vco
