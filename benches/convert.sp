* ==========================================================================
* convert.sp: one whole conversion on transistors, N = 64
* ==========================================================================
.include ../cells/nbias.spice
.include ../cells/cgen.spice
.include ../cells/famp.spice
.include ../cells/scr.spice
.include ../cells/vco.spice
.include ../cells/cfc.spice
.include ../cells/celsius.spice
.param vdd=1.8
.param fclk=32.768k
.param tr=1n
.param ten=20u

Vdd vdd 0 {vdd}
Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref 0 1p

* ---- controls, each through 1 kohm
Vclk sclk 0 pulse(0 {vdd} 1u {tr} {tr} {0.5/fclk-tr} {1/fclk})
Rclk sclk clk 1k
Vrst srst 0 pwl(0 0 5u 0 {5u+tr} {vdd})
Rrst srst rst_n 1k
Ven sen 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
Ren sen en 1k
Vst sst 0 pwl(0 0 10u 0 {10u+tr} {vdd})
Rst sst start 1k
Vw3 sw3 0 0
Rw3 sw3 win3 1k
Vw2 sw2 0 {vdd}
Rw2 sw2 win2 1k
Vw1 sw1 0 {vdd}
Rw1 sw1 win1 1k
Vw0 sw0 0 0
Rw0 sw0 win0 1k
Vtest stest 0 {vdd}
Rtest stest test 1k

* ---- the IP's analog core, as cells/celsius.spice wires it
* Workaround: ngspice's .probe (a 0 V ammeter in series with one pin) only
* reaches instances at the top level, so the core's four blocks sit here,
* with the probes on cgen's outputs I1OUT (pin 7) and I2OUT (pin 8). cgen
* is drawn and extracted, so its devices have no schematic names to read.
Xbias vdd 0 en ir ibc ibf1 ibf2 nbias
Xgen  vdd 0 vref en ir ibc i1 i2 cgen
Xfll1 vdd 0 vref i1 en ibf1 ck1 cfc ws=1.68
Xfll2 vdd 0 vref i2 en ibf2 ck2 cfc ws=6.3
.probe I(Xgen,7) I(Xgen,8)

* ---- transistor loads on CK1 and CK2: the clock pins of the cells that
* take them in the synthesised logic (CK1: two dfrtp_1 CLK, one dlxtn_1
* GATE_N, two and2_0 A; CK2: one dfrtp_1 CLK, one dlxtn_1 GATE_N, two and2_0
* A), on the IP's supply: each pin's own devices from the kit's netlist
* with an estimate of what their output drives inside the cell. The cells'
* internal energy on CK1 and CK2 comes from the kit's Liberty with the rest
* of the logic's. Whole cells here made every CK edge a dozen internal edges
* more: 13 % more CPU time a Newton iteration at tt (doc/notes
* convert-cpu-profile).
Vss vss 0 0

* dfrtp_1 CLK: first clock inverter (X17, X18), which drives six gates
XD1an kd1a ck1 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1ap kd1a ck1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XD1bn kd1b ck1 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1bp kd1b ck1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XD2an kd2a ck2 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2ap kd2a ck2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
CD1a  kd1a 0 5f
CD1b  kd1b 0 5f
CD2a  kd2a 0 5f

* dlxtn_1 GATE_N: first inverter (X12, X13), which drives four gates
XL1n  kl1 ck1 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1p  kl1 ck1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XL2n  kl2 ck2 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2p  kl2 ck2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
CL1   kl1 0 3f
CL2   kl2 0 3f

* and2_0 A with B high (the clock gate open): X2 on X1, X4; the NAND node
* drives the output stage's two gates
XA1n  ka1 ck1 sa1 vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1b  sa1 vdd vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1p  ka1 ck1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2n  ka2 ck2 sa2 vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2b  sa2 vdd vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2p  ka2 ck2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CA1   ka1 0 2f
CA2   ka2 0 2f

