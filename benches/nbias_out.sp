* nbias_out: output flatness of nbias against the output voltage
*
* Development deck. nbias runs from vdd with EN high; each output is held
* by a voltage source, swept together from 0.3 V to 1.5 V. Prints, at the
* corner's process, supply and temperature, each output's current at 0.3 V
* and at 1.5 V and its change between them relative to the value at 1.5 V:
*   ir_lo_na ir_hi_na flat_ir_pct, and the same for ibc, ibf1, ibf2
* The models and vdd come from the corner (signoff replaces the .lib line
* and appends its own .param vdd); by hand it runs at tt, 1.8 V, 27 C.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nbias.spice
.param vdd=1.8

VS VDD 0 dc {vdd}
XN VDD 0 VDD IR IBC IBF1 IBF2 nbias
VO VO 0 dc 1.2
VR VO IR 0
VC VO IBC 0
VF1 VO IBF1 0
VF2 VO IBF2 0
* Keep the DC solution on the running state (see nbias_dc).
.nodeset v(XN.G)=0.6 v(XN.H)=0.4 v(XN.X)=0.06 v(XN.VP)={vdd-0.85} v(XN.CP)={vdd-0.9} v(XN.S)=0

.control
set num_threads=1
dc VO 0.3 1.5 1.2
let ir = 1e9 * i(VR)
let ibc = 1e9 * i(VC)
let ibf1 = 1e9 * i(VF1)
let ibf2 = 1e9 * i(VF2)
let ir_lo_na = ir[0]
let ir_hi_na = ir[1]
let flat_ir_pct = 100 * (ir[1] - ir[0]) / ir[1]
let ibc_lo_na = ibc[0]
let ibc_hi_na = ibc[1]
let flat_ibc_pct = 100 * (ibc[1] - ibc[0]) / ibc[1]
let flat_ibf1_pct = 100 * (ibf1[1] - ibf1[0]) / ibf1[1]
let flat_ibf2_pct = 100 * (ibf2[1] - ibf2[0]) / ibf2[1]
echo "ir_lo_na = $&ir_lo_na"
echo "ir_hi_na = $&ir_hi_na"
echo "flat_ir_pct = $&flat_ir_pct"
echo "ibc_lo_na = $&ibc_lo_na"
echo "ibc_hi_na = $&ibc_hi_na"
echo "flat_ibc_pct = $&flat_ibc_pct"
echo "flat_ibf1_pct = $&flat_ibf1_pct"
echo "flat_ibf2_pct = $&flat_ibf2_pct"
.endc

.end
