* ==========================================================================
* vco_duty.sp: both rings' duty at their lock points
* ==========================================================================
.include ../cells/vco.spice
.param vdd=1.8

Vdd  vdd 0 {vdd}
Ven  en  0 pwl(0 0 1u 0 1.001u {vdd})
Vvc1 vc1 0 0.29
Vvc2 vc2 0 0.32

* rings as in cells/celsius.spice
X1 vdd 0 vc1 en ck1 vco ws=1.68
X2 vdd 0 vc2 en ck2 vco ws=6.3
C1 ck1 0 15f
C2 ck2 0 15f

* trtol 0.03 as in the convert bench (doc/notes fll-solver-trtol)
.option method=gear trtol=0.03
.control
tran 0.1u 0.4m 0 1u

* mean level over whole periods: duty times VDD
meas tran ta1 when v(ck1)=0.9 rise=2
meas tran tb1 when v(ck1)=0.9 rise=5
meas tran ta2 when v(ck2)=0.9 rise=3
meas tran tb2 when v(ck2)=0.9 rise=11
meas tran m1 avg v(ck1) from=ta1 to=tb1
meas tran m2 avg v(ck2) from=ta2 to=tb2
meas tran top max v(vdd)

* C_SC 24.85 um and C_IN- 44.7 um square MIMs: their ratio
let duty1 = m1/top
let duty2 = m2/top
let ratio = (24.85*24.85)/(44.7*44.7)
let f2f1 = 100*ratio*(duty2 - duty1)
echo "duty_1 = $&duty1"
echo "duty_2 = $&duty2"
echo "f2f1_duty_pct = $&f2f1"
.endc
.end
