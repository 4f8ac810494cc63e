* ==========================================================================
* nbias.spice: resistorless nanoampere reference, self-cascode
* ==========================================================================
* X ~ UT ln 8 (PTAT); I ~ 2 n mu Cox (W/L)_M2 UT^2 f(8, Q), Q = 5: no VT.
* Every matched NMOS is one unit, W=0.6 L=1 at 0.5 nA: the kit's corner
* shift of VT depends on W, so unequal widths would move X at the corners.
* Outputs (cascoded copies of M3):
*   IR   24 units  12 nA
*   IBC   8 units   4 nA
*   IBF1  4 units   2 nA
*   IBF2  4 units   2 nA
* Sizes in um. Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt nbias VDD VSS EN IR IBC IBF1 IBF2

*---------------------------------------------------------------------------
* PMOS mirror, 1:1:1, W=1 L=2 (short: small gate load on VP, the slowest
* node of the loop). Cascodes W=4 L=1 at CP hold all three at the same VSD
* (~0.1 V), so the branch ratio does not move with VDD. MPD's gate VP is
* taken below its cascode (low-voltage cascode diode).
XMPA PA VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC PC VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PD VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQA G  CP PA  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQC H  CP PC  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQD VP CP PD  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cascode bias CP: a PMOS diode of 8 x W=1.5 L=20 in series (~3x the
* mirror's current density, at ~0.1 nA; W=1 L=20 falls where the kit's ss
* card has a negative CLM parameter, which ngspice rejects at ss), fed by
* 2 x W=0.6 L=8 in series at
* gate H. This node settles last after a kick: its current and its small
* load on H are a compromise between the two.
XMB1 CP CP CB1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2 CB1 CP CB2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB3 CB2 CP CB3 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB4 CB3 CP CB4 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB5 CB4 CP CB5 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB6 CB5 CP CB6 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB7 CB6 CP CB7 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB8 CB7 CP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB9  CP  H CN1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=8 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMB10 CN1 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=8 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

*---------------------------------------------------------------------------
* Self-cascode: M2 = 2 x (W=0.67 L=20) over M1 = 4 x (W=0.67 L=20), both in
* series, S1 = S2/2, Q = 5. M1 runs at an inversion level ~0.5. W=0.67 trims
* I_R to ~12 nA at tt (the kit's nfet card for W=0.42 at L=20 fails its
* parameter check at ss, so the stacks stay wider).
XM2a G   G X2  VSS sky130_fd_pr__nfet_01v8 W=0.67 L=20 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
XM2b X2  G X   VSS sky130_fd_pr__nfet_01v8 W=0.67 L=20 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
XM1a X   G X1a VSS sky130_fd_pr__nfet_01v8 W=0.67 L=20 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
XM1b X1a G X1b VSS sky130_fd_pr__nfet_01v8 W=0.67 L=20 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
XM1c X1b G X1c VSS sky130_fd_pr__nfet_01v8 W=0.67 L=20 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
XM1d X1c G VSS VSS sky130_fd_pr__nfet_01v8 W=0.67 L=20 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92

*---------------------------------------------------------------------------
* PTAT pair. M3: 3 units, H taken above its cascode M3CAS (W=1.26 L=2, the
* outputs' cascode density). M4: 24 units (K = 8) at source X; M4CAS, wide
* (W=8 L=1, low VGS), holds M4's drain at 0.20-0.26 V whatever VDD, so its
* VDS stays above 5 UT: a cascode at the edge of M4's saturation slows the
* loop (see the design notes).
XM3a D3 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3b D3 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3c D3 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3CAS H  G D3 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=2 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM4aa D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ab D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ac D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ad D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ae D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4af D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ag D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ah D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ai D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4aj D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ak D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4al D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4am D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4an D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ao D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ap D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4aq D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ar D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4as D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4at D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4au D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4av D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4aw D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4ax D4 H X VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4CAS VP G D4 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---------------------------------------------------------------------------
* Outputs: units of M3 at gate H; one cascode each at gate G, W/L = 0.21 a
* unit (L=1 keeps the load on G small).
* IR: 24 units, 12 nA.
XMRaa CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRab CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRac CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRad CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRae CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRaf CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRag CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRah CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRai CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRaj CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRak CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRal CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRam CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRan CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRao CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRap CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRaq CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRar CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRas CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRat CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRau CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRav CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRaw CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRax CR H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRCAS IR G CR VSS sky130_fd_pr__nfet_01v8 W=5.04 L=1 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
* IBC: 8 units, 4 nA.
XMCa CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCb CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCc CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCd CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCe CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCf CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCg CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCh CC H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMCCAS IBC G CC VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* IBF1, IBF2: 4 units each, 2 nA.
XMFa CF1 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFb CF1 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFc CF1 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFd CF1 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFCAS IBF1 G CF1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGa CF2 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMGb CF2 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMGc CF2 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMGd CF2 H VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMGCAS IBF2 G CF2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

*---------------------------------------------------------------------------
* Start-up. CS: PMOS gate capacitor (~0.13 pF, near flat band while S is
* near VDD), ten times the rest of node S, so S follows a supply ramp.
XMSC VDD S VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MSP precharges S while EN is low; L=2 keeps its off leakage small.
XMSP S EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* MSD discharges S once H is up; it has no VDS afterwards.
XMSD S H VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Kick: VP and CP pulled low (CP starts at VDD, which would hold the
* cascodes off), G lifted to ~S - VT from EN2, while S and EN are high.
XMK1 VP S K1  VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMK3 CP S K1  VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMK2 K1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMKG EN2 S G  VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

*---------------------------------------------------------------------------
* EN buffers (ENB, EN2 = EN); no static current with EN at a rail.
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMJP EN2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN EN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Power-down: VP to VDD, G and H to VSS while EN is low. L=2 keeps their
* off leakage into the running branches in the fA range.
XMDP VP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMDG G ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMDH H ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends nbias
