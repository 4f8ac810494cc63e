* ==========================================================================
* vco.spice: current-starved five-stage ring oscillator
* ==========================================================================
* Parameter ws: NMOS starver width in whole 0.42 um fingers (the kit's VT
* depends on the finger width): ring 1 1.68 (4), ring 2 6.3 (15).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (um).
.subckt vco VDD VSS VC EN CK ws=1.68
.param nfs={ws/0.42}

* enable
XEP enb EN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN enb EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW VCI EN  VC  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL VCI enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS starver bias: one NMOS starver into a PMOS diode, so both sides of
* every stage carry the same current
XBN VP  VCI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XBP VP  VP  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XBE VP  EN  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring: starved inverters n5 -> n1 -> ... -> n5
* Inverter devices L=0.5: a short pfet_01v8 leaks ~1.5 nA at ff, 70 C,
* as much as a starver carries there.
XP1S p1 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP1  n1 n5  p1  VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1  n1 n5  s1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1S s1 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP2S p2 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP2  n2 n1  p2  VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2  n2 n1  s2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2S s2 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP3S p3 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP3  n3 n2  p3  VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3  n3 n2  s3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3S s3 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP4S p4 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP4  n4 n3  p4  VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4  n4 n3  s4  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4S s4 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP5S p5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XP5  n5 n4  p5  VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5  n5 n4  s5  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5S s5 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}

* EN low: n1 held low, so the ring starts from one known node
XRE n1 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- restorer: three levels of break-before-make C-elements ----
* A C-element's pull-down conducts only while both inputs are high and its
* pull-up only while both are low. Its inputs are two stage delays apart,
* so no slow edge ever finds both networks on; the later input times the
* edge, and a starved inverter of that input holds the level between
* edges without ever opposing it (devices 5 to 8). Each level's edge is
* ~40x faster than its input's: ~1 us on the ring, ~100 ns, ~3 ns.
* level 1: c0, ca, cb on n1, n3, n5 (0, 2 and 4 stage delays)
XCA1 ca1 n1  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA2 c0  n4  ca1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3 c0  n4  ca2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4 ca2 n1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA5 ca5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=4   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA6 c0  n1  ca5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA7 c0  n1  ca7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA8 ca7 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1 cb1 n3  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2 ca  n1  cb1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3 ca  n1  cb2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4 cb2 n3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB5 cb5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=4   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB6 ca  n3  cb5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB7 ca  n3  cb7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB8 cb7 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC1 cc1 n5  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC2 cb  n3  cc1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC3 cb  n3  cc2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC4 cc2 n5  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC5 cc5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=4   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC6 cb  n5  cc5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC7 cb  n5  cc7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC8 cc7 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level 2: da on ca's edges, db on cb's
XCD1 cd1 ca  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD2 da  c0  cd1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD3 da  c0  cd2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD4 cd2 ca  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD5 cd5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=4   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD6 da  ca  cd5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD7 da  ca  cd7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD8 cd7 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE1 ce1 cb  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE2 db  ca  ce1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE3 db  ca  ce2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE4 ce2 cb  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE5 ce5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=4   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE6 db  cb  ce5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE7 db  cb  ce7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCE8 ce7 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level 3: ee on db's edges
XCF1 cf1 db  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF2 ee  da  cf1 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF3 ee  da  cf2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF4 cf2 db  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF5 cf5 VP  VDD VDD sky130_fd_pr__pfet_01v8 L=4   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF6 ee  db  cf5 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF7 ee  db  cf7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF8 cf7 VCI VSS VSS sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output: CK = AND(cd, EN), low while EN is low ----
XO1P cd  ee  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1N cd  ee  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2A ckb cd  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2B ckb EN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2C ckb cd  o2c VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2D o2c EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3P CK  ckb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2   ad=0.58   as=0.58   pd=4.58 ps=4.58
XO3N CK  ckb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29   as=0.29   pd=2.58 ps=2.58

* estimated wire loads (plain C: wire estimates)
CW1 n1 VSS 1f
CW2 n2 VSS 1f
CW3 n3 VSS 1f
CW4 n4 VSS 1f
CW5 n5 VSS 1f
CWC0 c0 VSS 1f
CWCA ca VSS 1f
CWCB cb VSS 1f
CWDA da VSS 1f
CWDB db VSS 1f
.ends vco
