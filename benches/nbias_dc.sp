* nbias_dc: output currents, line regulation, start-up and power-down of nbias
*
* Development deck. Two copies of nbias, each output loaded by a PMOS diode
* (pfet_01v8 W=2 L=4) from its own supply, as its consumers load it:
*   XA: the supply ramps 0 -> vdd in 10 us, EN tied to that supply.
*   XB: supply at vdd; EN low until 50 us, then rises (1 kohm, 1 ns edge).
* Prints, at the corner's process and supply:
*   settle_ramp_ms   from the start of the supply ramp until IR and IBC stay
*                    within 1 % of their value at the end of the run
*   settle_en_ms     the same from EN rising
*   ioff_max_pa      the largest output current while EN is low (XB, 45 us)
*   line_*_pct_per_v each output's change from 1.62 to 1.98 V, relative to
*                    the mean of the two, per volt (corner temperature)
*   *_<T>c_na        IR, IBC, IBF1, IBF2 and the core's own supply current IQ
*                    at 0, 27 and 70 C
* The models and vdd come from the corner (signoff replaces the .lib line
* and appends its own .param vdd); by hand it runs at tt, 1.8 V, 27 C.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nbias.spice
.param vdd=1.8
.options method=gear

*--- XA: supply ramp with EN high
VSA VDDA 0 pwl(0 0 10u {vdd})
REA VDDA ENA 1k
XA VDDA 0 ENA RA CA FA1 FA2 nbias
VMRA VDDA LRA 0
VMCA VDDA LCA 0
VMFA1 VDDA LFA1 0
VMFA2 VDDA LFA2 0
XLRA RA RA LRA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCA CA CA LCA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLFA1 FA1 FA1 LFA1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLFA2 FA2 FA2 LFA2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*--- XB: steady supply, EN rising at 50 us (DC analyses: EN = VDDB, high)
VSB VDDB 0 dc {vdd}
VEB ENS VDDB dc 0 pwl(0 {-vdd} 50u {-vdd} 50.001u 0)
REB ENS ENB 1k
XB VDDB 0 ENB RB CB FB1 FB2 nbias
VMRB VDDB LRB 0
VMCB VDDB LCB 0
VMFB1 VDDB LFB1 0
VMFB2 VDDB LFB2 0
XLRB RB RB LRB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCB CB CB LCB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLFB1 FB1 FB1 LFB1 VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLFB2 FB2 FB2 LFB2 VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A self-biased reference has a second DC solution at zero current, and the
* start-up acts only in a transient: these hints keep the operating points
* (line and temperature) on the running state.
.nodeset v(XB.G)=0.6 v(XB.H)=0.4 v(XB.X)=0.06 v(XB.VP)={vdd-0.85} v(XB.CP)={vdd-0.9} v(XB.S)=0

.control
set num_threads=1
save i(VMRA) i(VMCA) i(VMRB) i(VMCB) i(VMFB1) i(VMFB2) i(VSB) i(VEB)

*--- start-up and power-down (corner temperature)
tran 0.2u 1.5m 0 2u
meas tran ira_end avg i(VMRA) from=1.45m to=1.5m
meas tran ica_end avg i(VMCA) from=1.45m to=1.5m
meas tran irb_end avg i(VMRB) from=1.45m to=1.5m
meas tran icb_end avg i(VMCB) from=1.45m to=1.5m
let era = abs(i(VMRA)/ira_end - 1)
let eca = abs(i(VMCA)/ica_end - 1)
let erb = abs(i(VMRB)/irb_end - 1)
let ecb = abs(i(VMCB)/icb_end - 1)
meas tran tra when era=0.01 fall=last
meas tran tca when eca=0.01 fall=last
meas tran trb when erb=0.01 fall=last
meas tran tcb when ecb=0.01 fall=last
let settle_ramp_ms = 1e3 * max(tra, tca)
let settle_en_ms = 1e3 * (max(trb, tcb) - 50u)
echo "settle_ramp_ms = $&settle_ramp_ms"
echo "settle_en_ms = $&settle_en_ms"
meas tran offr find i(VMRB) at=45u
meas tran offc find i(VMCB) at=45u
meas tran off1 find i(VMFB1) at=45u
meas tran off2 find i(VMFB2) at=45u
let ioff_max_pa = 1e12 * max(max(abs(offr), abs(offc)), max(abs(off1), abs(off2)))
echo "ioff_max_pa = $&ioff_max_pa"

*--- line regulation (corner temperature), against the mean of the ends
dc VSB 1.62 1.98 0.18
let ir = i(VMRB)
let ibc = i(VMCB)
let ibf1 = i(VMFB1)
let ibf2 = i(VMFB2)
let line_ir_pct_per_v = 200 * (ir[2] - ir[0]) / (ir[2] + ir[0]) / 0.36
let line_ibc_pct_per_v = 200 * (ibc[2] - ibc[0]) / (ibc[2] + ibc[0]) / 0.36
let line_ibf1_pct_per_v = 200 * (ibf1[2] - ibf1[0]) / (ibf1[2] + ibf1[0]) / 0.36
let line_ibf2_pct_per_v = 200 * (ibf2[2] - ibf2[0]) / (ibf2[2] + ibf2[0]) / 0.36
echo "line_ir_pct_per_v = $&line_ir_pct_per_v"
echo "line_ibc_pct_per_v = $&line_ibc_pct_per_v"
echo "line_ibf1_pct_per_v = $&line_ibf1_pct_per_v"
echo "line_ibf2_pct_per_v = $&line_ibf2_pct_per_v"

*--- output currents and the core's supply current at 0, 27, 70 C (vdd)
foreach t 0 27 70
  option temp=$t
  op
  let ir = 1e9 * i(VMRB)
  let ibc = 1e9 * i(VMCB)
  let ibf1 = 1e9 * i(VMFB1)
  let ibf2 = 1e9 * i(VMFB2)
  let iq = -1e9 * i(VSB) - ir - ibc - ibf1 - ibf2
  echo "ir_{$t}c_na = $&ir"
  echo "ibc_{$t}c_na = $&ibc"
  echo "ibf1_{$t}c_na = $&ibf1"
  echo "ibf2_{$t}c_na = $&ibf2"
  echo "iq_{$t}c_na = $&iq"
end
.endc

.end