* and2_0 A with B low (the clock gate shut): the A gates alone
XP1en vss  ck1 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1ep vdd  ck1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2en vss  ck2 vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2ep vdd  ck2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- the logic: bridges and d_cosim
Aadc [clk rst_n en start win3 win2 win1 win0 test ck1 ck2]
+ [dclk drst den dstart dw3 dw2 dw1 dw0 dtest dck1 dck2] abridge
* One threshold at VDD/2: with two, an edge passes through an unknown state
* that the Verilog side counts as two edges.
.model abridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
Acos [dclk drst den dstart dw3 dw2 dw1 dw0 dtest dck1 dck2]
+ [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  ddone derr dbusy dtclk1 dtclk2] celsius_dig
.model celsius_dig d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/celsius_cosim.vvp"]
Adac [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  ddone derr dbusy dtclk1 dtclk2]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err busy tclk1 tclk2] dbridge
.model dbridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Cdone done 0 10f
* DONE delayed ~1 us: the end of the run (see the stop below)
Rlate done done_late 1meg
Clate done_late 0 1p
Cerr err 0 10f
Cbusy busy 0 10f
Ctclk1 tclk1 0 10f
Ctclk2 tclk2 0 10f

* Gear integration: the trapezoidal rule rings in the current of a source
* that holds a capacitive node after a step (an artefact of +-25 nA seen on
* the output holders), which Gear damps.
* KLU and ngspice's default reltol (1e-3, against the project's 1e-4): with
* the logic in d_cosim the run advanced 0.08 ms of circuit time per CPU
* minute; KLU gave 0.13, KLU with reltol 1e-3 0.45 (tt, first 0.3 ms). At
* 1e-3 the voltages are still resolved to 1 uV + 0.1 % (8 uV on VD1) and the
* currents to 1 pA + 0.1 %.
* trtol 0.03 (default 7): with the default the vco's fire landed anywhere in
* a long step and the CK periods varied by 1-4 % period to period; 0.03 gives
* below 0.1 % at about eight times the analog core's CPU time per simulated
* ms (doc/notes fll-solver-trtol).
.option method=gear klu reltol=1e-3 trtol=0.03
.control
save ck1 ck2 tclk1 tclk2 busy done done_late err c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
save vdd#branch vref#branch
save xgen:i1out#branch xgen:i2out#branch
* The run ends ~1 us after DONE (the tester's 64 TCLK1 periods end before
* it), on DONE through 1 Mohm and 1 pF: stopped on DONE itself, ngspice could
* halt before the logic's side had written its window record, which it does
* 10 ns after DONE. 1.0 V: DONE's high level is the corner's supply.
stop when v(done_late) > 1.0
tran 0.5u 8m 0 1u
rusage totiter traniter tranpoints accept rejected trantime
let last = length(time) - 1
let code = 0
let code = code + 32768*(c15[last] gt 0.9) + 16384*(c14[last] gt 0.9)
let code = code + 8192*(c13[last] gt 0.9) + 4096*(c12[last] gt 0.9)
let code = code + 2048*(c11[last] gt 0.9) + 1024*(c10[last] gt 0.9)
let code = code + 512*(c9[last] gt 0.9) + 256*(c8[last] gt 0.9)
let code = code + 128*(c7[last] gt 0.9) + 64*(c6[last] gt 0.9)
let code = code + 32*(c5[last] gt 0.9) + 16*(c4[last] gt 0.9)
let code = code + 8*(c3[last] gt 0.9) + 4*(c2[last] gt 0.9)
let code = code + 2*(c1[last] gt 0.9) + (c0[last] gt 0.9)
let done_end = done[last] gt 0.9
let err_end = err[last] gt 0.9
echo "code = $&code"
echo "done_end = $&done_end"
echo "err_end = $&err_end"
* the probes read the current into cgen's pins: out of them is the output
let i2 = -xgen:i2out#branch
let i1 = -xgen:i1out#branch
let idd = -vdd#branch
let iref = -vref#branch
set wr_singlescale
* 15 digits: steps of ~1e-14 s near the edges, which 10 digits of a time
* near 6e-3 s merge into equal times
option numdgt=15
wrdata convert.dat ck1 ck2 tclk1 tclk2 busy done i2 i1 idd iref
echo "$&code $&done_end $&err_end" > convert_code.txt
.endc
.end
