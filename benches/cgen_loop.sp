* ==========================================================================
* cgen_loop.sp: phase margin of cgen's regulation and servo loops
* ==========================================================================
.include ../cells/nbias.spice
.include ../cells/cgen.spice
.param vdd=1.8

Vdd vdd 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 1k
Vref vref0 0 dc 0.128 ac 1
Rref vref0 vref 10k
Cref vref 0 1p
V1o i1o 0 0.128
V2o i2o 0 0.128
XLF1 ibf1 ibf1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 ibf2 ibf2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb vdd 0 en ir ibc ibf1 ibf2 nbias
Xc vdd 0 vref en ir ibc i1o i2o cgen
* AC test current into G1 for the servo loop (zero in the first sweep).
Ig 0 xc.g1 dc 0 ac 0

.control
set wr_singlescale
option numdgt=10
ac dec 40 0.1 1meg
let hr = v(xc.vn) / v(vref)
let lr = hr / (1 - hr)
wrdata cgen_loop_reg.dat real(lr) imag(lr)
alter Vref ac=0
alter Ig ac=1n
ac dec 40 0.1 1meg
let hs = v(xc.vr) / v(xc.g1)
let ls = hs / (1 - hs)
wrdata cgen_loop_servo.dat real(ls) imag(ls)
.endc
.end
