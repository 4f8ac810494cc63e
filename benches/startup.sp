* ==========================================================================
* startup.sp: cgen and its bias settling from supply and EN
* ==========================================================================
.include ../cells/nbias.spice
.include ../cells/cgen.spice
.param vdd=1.8

Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref 0 1p
XLFa ibf ibf vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLFb ibfb ibfb vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A: supply ramp with EN high.
Vdda vdda 0 pwl(0 0 10u {vdd})
Rena vdda ena 1k
V1a i1a 0 0.128
V2a i2a 0 0.128
Xba vdda 0 ena ira ibca ibf ibf nbias
Xca vdda 0 vref ena ira ibca i1a i2a cgen

* B: EN rising with the supply up.
Vddb vddb 0 {vdd}
Venb enb0 0 pwl(0 0 100u 0 100.001u {vdd})
Renb enb0 enb 1k
V1b i1b 0 0.128
V2b i2b 0 0.128
Xbb vddb 0 enb irb ibcb ibfb ibfb nbias
Xcb vddb 0 vref enb irb ibcb i1b i2b cgen

* Gear integration: the trapezoidal rule rings in the current of a source
* that holds a capacitive node after a step (an artefact of +-25 nA seen on
* the output holders), which Gear damps.
.option method=gear
.tran 0.5u 2.1m
.control
run
set wr_singlescale
option numdgt=10
wrdata startup_a.dat i(V1a) i(V2a)
wrdata startup_b.dat i(V1b) i(V2b)
.endc
.end
