* ==========================================================================
* model_cgen.sp: cgen's ratio, its terms and its noise
* ==========================================================================

Vdd    vdd   0 {vdd}
Ven    en0   0 {vdd}
Ren    en0   en 1k
Vref   vref0 0 dc 0.128 ac 0
Rref   vref0 vref 10k
Cref   vref  0 1p
* pins: VREF for DC and .noise; the loops' sawtooth for the transient
V1o    i1o   0 dc 0.128 pwl(0 {lo} {t1/2} {vs} {t1-10n} {hi} {t1} {lo}) r=0
V2o    i2o   0 dc 0.128 pwl(0 {lo} {t2/2} {vs} {t2-10n} {hi} {t2} {lo}) r=0
XLF1   ibf1 ibf1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2   ibf2 ibf2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb vdd 0 en ir ibc ibf1 ibf2 nbias
Xc vdd 0 vref en ir ibc i1o i2o cgen

* n of MB1's device: two diodes at I2 and 2 I2, dVGS = n UT ln 2
Fn1    0 dn1 V2o 1
Fn2    0 dn2 V2o 2
XN1    dn1 dn1 0 0 sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XN2    dn2 dn2 0 0 sky130_fd_pr__nfet_01v8 W=60 L=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* V(IIN) of a locked loop at 50 % duty, linear famp (celsius.model): C_SC
* 1.252 pF shares with C_IN- 4.026 pF, so V_s = VREF / 1.00922 and the
* sawtooth runs from V_s (1 - 0.11860) to V_s (1 + 0.15548); the periods
* come from the operating point's currents
.param vs=0.126831 lo={vs*(1-0.11860)} hi={vs*(1+0.15548)} t1=48u t2=13u

* sensed currents (1 V per A) and their ratio, for .noise
H1     s1 0 V1o 1
H2     s2 0 V2o 1
Bq     q  0 V = i(V2o) / i(V1o)

* DC tolerances for nA currents, as in the cgen_dc bench; no KLU (.noise)
.option abstol=1e-15 reltol=1e-6 vntol=1e-9
.csparam tcorner={temp_corner}
.control
dc temp 70 0 -10
let vd1   = v(xc.v1)
let vg    = v(xc.g1)
let vr    = v(xc.vr)
let i1    = i(V1o)
let i2    = i(V2o)
let dvn   = v(dn2) - v(dn1)
let ok = (v(xc.bok) gt 0.5*v(vdd)) and (v(xc.hold) lt 0.5*v(vdd)) and (vg gt 0.1) and (abs(v(xc.vn) - 0.128) lt 0.01) and (vd1 gt 1e-3) and (vd1 lt 30e-3)
let bad = 0
let k = 0
while k < length(ok)
  if ok[k] = 0
    let bad = bad + 1
  end
  let k = k + 1
end
if bad > 0
  echo "model_cgen: refused: $&bad sweep point(s) not started (bias detector or stack)"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_cgen.dat vd1 vg vr dvn i1 i2

* noise at the corner's temperature, from a checked operating point
option temp=$&tcorner
op
let ok = (v(xc.bok) gt 0.5*v(vdd)) and (v(xc.hold) lt 0.5*v(vdd)) and (v(xc.g1) gt 0.1) and (abs(v(xc.vn) - 0.128) lt 0.01) and (v(xc.v1) gt 1e-3) and (v(xc.v1) lt 30e-3)
if ok = 0
  echo "model_cgen: refused: the operating point for .noise is not the working state"
  quit 1
end
print all > model_cgen_op.txt
let t1v = 1.252e-12*0.126831/i(V1o)
let t2v = 1.252e-12*0.126831/i(V2o)
set t1s = $&t1v
set t2s = $&t2v
noise v(q) Vref dec 10 1e-2 1e5
setplot previous
wrdata model_noise_ratio.dat onoise_spectrum
noise v(s1) Vref dec 10 1e-2 1e5
setplot previous
wrdata model_noise_i1.dat onoise_spectrum
noise v(s2) Vref dec 10 1e-2 1e5
setplot previous
wrdata model_noise_i2.dat onoise_spectrum

* capacitance that each output pin puts on its loop's IIN (extracted wiring,
* wells and the mirror's drain), from 1 V of AC at the lock frequencies; a
* source's branch current flows into its + node, so a capacitor reads -j w C
let f1v = 1/$t1s
let f2v = 1/$t2s
set f1s = $&f1v
set f2s = $&f2v
alter V1o acmag = 1
ac lin 1 $f1s $f1s
let c_out1 = -imag(i(V1o))/(2*pi*frequency)
set c1s = $&c_out1
alter V1o acmag = 0
alter V2o acmag = 1
ac lin 1 $f2s $f2s
let c_out2 = -imag(i(V2o))/(2*pi*frequency)
set c2s = $&c_out2
alter V2o acmag = 0
echo "c_out1 = $c1s" > model_cgen_cout.txt
echo "c_out2 = $c2s" >> model_cgen_cout.txt

* the pins' currents under the loops' sawtooth, whole periods after 0.1 ms
alterparam t1 = $t1s
alterparam t2 = $t2s
reset
option method=gear
save v1o#branch v2o#branch xc.bok xc.hold vdd
tran 0.2u 0.4m 0 0.2u
let ta1 = (floor(1e-4/$t1s) + 1)*$t1s
let tb1 = ta1 + floor((4e-4 - ta1)/$t1s)*$t1s
let ta2 = (floor(1e-4/$t2s) + 1)*$t2s
let tb2 = ta2 + floor((4e-4 - ta2)/$t2s)*$t2s
meas tran i1_loop avg v1o#branch from=$&ta1 to=$&tb1
meas tran i2_loop avg v2o#branch from=$&ta2 to=$&tb2
meas tran bok_end find v(xc.bok) at=4e-4
meas tran hold_end find v(xc.hold) at=4e-4
if (bok_end lt 0.5*v(vdd)[0]) or (hold_end gt 0.5*v(vdd)[0])
  echo "model_cgen: refused: not started at the end of the sawtooth run"
  quit 1
end
echo "i1_loop = $&i1_loop" > model_cgen_loop.txt
echo "i2_loop = $&i2_loop" >> model_cgen_loop.txt
.endc
.end
