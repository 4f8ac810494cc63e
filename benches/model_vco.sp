* ==========================================================================
* model_vco.sp: both rings' duty and frequency at lock
* ==========================================================================
Vdd  vdd 0 {vdd}
Ven  en  0 pwl(0 0 1u 0 1.001u {vdd})
Vvc1 vc1 0 {VCL1}
Vvc2 vc2 0 {VCL2}
X1   vdd 0 vc1 en ck1 vco ws=1.68
X2   vdd 0 vc2 en ck2 vco ws=6.3
XS1  vdd 0 in1 ck1 scr
XS2  vdd 0 in2 ck2 scr
Vin1 in1 0 0.128
Vin2 in2 0 0.128
C1   ck1 0 15f
C2   ck2 0 15f

* trtol 0.03 as in the convert bench (doc/notes fll-solver-trtol)
.option method=gear trtol=0.03
.csparam tvco_v={TVCO}
.csparam vcl1_v={VCL1}
.csparam vcl2_v={VCL2}
.control
set wr_singlescale
option numdgt=15
save ck1 ck2
tran 0.1u $&tvco_v 0 1u
wrdata model_vco.dat ck1 ck2
let vc1b = vcl1_v + 0.02
let vc2b = vcl2_v + 0.02
alter Vvc1 dc = $&vc1b
alter Vvc2 dc = $&vc2b
tran 0.1u $&tvco_v 0 1u
wrdata model_vco_b.dat ck1 ck2
.endc
.end
