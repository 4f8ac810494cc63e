* line: line sensitivity of the calibrated temperature, 1.62 V against 1.98 V
*
* A. The whole analog core (celsius: nbias, cgen, two cfc loops) on
*    transistors, run twice in one deck: the supply at 1.62 V, then at
*    1.98 V (alterparam and reset: a fresh start each time). The supply
*    ramps from 0 in 10 us with EN low, so that the initial operating point
*    is the trivial one; EN rises at 20 us through 1 kohm with a 1 ns edge
*    and follows the supply; VREF is 128 mV through 10 kohm with 1 pF at
*    the pin. CK1 and CK2 carry the logic's clock inputs as an estimated
*    15 fF each (six standard-cell inputs and their wire). Each run writes
*    its CK1 and CK2 record.
* B. The calibration slope: a separate nbias + cgen at the corner's supply,
*    I1OUT and I2OUT held at VREF by voltage sources (the level the loops
*    hold them at), at 10 C and 60 C, after the transients of A so that
*    those run at the corner's temperature. Each temperature is a start-up
*    transient (supply ramp with EN high, as in the start-up bench) and
*    I2OUT/I1OUT is the ratio of the two currents averaged over 2.5-3.0 ms,
*    settled by then. Not an `op`: nbias + cgen has more than one DC
*    solution, and an `op` after the transients found I2/I1 = -0.03 at 10 C
*    and 4.136 at 60 C (the running state: 3.788 and 4.157).
*
* Files in the run folder: line_lo.dat and line_hi.dat (time ck1 ck2) and
* line_values.txt (vdd_lo, vdd_hi, ten, ratio_10c, ratio_60c). The post
* script (celsius.line) finds f1 and f2 over the last millisecond of each
* run, checks that both loops locked before it and that f2/f1 no longer
* drifts across it, and prints sensitivity_c_per_v, and for information f1,
* f2, f2/f1, the lock time and the drift at each supply. The window is long
* because the loops' periods vary by a few percent period to period: its
* mean f2/f1 must hold to ~0.02 % (0.2 C/V). CPU: each transient is the
* whole core for 3.05 ms, nearly all of the deck's time.
.include ../cells/nbias.spice
.include ../cells/cgen.spice
.include ../cells/famp.spice
.include ../cells/scr.spice
.include ../cells/vco.spice
.include ../cells/cfc.spice
.include ../cells/celsius.spice
.param vdd=1.8
* gear, as in the project's other transient benches: trapezoidal steps ring
* in the currents of the sources that hold I1OUT and I2OUT
* KLU and ngspice's default reltol (1e-3), as in the convert bench, for run
* time: the whole core advanced ~0.17 ms per CPU minute at reltol 1e-4.
.option method=gear klu reltol=1e-3
* vsup: the supply of A under test; 0 while B is measured. bon: B's supply
* on (1) or off (0). B is off during the transients: powered, it would add
* ~60 % to their CPU time, unpowered ~12 %.
.param vsup=1.62
.param bon=0
.param ten=20u
.csparam vsup_now={vsup}
.csparam ten_now={ten}

* ---- A: the whole core on the supply under test
Vsup vsup 0 pwl(0 0 10u {vsup})
Ven sen 0 pwl(0 0 {ten} 0 {ten+1n} {vsup})
Ren sen en 1k
Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref 0 1p
Xip vsup 0 vref en ck1 ck2 celsius
Cck1 ck1 0 15f
Cck2 ck2 0 15f

* ---- B: nbias + cgen for the calibration slope, outputs held at VREF
Vdds vdds 0 pwl(0 0 10u {bon*vdd})
Rens vdds ens 1k
Vrefs vrefs0 0 0.128
Rrefs vrefs0 vrefs 10k
Crefs vrefs 0 1p
V1o i1o 0 0.128
V2o i2o 0 0.128
* the famp bias outputs loaded as the famps load them (PMOS diodes)
XLF1 ibf1 ibf1 vdds vdds sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 ibf2 ibf2 vdds vdds sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbs vdds 0 ens irs ibcs ibf1 ibf2 nbias
Xcs vdds 0 vrefs ens irs ibcs i1o i2o cgen

.control
set wr_singlescale
option numdgt=10
* A at 1.62 V, then at 1.98 V: 3.05 ms each, so that the averaging window
* (the last 1 ms) opens 2.03 ms after EN, past the lock row's 2 ms
save ck1 ck2
tran 1u 3.05m 0 1u
wrdata line_lo.dat ck1 ck2
echo "vdd_lo = $&vsup_now" > line_values.txt
echo "ten = $&ten_now" >> line_values.txt
alterparam vsup=1.98
reset
save ck1 ck2
tran 1u 3.05m 0 1u
wrdata line_hi.dat ck1 ck2
echo "vdd_hi = $&vsup_now" >> line_values.txt
* B at 10 C and 60 C, A unpowered; the current that cgen sources into a pin
* flows into the + node of its source
alterparam vsup=0
alterparam bon=1
reset
save v1o#branch v2o#branch
option temp=10
tran 10u 3m
meas tran i1_10 avg v1o#branch from=2.5m to=3m
meas tran i2_10 avg v2o#branch from=2.5m to=3m
let r10 = i2_10 / i1_10
echo "ratio_10c = $&r10" >> line_values.txt
echo "ratio_10c = $&r10"
option temp=60
tran 10u 3m
meas tran i1_60 avg v1o#branch from=2.5m to=3m
meas tran i2_60 avg v2o#branch from=2.5m to=3m
let r60 = i2_60 / i1_60
echo "ratio_60c = $&r60" >> line_values.txt
echo "ratio_60c = $&r60"
.endc
.end
