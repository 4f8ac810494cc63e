* ==========================================================================
* scr_charge.sp: the scr's charge per period at both lock frequencies
* ==========================================================================
.include ../cells/scr.spice
.param vdd=1.8
.param f1=19k f2=72k tr=1n

Vdd  vdd 0 {vdd}

* IN held at VREF; the source's current is the scr's charge
Vin1 in1 0 0.128
Vin2 in2 0 0.128

* CK at each loop's lock frequency, through 1 kohm with 1 ns edges
Vck1 ck10 0 pulse(0 {vdd} 2u {tr} {tr} {0.5/f1-tr} {1/f1})
Rck1 ck10 ck1 1k
Vck2 ck20 0 pulse(0 {vdd} 2u {tr} {tr} {0.5/f2-tr} {1/f2})
Rck2 ck20 ck2 1k
X1 vdd 0 in1 ck1 scr
X2 vdd 0 in2 ck2 scr

* the drawn C_SC at the corner, by AC
Vcs cs 0 dc 0 ac 0
XCS cs 0 sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85

.option method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18
.csparam f1v={f1}
.csparam f2v={f2}
.control
alter Vcs ac = 1
ac lin 1 1e3 1e3
let csc = mag(i(Vcs))/(2*pi*1e3)
set csc = $&csc
tran 2n 2.2m 0 0.2u

* charge over whole periods: CK1 rises 2 to 40, CK2 rises 2 to 150
meas tran ta1 when v(ck1)=0.9 rise=2
meas tran tb1 when v(ck1)=0.9 rise=40
meas tran ta2 when v(ck2)=0.9 rise=2
meas tran tb2 when v(ck2)=0.9 rise=150
meas tran qa integ i(Vin1) from=ta1 to=tb1
meas tran qb integ i(Vin2) from=ta2 to=tb2
let q1 = -qa/38
let q2 = -qb/148
let e1 = 100*(q1/($csc*0.128) - 1)
let e2 = 100*(q2/($csc*0.128) - 1)
let term = 100*(q1/q2 - 1)
echo "scr_charge_f1_pct = $&e1"
echo "scr_charge_f2_pct = $&e2"
echo "scr_ratio_term_pct = $&term"
.endc
.end
