* ==========================================================================
* famp.spice: integrating amplifier of the frequency-locked loop
* ==========================================================================
* IB: an external NMOS sink pulls ~2 nA out of IB.
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt famp VDD VSS INP INN OUT IB EN
* enable inverter (EN has fast edges from the logic)
XMIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias diode: 2 nA from the external sink, two units W=1 L=4 (the kit's VT
* depends on W, so every ratio here is made of equal units)
XMP0A IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0B IB IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: one unit -> ~1 nA; EN switch on top (W=1 drops < 1 mV)
XMPE t0 enb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT tail IB t0 VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, self-cascoded: source device W/L=0.5, drain device W/L=16,
* n-well tied to the tail so VSG stays ~0.7 V (no body effect) and the pair
* fits 1.62 V at ss; INP on the diode side -> OUT rises with INP - INN.
XM1A s1 INP tail tail sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B d1 INP s1 tail sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A s2 INN tail tail sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B OUT INN s2 tail sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS mirror load, self-cascoded: bottom W/L=1/16, top W/L=4 (64x): the
* load limited the gain (56 dB with 8x); with 64x it is 63-65 dB at the three
* corners. The composite needs only ~0.1 V above its VGS: OUT at 0.25-0.6 V.
XM3A m3 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3B d1 d1 m3 VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A m4 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4B OUT d1 m4 VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN low: OUT to VSS (defined state for the loop capacitor)
XMOFF OUT enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load on the high-impedance nodes (plain C: wire estimate)
CW1 d1 VSS 2f
CW2 OUT VSS 3f
.ends famp
