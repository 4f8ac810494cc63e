* celsius: top wiring of the Celsius-Ladder analog core (parent; the decks
* .include it, signoff judges its leaves nbias, cgen, famp, scr, vco).
*
*   nbias --IR, IBC--> cgen --I1OUT--> cfc (loop 1) --> CK1   f1 = I1/(C_SC VREF)
*         --IBF1---------------------^
*                           --I2OUT--> cfc (loop 2) --> CK2   f2 = I2/(C_SC VREF)
*         --IBF2---------------------^
*
* Both loops share VREF, C_SC and switch sizes, so per-cycle charge errors
* cancel in f2/f1 = I2/I1. Ring 2's starving devices are 3.76 x ring 1's
* (ws2 = 3.75 ws1: 15 and 4 fingers of 0.42 um), so both loops lock at nearly
* the same VC and the famps'
* finite gain cancels too (review R6).
* Ports: VDD VSS VREF EN CK1 CK2.
.subckt celsius VDD VSS VREF EN CK1 CK2
Xbias VDD VSS EN IR IBC IBF1 IBF2 nbias
Xgen VDD VSS VREF EN IR IBC I1 I2 cgen
Xfll1 VDD VSS VREF I1 EN IBF1 CK1 cfc ws=1.68
Xfll2 VDD VSS VREF I2 EN IBF2 CK2 cfc ws=6.3
.ends celsius
