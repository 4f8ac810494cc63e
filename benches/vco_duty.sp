* ==========================================================================
* vco_duty.sp: both rings' duty near their lock points
* ==========================================================================
.include ../cells/vco.spice
.include ../cells/scr.spice
.param vdd=1.8

Vdd  vdd 0 {vdd}
Ven  en  0 pwl(0 0 1u 0 1.001u {vdd})
Vvc1 vc1 0 0.37
Vvc2 vc2 0 0.37
Vin  in  0 0.128

* rings as in cells/celsius.spice, each loaded by its scr and the logic
X1 vdd 0 vc1 en ck1 vco ws=0.42
X2 vdd 0 vc2 en ck2 vco ws=1.68
XS1 vdd 0 in ck1 scr
XS2 vdd 0 in ck2 scr
C1 ck1 0 10f
C2 ck2 0 10f

.option method=gear
.control
tran 0.1u 0.5m 0 1u

* mean level over whole periods: duty times VDD
meas tran ta1 when v(ck1)=0.9 rise=2
meas tran tb1 when v(ck1)=0.9 rise=6
meas tran ta2 when v(ck2)=0.9 rise=3
meas tran tb2 when v(ck2)=0.9 rise=15
meas tran m1 avg v(ck1) from=ta1 to=tb1
meas tran m2 avg v(ck2) from=ta2 to=tb2
meas tran top max v(vdd)
let duty1 = m1/top
let duty2 = m2/top
echo "duty_1 = $&duty1"
echo "duty_2 = $&duty2"

* C_SC/2 (17.53 um square) and C_IN- (44.7 um square) MIMs
let chalf = 2e-15*(17.53+0.15)*(17.53+0.15)
let cin = 2e-15*(44.7+0.15)*(44.7+0.15)
echo "duty_1 = $&duty1" > vco_duty.txt
echo "duty_2 = $&duty2" >> vco_duty.txt
echo "c_half = $&chalf" >> vco_duty.txt
echo "c_in = $&cin" >> vco_duty.txt
.endc
.end
