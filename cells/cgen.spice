* ==========================================================================
* cgen.spice: current generator, sub-thermal drain voltage, I1 and I2
* ==========================================================================
* VD1 = VN/16 = 8 mV;  I2/I1 = (1 - e^(-VG/UT))/(1 - e^(-VD1/UT))
* Mismatch weights (design review R21): foot (e^(VD1/UT) - 1)/n = 0.31
* mV/mV at 0 C, each upper level 1/16 of that, main OTA offset /16.
* Sizes in um; ad = as = 0.29 W, pd = ps = 2 (W + 0.29). The kit's lvt and
* pfet_01v8 bins end at L = 20.2 um: longer devices are two in series.

.subckt cgen VDD VSS VREF EN IR IBC I1OUT I2OUT

* --------------------------------------------------------------------------
* Bias from IBC (4 nA)
* --------------------------------------------------------------------------
* Units W=1.5 L=12, 1 nA each (pfet_01v8 of W=1 at L >= 6 has a negative
* CLM parameter at ss, which ngspice rejects).
XMB0a  IBC   IBC   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0b  IBC   IBC   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0c  IBC   IBC   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0d  IBC   IBC   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* NMOS bias diode NB, 1 nA
XMB1p  NB    IBC   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB1n  NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8    W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* I_R mirror, cascoded: MB1 and I2OUT
* --------------------------------------------------------------------------
* W/L = 0.25: weak-to-moderate inversion, ~0.87 V of VSG headroom.
XMR0   IR    IR    VDD   VDD   sky130_fd_pr__pfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1   R1    IR    VDD   VDD   sky130_fd_pr__pfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1   G1    PCAS  R1    VDD   sky130_fd_pr__pfet_01v8    W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2   R2    IR    VDD   VDD   sky130_fd_pr__pfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2   I2OUT PCAS  R2    VDD   sky130_fd_pr__pfet_01v8    W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cascode gate ~1.3 V below VDD: two PMOS diodes at 1 nA
XMP1   PC1   PC1   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2   PCAS  PCAS  PC1   PC1   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP3   PCAS  NB    VSS   VSS   sky130_fd_pr__nfet_01v8    W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* MB1 and the stack
* --------------------------------------------------------------------------
* MB1: the I2 device, diode at I_R. W/L = 10 puts VG at 0.27-0.39 V over
* the corners (>= 200 mV for the ratio law) and lowers the followers'
* current per unit; 360 um2 for MA1's share of the VD1 spread; nf=6 keeps
* each 10 um finger in one kit bin.
XMB1   G1    G1    VSS   VSS   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* MA1: sensing device, gate VR (design review R11). MA2..MA16: each in its
* own p-well, body at source. All identical to MB1.
XMA1   V1    VR    VSS   VSS   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA2   V2    G2    V1    V1    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA3   V3    G3    V2    V2    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA4   V4    G4    V3    V3    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA5   V5    G5    V4    V4    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA6   V6    G6    V5    V5    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA7   V7    G7    V6    V6    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA8   V8    G8    V7    V7    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA9   V9    G9    V8    V8    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA10  V10   G10   V9    V9    sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA11  V11   G11   V10   V10   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA12  V12   G12   V11   V11   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA13  V13   G13   V12   V12   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA14  V14   G14   V13   V13   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA15  V15   G15   V14   V14   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA16  VN    G16   V15   V15   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* The 15 stack p-wells and 15 dummy p-wells tied to I1OUT are drawn in the
* layout, in one deep n-well at VDD; their junctions are not instances here
* (LVS, design review R19). The well leak is carried by the model as an
* estimate from the kit's junction figures.

