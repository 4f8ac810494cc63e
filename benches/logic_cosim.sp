* Celsius-Ladder logic in ngspice: celsius_logic as RTL in XSPICE d_cosim
* (Icarus), between adc and dac bridges, one conversion with N = 64 (win = 6).
* ck1 and ck2 come from pulse sources through 1 kohm with 1 ns edges and are
* also loaded by the kit's transistor netlists of the standard cells that
* take them in the synthesised logic. Prints code, 64*f2/f1 and their
* difference, and the power of those load cells over the conversion (busy
* rising to done rising); exits non-zero when no conversion completed. The
* run folder keeps the logic's toggle records, logic_toggles.txt (whole run)
* and logic_toggles_window.txt (the conversion), for celsius.logic_power.
*
* Needs build/celsius_cosim.vvp (command at the top of rtl/celsius_cosim.sv).
* signoff replaces $ROOT with the repository root. For a plain run, from a
* scratch folder holding a .spiceinit (set ngbehavior=hsa, set num_threads=1):
*   sed "s|\$ROOT|/path/to/repo|g" /path/to/repo/benches/logic_cosim.sp > logic_cosim.sp
*   ngspice -b logic_cosim.sp
* (ngspice expands no environment variable in sim_args, and lower-cases it.)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8
.param f1 = 20k         $ ck1, the I1 loop's clock
.param f2 = 75.3k       $ ck2; 64*f2/f1 = 240.96, not an integer
.param fclk = 32.768k   $ bench (SoC) clock
.param tr = 1n          $ edges of every driven input

vdd vdd 0 {vdd}
* separate supply for the clock-pin load cells, so their power reads apart
vdl vdl 0 {vdd}

* ---- clocks and controls, each through 1 kohm (the pin's source impedance)
vclk sclk 0 pulse(0 {vdd} 1u {tr} {tr} {0.5/fclk-tr} {1/fclk})
rclk sclk clk 1k
* controls change 2 us after a clk rising edge, as from an SoC flop
vrst srst 0 pwl(0 0 {3/fclk+2u} 0 {3/fclk+2u+tr} {vdd})
rrst srst rst_n 1k
ven sen 0 pwl(0 0 {5/fclk+2u} 0 {5/fclk+2u+tr} {vdd})
ren sen en 1k
* start rises before the lock delay ends: the conversion begins at lock
vst sst 0 pwl(0 0 {40/fclk+2u} 0 {40/fclk+2u+tr} {vdd})
rst sst start 1k
* win = 6 (0110): N = 64 periods of ck1
vw3 sw3 0 0
rw3 sw3 win3 1k
vw2 sw2 0 {vdd}
rw2 sw2 win2 1k
vw1 sw1 0 {vdd}
rw1 sw1 win1 1k
vw0 sw0 0 0
rw0 sw0 win0 1k
* test mode on: tclk1/tclk2 follow ck1/ck2 without stopping the count
vtest stest 0 {vdd}
rtest stest test 1k

vck1 sck1 0 pulse(0 {vdd} 7u {tr} {tr} {0.5/f1-tr} {1/f1})
rck1 sck1 ck1 1k
vck2 sck2 0 pulse(0 {vdd} 3u {tr} {tr} {0.5/f2-tr} {1/f2})
rck2 sck2 ck2 1k

* ---- transistor loads on ck1 and ck2: the cells that take them after
* synthesis (yosys synth, dfflibmap and abc to sky130_fd_sc_hd): on ck1 two
* dfrtp_1 CLK (request synchroniser), on ck2 one (first stage of the gate
* synchroniser); on each one dlxtn_1 GATE_N (clock-gate latch) and two
* and2_0 A (clock gate, test output). Inputs other than the clock are tied
* as in a conversion: gate enables high, test output enable low.
xl1a ck1 vss vdl vss vss vdl vdl ql1a sky130_fd_sc_hd__dfrtp_1
xl1b ck1 ql1a vdl vss vss vdl vdl ql1b sky130_fd_sc_hd__dfrtp_1
xl1c vdl ck1 vss vss vdl vdl ql1c sky130_fd_sc_hd__dlxtn_1
xl1d ck1 vdl vss vss vdl vdl gl1 sky130_fd_sc_hd__and2_0
xl1e ck1 vss vss vss vdl vdl tl1 sky130_fd_sc_hd__and2_0
xl2a ck2 vdl vdl vss vss vdl vdl ql2a sky130_fd_sc_hd__dfrtp_1
xl2c vdl ck2 vss vss vdl vdl ql2c sky130_fd_sc_hd__dlxtn_1
xl2d ck2 vdl vss vss vdl vdl gl2 sky130_fd_sc_hd__and2_0
xl2e ck2 vss vss vss vdl vdl tl2 sky130_fd_sc_hd__and2_0
vss vss 0 0
* each cell output drives about one input (2 fF) and its wire (1 fF)
cl1a ql1a 0 3f
cl1b ql1b 0 3f
cl1c ql1c 0 3f
cl1d gl1 0 3f
cl1e tl1 0 3f
cl2a ql2a 0 3f
cl2c ql2c 0 3f
cl2d gl2 0 3f
cl2e tl2 0 3f

* ---- bridges and the logic
* one threshold at VDD/2 (two thresholds would pass an unknown state between
* them, and Verilog takes 0->X and X->1 as two rising edges); 1 ns bridge
* delay, far below every period
aadc [clk rst_n en start win3 win2 win1 win0 test ck1 ck2]
+ [dclk drst den dstart dw3 dw2 dw1 dw0 dtest dck1 dck2] abridge
.model abridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n

acos [dclk drst den dstart dw3 dw2 dw1 dw0 dtest dck1 dck2]
+ [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  ddone derr dbusy dtclk1 dtclk2] celsius_dig
* output delay 1 ns, as a logic cell's; the d_cosim default, set explicitly
.model celsius_dig d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/celsius_cosim.vvp"]

adac [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  ddone derr dbusy dtclk1 dtclk2]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err busy tclk1 tclk2] dbridge
.model dbridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* every output sees a pad-side load
cdone done 0 10f
cerr err 0 10f
cbusy busy 0 10f
ctclk1 tclk1 0 10f
ctclk2 tclk2 0 10f

.control
save clk ck1 ck2 start busy done err tclk1 tclk2 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdl#branch
* lock 66 clk periods (2.0 ms) after en, 64 ck1 periods (3.2 ms), handshakes
* (up to 0.8 ms: the status group samples at clk/8); a 1 us step bound (edges
* are placed by breakpoints and the step control)
tran 1u 7m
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
let expected = 64*75.3e3/20e3
let code_error = code - expected
print code expected code_error done_end err_end
if done_end < 0.5
  echo "ERROR: no conversion completed (is build/celsius_cosim.vvp built?)"
  quit 1
end
* first busy rise: the conversion began at the end of the lock delay
meas tran t_busy when v(busy)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
* power of the clock-pin load cells over the conversion (transistor figure)
meas tran i_load avg vdl#branch from=$&t_busy to=$&t_done
let load_nw = -i_load*1.8*1e9
echo "code = $&code"
echo "expected = $&expected"
echo "done = $&done_end"
echo "err = $&err_end"
echo "code_error = $&code_error"
let t_busy_ms = t_busy*1e3
echo "t_busy_ms = $&t_busy_ms"
let t_done_ms = t_done*1e3
echo "t_done_ms = $&t_done_ms"
echo "ck_load_cells_nw = $&load_nw"
if err_end > 0.5
  echo "ERROR: conversion ended with err"
  quit 1
end
quit 0
.endc
.end
