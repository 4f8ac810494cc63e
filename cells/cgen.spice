* cgen: current generator of Celsius-Ladder (the drawn core).
*
* Stabilized sub-thermal drain voltage. MB1, diode-connected at I_R, sets the
* gate drive G1 = VGS(I_R). The sensing device MA1 shares G1 and sits at the
* foot of a 16-high stack MA1..MA16 of identical devices. Each upper device k
* has its body at its own source (isolated p-well in deep n-well) and its
* gate at G_k = V_(k-1) + VG, made by a pfet_01v8_lvt source follower, so
* every device sees the same VGS, VBS and current and the stack divides the
* top node VN evenly: VD1 = VN/16. An OTA with PMOS level-shift followers
* regulates VN to VREF (128 mV) through the PMOS pass device MPP, so VD1 =
* 8 mV and the OTA's offset reaches VD1 divided by 16.
*   I2 = I_R (MB1, VDS = VG >= 200 mV)    -> I2OUT, a cascoded copy of I_R
*   I1 = I(MA1) (VDS = 8 mV)              -> I1OUT, a copy of the pass device
*   I2/I1 = (1 - exp(-VG/UT)) / (1 - exp(-VD1/UT)) ~ UT/VD1 + 0.5
* The followers' common bias PB is servoed so that a replica follower with its
* gate at VSS reproduces G1 (absorbs the lvt/nfet corner shift).
*
* Ports: VDD VSS VREF EN, IR (nbias sinks I_R = 12 nA out of this pin),
* IBC (nbias sinks 4 nA: bias of the OTAs, followers and timer),
* I1OUT, I2OUT (currents sourced into the two frequency-locked loops, whose
* inputs sit at ~VREF).
* Device sizes in um. Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt cgen VDD VSS VREF EN IR IBC I1OUT I2OUT

*---------------------------------------------------------------------------
* Bias from IBC (4 nA). Unit PMOS W=1.5 L=12 (1 nA at tt; W=1 L=8 and
* W=1 L=6 fall in a bin whose ss card has a negative CLM parameter, which
* ngspice rejects); the diode is four units so each unit copy carries IBC/4.
* Long L for output resistance.
XMB0a IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0b IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0c IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0d IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* NMOS bias diode NB, fed by one unit (1 nA); unit NMOS W=1 L=8.
XMB1p NB IBC VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB1n NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------------------
* I_R mirror: diode XMR0 takes I_R from the IR pin; XMR1 feeds MB1 and XMR2
* gives I2OUT, each through a cascode so both copies see the same VDS
* whatever MB1's VG (~0.37 V) and the loop's input (~VREF). W/L = 0.25 keeps
* the mirror in weak-to-moderate inversion with ~0.87 V of VSG headroom.
XMR0 IR IR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 R1 IR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 G1 PCAS R1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 R2 IR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 I2OUT PCAS R2 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cascode gate: two stacked PMOS diodes at 1 nA put PCAS ~1.3 V below VDD,
* leaving the mirror devices ~0.4 V of VSD.
XMP1 PC1 PC1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 PCAS PCAS PC1 PC1 sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP3 PCAS NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------------------
* MB1: the I2 device, diode-connected at I_R. W/L = 5 puts VG ~0.37 V at
* 12 nA (weak inversion), near the lvt follower's VSG at ~1 nA.
XMB1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

*---------------------------------------------------------------------------
* The stack: MA1 (sensing, body and source at VSS) and MA2..MA16 (each in
* its own p-well, body at source). Identical to MB1.
XMA1 V1 G1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA2 V2 G2 V1 V1 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA3 V3 G3 V2 V2 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA4 V4 G4 V3 V3 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA5 V5 G5 V4 V4 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA6 V6 G6 V5 V5 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA7 V7 G7 V6 V6 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA8 V8 G8 V7 V7 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA9 V9 G9 V8 V8 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA10 V10 G10 V9 V9 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA11 V11 G11 V10 V10 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA12 V12 G12 V11 V11 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA13 V13 G13 V12 V12 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA14 V14 G14 V13 V13 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA15 V15 G15 V14 V14 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMA16 VN G16 V15 V15 sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* Isolated p-wells of MA2..MA16 to the deep n-well (at VDD): the kit's pw2dn
* junction with the drawn well (13 x 6 um: area 78 um2, perimeter 38 um,
* given in m2 and m: the model ignores the 1 um scale for these).
XDW2 V1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW3 V2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW4 V3 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW5 V4 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW6 V5 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW7 V6 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW8 V7 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW9 V8 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW10 V9 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW11 V10 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW12 V11 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW13 V12 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW14 V13 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW15 V14 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDW16 V15 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
* Dummy wells: the same 15 junctions onto I1OUT, so that the copy of the pass
* current gains what the stack nodes gain and I1OUT tracks I(MA1) (review R4).
XDD2 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD3 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD4 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD5 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD6 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD7 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD8 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD9 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD10 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD11 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD12 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD13 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD14 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD15 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6
XDD16 I1OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=78e-12 perim=38e-6

