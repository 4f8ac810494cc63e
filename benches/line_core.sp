* ==========================================================================
* line_core.sp: the whole analog core on one supply
* ==========================================================================

* gear: trapezoidal steps ring in the currents of sources holding nodes
* KLU and reltol 1e-3 for run time, as in the convert bench
* trtol 0.03 as in the convert bench (doc/notes fll-solver-trtol)
.option method=gear klu reltol=1e-3 trtol=0.03
.param ten=20u
.csparam tstop_v={tstop}

Vsup vsup 0 pwl(0 0 10u {vsup})
Ven  sen  0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Ren  sen  en 1k
Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref  0 1p
Xip  vsup 0 vref en ck1 ck2 celsius
Cck1 ck1 0 15f
Cck2 ck2 0 15f

.control
set wr_singlescale
* 15 digits: steps of ~1e-14 s, which 10 digits of ~4e-3 s merge
option numdgt=15
save ck1 ck2
tran 1u $&tstop_v 0 1u
wrdata line_core.dat ck1 ck2
.endc
.end