* --------------------------------------------------------------------------
* Gate drive: identical lvt followers on the servoed bias PB
* --------------------------------------------------------------------------
* Unit: lvt follower of two W=2 L=20 in series (L=40, 80 um2; n-well at
* its output) on a W=1.5 L=12 pfet_01v8 source (the bias unit). Levels
* 2..16: two units each,
* gate V(k-1), output G(k), drains to FD.
* level 2
XF2a1  F2a   V1    G2    G2    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2a2  FD    V1    F2a   G2    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2a   G2    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF2b1  F2b   V1    G2    G2    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2b2  FD    V1    F2b   G2    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2b   G2    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 3
XF3a1  F3a   V2    G3    G3    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3a2  FD    V2    F3a   G3    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3a   G3    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF3b1  F3b   V2    G3    G3    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3b2  FD    V2    F3b   G3    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3b   G3    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 4
XF4a1  F4a   V3    G4    G4    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4a2  FD    V3    F4a   G4    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4a   G4    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF4b1  F4b   V3    G4    G4    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4b2  FD    V3    F4b   G4    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4b   G4    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 5
XF5a1  F5a   V4    G5    G5    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5a2  FD    V4    F5a   G5    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5a   G5    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF5b1  F5b   V4    G5    G5    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5b2  FD    V4    F5b   G5    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5b   G5    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 6
XF6a1  F6a   V5    G6    G6    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF6a2  FD    V5    F6a   G6    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6a   G6    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF6b1  F6b   V5    G6    G6    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF6b2  FD    V5    F6b   G6    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6b   G6    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 7
XF7a1  F7a   V6    G7    G7    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF7a2  FD    V6    F7a   G7    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7a   G7    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF7b1  F7b   V6    G7    G7    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF7b2  FD    V6    F7b   G7    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7b   G7    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 8
XF8a1  F8a   V7    G8    G8    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF8a2  FD    V7    F8a   G8    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8a   G8    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF8b1  F8b   V7    G8    G8    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF8b2  FD    V7    F8b   G8    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8b   G8    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 9
XF9a1  F9a   V8    G9    G9    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF9a2  FD    V8    F9a   G9    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9a   G9    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF9b1  F9b   V8    G9    G9    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF9b2  FD    V8    F9b   G9    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9b   G9    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 10
XF10a1 F10a  V9    G10   G10   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF10a2 FD    V9    F10a  G10   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10a  G10   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF10b1 F10b  V9    G10   G10   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF10b2 FD    V9    F10b  G10   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10b  G10   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 11
XF11a1 F11a  V10   G11   G11   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF11a2 FD    V10   F11a  G11   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11a  G11   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF11b1 F11b  V10   G11   G11   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF11b2 FD    V10   F11b  G11   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11b  G11   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 12
XF12a1 F12a  V11   G12   G12   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF12a2 FD    V11   F12a  G12   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS12a  G12   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF12b1 F12b  V11   G12   G12   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF12b2 FD    V11   F12b  G12   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS12b  G12   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 13
XF13a1 F13a  V12   G13   G13   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF13a2 FD    V12   F13a  G13   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS13a  G13   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF13b1 F13b  V12   G13   G13   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF13b2 FD    V12   F13b  G13   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS13b  G13   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 14
XF14a1 F14a  V13   G14   G14   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF14a2 FD    V13   F14a  G14   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS14a  G14   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF14b1 F14b  V13   G14   G14   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF14b2 FD    V13   F14b  G14   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS14b  G14   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 15
XF15a1 F15a  V14   G15   G15   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF15a2 FD    V14   F15a  G15   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS15a  G15   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF15b1 F15b  V14   G15   G15   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF15b2 FD    V14   F15b  G15   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS15b  G15   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level 16
XF16a1 F16a  V15   G16   G16   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF16a2 FD    V15   F16a  G16   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS16a  G16   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF16b1 F16b  V15   G16   G16   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF16b2 FD    V15   F16b  G16   sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS16b  G16   PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Followers' drains to VSS through XFD, open while held (held, XH pulls
* every G(k) to VDD; the followers then drew ~1.7 uA each).
XFD    FD    HOLDB VSS   VSS   sky130_fd_pr__nfet_01v8    W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Servo of PB: replica follower VR (the foot's gate) held at G1
* --------------------------------------------------------------------------
* Replica: 24 units, gate at VSS; it drives MA1's gate, so its size sets
* the foot's share of the VD1 spread.
XFR1a  FR1   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR1b  VSS   VSS   FR1   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR1   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR2a  FR2   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR2b  VSS   VSS   FR2   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR3a  FR3   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR3b  VSS   VSS   FR3   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR3   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR4a  FR4   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR4b  VSS   VSS   FR4   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR4   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR5a  FR5   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR5b  VSS   VSS   FR5   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR5   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR6a  FR6   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR6b  VSS   VSS   FR6   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR6   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR7a  FR7   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR7b  VSS   VSS   FR7   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR7   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR8a  FR8   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR8b  VSS   VSS   FR8   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR8   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR9a  FR9   VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR9b  VSS   VSS   FR9   VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR9   VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR10a FR10  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR10b VSS   VSS   FR10  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR10  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR11a FR11  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR11b VSS   VSS   FR11  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR11  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR12a FR12  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR12b VSS   VSS   FR12  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR12  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR13a FR13  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR13b VSS   VSS   FR13  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR13  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR14a FR14  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR14b VSS   VSS   FR14  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR14  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR15a FR15  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR15b VSS   VSS   FR15  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR15  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR16a FR16  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR16b VSS   VSS   FR16  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR16  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR17a FR17  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR17b VSS   VSS   FR17  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR17  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR18a FR18  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR18b VSS   VSS   FR18  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR18  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR19a FR19  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR19b VSS   VSS   FR19  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR19  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR20a FR20  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR20b VSS   VSS   FR20  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR20  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR21a FR21  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR21b VSS   VSS   FR21  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR21  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR22a FR22  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR22b VSS   VSS   FR22  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR22  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR23a FR23  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR23b VSS   VSS   FR23  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR23  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFR24a FR24  VSS   VR    VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFR24b VSS   VSS   FR24  VR    sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR24  VR    PB    VDD   VDD   sky130_fd_pr__pfet_01v8    W=1.5 L=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Hold-switch replicas on VR, off: one a pair of units, as each upper
* level has its XH(k), so VR takes the same leak from VDD a unit as G(k).
* Without them the servo would trim that leak out of VR alone, and VD1
* would follow VDD at ss, 0 C, where a unit runs at tens of pA.
XHR1   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR2   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR3   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR4   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR5   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR6   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR7   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR8   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR9   VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR10  VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR11  VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR12  VR    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VR up (too much current) -> PB up: VR is the non-inverting input.
XOS    VDD VSS VR G1 PB IBC NB cgen_otal
* PB preset (design review R2): tied to IBC while held, so the source
* units start at the bias units' 1 nA (same geometry) and the servo only
* trims PB by the corner's share. 54 source gates load PB with ~2 pF,
* which the servo's 2 nA tail alone slews at ~1 V/ms (bench startup).
XPS    PB    HOLDB IBC   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* C_PB (MIM 66 x 66, ~9 pF) from PB to IBC: the servo's dominant pole,
* below the lvt followers' own (their L = 40 channel at 0.04-2 nA a unit).
* To IBC, not VDD: shorted by XPS while held, it adds nothing to what
* nbias charges at start-up. Servo loop 20 -> 71 deg at ss_cold (bench
* cgen_loop, extracted cell, development run).
XCPB   PB    IBC   sky130_fd_pr__cap_mim_m3_1 W=66 L=66

* --------------------------------------------------------------------------
* Regulation of VN at VREF: OTA, pass device, copy to I1OUT
* --------------------------------------------------------------------------
* VN up -> PG up -> less current: VN is the non-inverting input.
XOR    VDD VSS VN VREF PG IBC NB cgen_ota
* Pass device and copy, both drains at ~128 mV; gm_p*R_N ~4 (review R2).
XMPP   VN    PG    VDD   VDD   sky130_fd_pr__pfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC   I1OUT PG    VDD   VDD   sky130_fd_pr__pfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C_C (MIM 68 x 68, ~9.6 pF) from PG to PREP: dominant pole, unity gain
* 1.1-1.2 kHz on the extracted cell, below the pole of the stack's well
* ladder (15 p-wells of ~0.4 pF on ~2.7 Mohm levels); at 45 x 45 the loop
* crossed at 1.8-2 kHz with 35-43 deg (doc/notes cgen-extracted-loops).
XCC    PREP  PG    sky130_fd_pr__cap_mim_m3_1 W=68 L=68
XPUG   PG    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Pass-gate preset (design review R2)
* --------------------------------------------------------------------------
* PREP: four pass widths as a diode at a copy of I_R (XNRP = MB1), so the
* pass device's VSG with a quarter of its 1/gm. Held at VDD with PG; at EN
* PREP falls by that VSG and C_C carries PG to within ~10 mV of its
* working point.
XPRD   PREP  PREP  VDD   VDD   sky130_fd_pr__pfet_01v8    W=8 L=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNRP   PREP  G1    VSS   VSS   sky130_fd_pr__nfet_01v8    W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPUP   PREP  HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Hold while EN is low or the bias has not started
* --------------------------------------------------------------------------
* Unheld and idle, the deep n-well lifts the stack towards VDD and the
* followers, capped at VDD, hold the upper devices off. Held: VN to VREF,
* every G(k) to VDD (stack on, at or below VREF); PG, PREP at VDD, PB at IBC.
* XHN ties VN to VREF, not VSS: off, it then has almost no VDS (to VSS it
* leaked ~0.1 nA out of VN at ff, 70 C).
XHN    VN    HOLD  VREF  VSS   sky130_fd_pr__nfet_01v8    W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2    G2    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3    G3    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4    G4    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH5    G5    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH6    G6    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH7    G7    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH8    G8    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH9    G9    HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH10   G10   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH11   G11   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH12   G12   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH13   G13   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH14   G14   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH15   G15   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH16   G16   HOLDB VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bias detector: BOK rises once nbias pulls IBC down (XBK1 ~4 nA against
* the 1 nA NB unit). Small, with C_BOK (MIM 5 x 5, ~50 fF), so a supply
* ramp does not couple BOK high (bench startup at ss_cold).
XBK1   BOK   IBC   VDD   VDD   sky130_fd_pr__pfet_01v8    W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBK2   BOK   NB    VSS   VSS   sky130_fd_pr__nfet_01v8    W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBK   BOK   VSS   sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* BOK cleared while EN is low, latched once HOLD falls: a BOK crossing the
* NAND's threshold slowly left HOLD half way, and the half-shut holds ran a
* 10 MHz relaxation for ~36 us after EN at ff_hot (doc/notes
* cgen-hold-oscillation). EN low resets the latch through HOLD.
XENP   ENB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN   ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBKR   BOK   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBKL   BOK   HOLD  VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* HOLD = NAND(EN, BOK), HOLDB = NOT HOLD
XHA1   HOLD  EN    VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA2   HOLD  BOK   VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA3   HOLD  EN    HA    VSS   sky130_fd_pr__nfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA4   HA    BOK   VSS   VSS   sky130_fd_pr__nfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB1   HOLDB HOLD  VDD   VDD   sky130_fd_pr__pfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB2   HOLDB HOLD  VSS   VSS   sky130_fd_pr__nfet_01v8    W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cgen

* --------------------------------------------------------------------------
* cgen_ota: NMOS-pair OTA, PMOS level shifts on both inputs
* --------------------------------------------------------------------------
* Inputs near 0.1-0.4 V lifted ~0.65 V, for the pair's headroom at 1.62 V.
* OUT rises with INP. PBI, NBI: PMOS and NMOS bias gates (1 nA units).
* Offset <= 1.6 mV (design review R21): every matched pair 64-128 um2.
.subckt cgen_ota VDD VSS INP INN OUT PBI NBI
* level shifts, 1 nA each; sources two W=4 L=16 in series (W/L of a unit)
XLP    VSS   INP   SP    SP    sky130_fd_pr__pfet_01v8    W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN    VSS   INN   SN    SN    sky130_fd_pr__pfet_01v8    W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP1   SP    PBI   CP    VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP2   CP    PBI   VDD   VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN1   SN    PBI   CN    VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2   CN    PBI   VDD   VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, mirror load, tail
XM1    D1    SP    T     VSS   sky130_fd_pr__nfet_01v8    W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2    OUT   SN    T     VSS   sky130_fd_pr__nfet_01v8    W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3    D1    D1    VDD   VDD   sky130_fd_pr__pfet_01v8    W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4    OUT   D1    VDD   VDD   sky130_fd_pr__pfet_01v8    W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5    T     NBI   VSS   VSS   sky130_fd_pr__nfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cgen_ota

* --------------------------------------------------------------------------
* cgen_otal: cgen_ota with lvt level shifts, for the servo
* --------------------------------------------------------------------------
* Inputs G1, VR at 0.27-0.39 V: with pfet_01v8 shifts the pair's drain sat
* 0.07 V above its source at ss, 0 C, 1.62 V and the servo lost its gain.
.subckt cgen_otal VDD VSS INP INN OUT PBI NBI
XLP    VSS   INP   SP    SP    sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN    VSS   INN   SN    SN    sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCP1   SP    PBI   CP    VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP2   CP    PBI   VDD   VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN1   SN    PBI   CN    VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2   CN    PBI   VDD   VDD   sky130_fd_pr__pfet_01v8    W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, mirror load, tail
XM1    D1    SP    T     VSS   sky130_fd_pr__nfet_01v8    W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2    OUT   SN    T     VSS   sky130_fd_pr__nfet_01v8    W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3    D1    D1    VDD   VDD   sky130_fd_pr__pfet_01v8    W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4    OUT   D1    VDD   VDD   sky130_fd_pr__pfet_01v8    W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5    T     NBI   VSS   VSS   sky130_fd_pr__nfet_01v8    W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cgen_otal
