* ==========================================================================
* celsius.spice: top wiring of the analog core
* ==========================================================================
* Parent cell: signoff judges its leaves nbias, cgen, famp, scr, vco.
* Ring 2 starvers 3.75x ring 1 (15 and 4 fingers): both lock near one VC.
.subckt celsius VDD VSS VREF EN CK1 CK2
Xbias VDD VSS EN IR IBC IBF1 IBF2 nbias
Xgen VDD VSS VREF EN IR IBC I1 I2 cgen
Xfll1 VDD VSS VREF I1 EN IBF1 CK1 cfc ws=1.68
Xfll2 VDD VSS VREF I2 EN IBF2 CK2 cfc ws=6.3
.ends celsius
