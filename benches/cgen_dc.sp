* ==========================================================================
* cgen_dc.sp: drain voltage and I2/I1, 0 to 70 C
* ==========================================================================
.include ../cells/nbias.spice
.include ../cells/cgen.spice
.param vdd=1.8

* Supply and EN: DC for the sweep, a 10 us ramp for a start-up transient.
Vdd    vdd  0 dc {vdd} pwl(0 0 10u {vdd})
Ven    en0  0 dc {vdd} pwl(0 0 10u {vdd})
Ren    en0  en 1k
* VREF through 10 kohm with 1 pF at the pin
Vref   vref0 0 0.128
Rref   vref0 vref 10k
Cref   vref 0 1p
* Output pins held at VREF; the sources read the currents.
V1o    i1o  0 0.128
V2o    i2o  0 0.128
* famp bias outputs loaded as the famps load them
XLF1   ibf1 ibf1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2   ibf2 ibf2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xb vdd 0 en ir ibc ibf1 ibf2 nbias
Xc vdd 0 vref en ir ibc i1o i2o cgen

* DC tolerances for nA currents (abstol 1 pA left I2/I1 jittering by ~2 C
* at ss_cold); the sweep walks down from 70 C, as the point at 0 C, ss,
* 1.62 V did not converge from scratch.
.option abstol=1e-15 reltol=1e-6 vntol=1e-9
.control
dc temp 70 0 -10
set dcplot = $curplot
let temps = "temp-sweep"
let vd1   = v(xc.v1) * 1000
* current sourced by cgen into a pin flows into the + node of its source
let i1    = i(V1o)
let i2    = i(V2o)
let bok   = v(xc.bok)
let hold  = v(xc.hold)
let g1    = v(xc.g1)
let vn    = v(xc.vn)
let vsup  = v(vdd)
let n     = length(vd1)

* started: bias detector on, hold off, MB1 biased, VN at VREF, V1 in the
* stack, I1 above 1 nA (doc/notes nbias-mismatch-low-state)
let ok = (bok gt 0.5*vsup) and (hold lt 0.5*vsup) and (g1 gt 0.1) and (abs(vn - 0.128) lt 0.01) and (vd1 gt 1) and (vd1 lt 30) and (i1 gt 1e-9)

let k = 0
let refused = 0
while k < n
  if ok[k] = 0
    let tk = temps[k]
    echo "cgen_dc: no working state at $&tk C in the DC sweep; start-up transient"
    option temp=$&tk reltol=1e-4 method=gear
    save v(xc.v1) v(xc.bok) v(xc.hold) v(xc.g1) v(xc.vn) v(vdd) v1o#branch v2o#branch
    tran 2u 3m
    meas tran tr_vd1  avg v(xc.v1)   from=2.7m to=3m
    meas tran tr_vd1e avg v(xc.v1)   from=2.4m to=2.7m
    meas tran tr_i1   avg v1o#branch from=2.7m to=3m
    meas tran tr_i2   avg v2o#branch from=2.7m to=3m
    meas tran tr_bok  find v(xc.bok)  at=3m
    meas tran tr_hold find v(xc.hold) at=3m
    meas tran tr_g1   find v(xc.g1)   at=3m
    meas tran tr_vn   avg v(xc.vn)    from=2.7m to=3m
    meas tran tr_vdd  find v(vdd)     at=3m
    let tr_ok = (tr_bok gt 0.5*tr_vdd) and (tr_hold lt 0.5*tr_vdd) and (tr_g1 gt 0.1) and (abs(tr_vn - 0.128) lt 0.01) and (tr_vd1 gt 0.004) and (tr_vd1 lt 0.016) and (abs(tr_vd1 - tr_vd1e) lt 2e-5) and (tr_i1 gt 1e-9)
    set s_ok = "$&tr_ok"
    set s_bok = "$&tr_bok"
    set s_hold = "$&tr_hold"
    set s_g1 = "$&tr_g1"
    set s_vn = "$&tr_vn"
    set s_vd1 = "$&tr_vd1"
    set s_i1 = "$&tr_i1"
    set s_i2 = "$&tr_i2"
    setplot $dcplot
    let ok[k] = $s_ok
    let vd1[k] = $s_vd1 * 1000
    let i1[k] = $s_i1
    let i2[k] = $s_i2
    if ok[k] = 0
      echo "cgen_dc: refused: not started at $&tk C after a start-up transient: BOK $s_bok V, HOLD $s_hold V, G1 $s_g1 V, VN $s_vn V, I1 $s_i1 A"
      let refused = 1
    end
  end
  * One refusal refuses the run: no further start-up transients.
  if refused = 1
    break
  end
  let k = k + 1
end

if refused = 0
  let k = 0
  while k < n
    let val = vd1[k]
    echo "vd1_mv = $&val"
    let k = k + 1
  end
  set wr_singlescale
  set wr_vecnames
  option numdgt=10
  wrdata cgen_dc.dat vd1 i1 i2
end
.endc
.end