*---------------------------------------------------------------------------
* Gate drive for levels 2..16: lvt PMOS source followers (own n-well at the
* source), gate at V_(k-1), source G_k, drain FD, ~1 nA each from a PMOS
* source on the servoed bias PB. W=1 L=20: VSG ~0.37 V at ~1 nA matches VG
* at tt; the area (20 um2) keeps each level's share of the VD1 spread small.
XF2 FD V1 G2 G2 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3 FD V2 G3 G3 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4 FD V3 G4 G4 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF5 FD V4 G5 G5 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF6 FD V5 G6 G6 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF7 FD V6 G7 G7 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF8 FD V7 G8 G8 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF9 FD V8 G9 G9 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10 FD V9 G10 G10 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11 FD V10 G11 G11 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF12 FD V11 G12 G12 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF13 FD V12 G13 G13 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF14 FD V13 G14 G14 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF15 FD V14 G15 G15 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF16 FD V15 G16 G16 sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The followers' drains return to VSS through XFD, open while held: held,
* XH2..XH16 pull every G_k to VDD, and with their drains at VSS the
* followers (VSG ~1.7 V) drew ~1.7 uA each from the holds: 25 uA with EN
* low.
XFD FD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 G2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS3 G3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS4 G4 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS5 G5 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS6 G6 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS7 G7 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS8 G8 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS9 G9 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS10 G10 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS11 G11 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS12 G12 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS13 G13 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS14 G14 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS15 G15 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS16 G16 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58

*---------------------------------------------------------------------------
* Servo of the follower bias: replica follower XFR (gate at VSS, the same
* device and current source) must sit at G1; the servo OTA drives PB.
* VR up (too much current) -> PB up -> less current: VR is the non-inverting
* input. PB's gate load (16 W=1 L=8 gates, ~1 pF) is the dominant pole.
XFR VSS VSS VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR VR PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XOS VDD VSS VR G1 PB IBC NB cgen_otal
* PB off while held (HOLDB low pulls PB to VDD).
XPUB PB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PB preset at EN, as PG is (review R2): C_PB (MIM 22 x 22 um, ~1 pF) from PB
* to PBR, the gate of a diode-connected follower-source unit run at 1 nA
* (NB unit XPBN). Both sit at VDD while EN is low; at EN PBR falls to the
* unit's VSG at 1 nA within microseconds and carries PB with it, so the
* followers start at ~1 nA (the tt value) and the servo only trims PB by
* the corner's share (up to ~0.1 V) instead of slewing it by ~0.8 V.
* (Both held at VDD while held, see the hold below.)
XPBD PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBN PBR NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUR PBR HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB PBR PB sky130_fd_pr__cap_mim_m3_1 W=22 L=22

*---------------------------------------------------------------------------
* Regulation of VN: OTA with level-shifted inputs drives the pass gate PG.
* VN up -> PG up -> less current: VN is the non-inverting input.
XOR VDD VSS VN VREF PG IBC NB cgen_ota
* Pass device and its copy to I1OUT: both drains at ~128 mV. W/L = 0.25 at
* ~3.2 nA gives gm_p*R_N ~4 (review R2).
XMPP VN PG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC I1OUT PG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C_C from PG to PREP (MIM 45 x 45 um, ~4.2 pF; PREP is AC ground through
* the replica diode, see start-up): dominant pole of the loop;
* UGF ~ gm_ota * gm_p * R_N / C_C ~ 1.3 kHz, below the VN pole.
XCC PREP PG sky130_fd_pr__cap_mim_m3_1 W=45 L=45
* Pass gate off while held (see the hold below).
XPUG PG HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---------------------------------------------------------------------------
* Start-up (review R2). C_C returns to PREP, the gate of a diode-connected
* copy of the pass device (XPRD) run by XNRP from MB1's gate, instead of to
* VDD. While held (below) nothing runs and PG and PREP both sit at VDD. At EN, PREP falls to the pass device's working VSG within
* microseconds and C_C carries PG down with it, so the OTA starts near its
* end point instead of slewing C_C from VDD at its tail current. The replica
* is four pass-device widths at four times ~I_R/4 (~12 nA): the same VSG,
* and a 1/gm of ~3 Mohm instead of ~12 Mohm, which moves the pole-zero pair
* that C_C makes with it from ~3 kHz to ~13 kHz (bench startup at tt,
* schematic: I1 within 0.1 % after 1.04 ms with one width, 0.80 ms with
* four).
XPRD PREP PREP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XNRP PREP G1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* PREP held at VDD while held (as PG is), so that the step of PREP at EN
* is the pass device's whole VSG and C_C carries PG to within ~10 mV of its
* working point.
XPUP PREP HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold (HOLD high, HOLDB low) while EN is low or the bias has not started:
* with nothing running, the deep n-well would leak (or, during a supply
* ramp, couple) the stack nodes up towards VDD, and the followers, capped at
* VDD, would then hold the upper devices off. Held, XHN pulls VN to VREF and
* XH2..XH16 pull every follower output high, so every stack device is on and
* the whole stack sits at or below VREF; PG, PREP, PB and PBR sit at VDD.
* XHN ties VN to VREF, not to VSS: running, VN sits within the OTA's offset
* of VREF, so the off switch has almost no VDS and leaks next to nothing
* into the stack (to VSS it leaked ~0.1 nA out of VN at ff, 70 C, and moved
* I2/I1 by 3 %).
XHN VN HOLD VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2 G2 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3 G3 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4 G4 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH5 G5 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH6 G6 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH7 G7 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH8 G8 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH9 G9 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH10 G10 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH11 G11 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH12 G12 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH13 G13 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH14 G14 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH15 G15 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH16 G16 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bias detector: BOK rises once nbias pulls IBC down (XBK1, W/L four times a
* bias unit's, ~4 nA, against the 1 nA NB unit XBK2; small, so that little
* of the supply ramp couples through it). At power-up every node starts at VSS, so
* BOK is low until the bias runs, even with EN tied high.
XBK1 BOK IBC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBK2 BOK NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_BOK (MIM 5 x 5 um, ~50 fF): keeps BOK low through a supply ramp, which
* the capacitance of a W=4 L=8 XBK1 coupled up with VDD (bench startup,
* ss_cold: BOK at 0.86 V after 12 us, no hold, and the stack stuck high).
XCBK BOK VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* HOLD = NAND(EN, BOK); HOLDB = NOT HOLD.
XHA1 HOLD EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA2 HOLD BOK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA3 HOLD EN HA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA4 HA BOK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Estimated wire loads (fF): long routes of the stack and bias nets.
CWN VN VSS 20f
CWG1 G1 VSS 20f
CWPB PB VSS 20f
CWPG PG VSS 10f
.ends cgen

*---------------------------------------------------------------------------
* cgen_ota: 5-transistor NMOS-input OTA with PMOS source-follower level
* shifts on both inputs (inputs near 0.1-0.4 V are lifted by ~0.65 V so the
* NMOS pair and its tail have headroom at 1.62 V). OUT rises with INP.
* PBI: PMOS bias gate (1 nA units); NBI: NMOS bias gate (1 nA units).
.subckt cgen_ota VDD VSS INP INN OUT PBI NBI
* Level shifts, 1 nA each; W=2 L=4 followers (own n-well at the source).
XLP VSS INP SP SP sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN VSS INN SN SN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP SP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN SN PBI VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Pair in weak inversion (gm = I/(n UT)), W=4 L=2; mirror load W=2 L=4.
XM1 D1 SP T VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 OUT SN T VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail: two NMOS units' width, 2 nA (slew of the loop capacitors at start-up).
XM5 T NBI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cgen_ota

*---------------------------------------------------------------------------
* cgen_otal: cgen_ota with lvt level-shift followers, for the servo, whose
* inputs (G1, VR) sit at 0.29-0.42 V over the corners. With cgen_ota's
* pfet_01v8 followers the pair's drain was 0.07 V above its source at ss,
* 0 C, 1.62 V: the servo lost its gain and VD1 rose to 8.35 mV.
.subckt cgen_otal VDD VSS INP INN OUT PBI NBI
* Level shifts, 1 nA each; lvt W=2 L=4 followers (own n-well at the
* source): ~0.3 V less shift than cgen_ota's, for inputs near 0.3-0.42 V.
XLP VSS INP SP SP sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN VSS INN SN SN sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP SP PBI VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN SN PBI VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Pair in weak inversion (gm = I/(n UT)), W=4 L=2; mirror load W=2 L=4.
XM1 D1 SP T VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 OUT SN T VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail: two NMOS units' width, 2 nA (slew of the loop capacitors at start-up).
XM5 T NBI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cgen_otal
