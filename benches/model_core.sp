* ==========================================================================
* model_core.sp: the analog core at lock, for the model's comparison
* ==========================================================================
* gear, reltol 1e-3 and trtol 0.03 as in the convert bench; no KLU: with
* it the held operating point did not converge and fell to a transient one
.option method=gear reltol=1e-3 trtol=0.03
.csparam tstop_v={TSTOP}

Vsup vsup  0 {vdd}
Ven  sen   0 {vdd}
Ren  sen   en 1k
Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref  0 1p

Xbias vsup 0 en ir ibc ibf1 ibf2 nbias
Xgen  vsup 0 vref en ir ibc i1 i2 cgen
.probe I(Xgen,7) I(Xgen,8)
Xfll1 vsup 0 vref i1 en ibf1 ck1 cfc ws=1.68
Xfll2 vsup 0 vref i2 en ibf2 ck2 cfc ws=6.3
Cck1  ck1 0 15f
Cck2  ck2 0 15f

.include model_nodeset.sp
.ic v(i1)=0.128 v(i2)=0.128 v(xfll1.vc)={VCL1} v(xfll2.vc)={VCL2}
* each ring placed near the end of its first ramp (fire at VSG ~0.6-0.8 V):
* its DC point is a dead state, and a whole first ramp charged C_IN- by
* ~70 mV with nothing sampled, so loop 1 took over 1 ms to recover
.ic v(xfll1.xvco.ql)={vdd} v(xfll1.xvco.qlb)=0 v(xfll1.xvco.a1)={vdd-0.6}
.ic v(xfll2.xvco.ql)={vdd} v(xfll2.xvco.qlb)=0 v(xfll2.xvco.a1)={vdd-0.6}

.control
set wr_singlescale
option numdgt=15

* starting point: a short run, checked at t = 0
save xgen.bok xgen.hold xgen.g1 xgen.vn xgen.v1 vsup
tran 0.1u 2u
let vs = v(vsup)[0]
let ok = (v(xgen.bok)[0] gt 0.5*vs) and (v(xgen.hold)[0] lt 0.5*vs) and (v(xgen.g1)[0] gt 0.1) and (abs(v(xgen.vn)[0] - 0.128) lt 0.01) and (v(xgen.v1)[0] gt 1e-3) and (v(xgen.v1)[0] lt 30e-3)
if ok = 0
  echo "model_core: refused: the starting point is not the working state"
  quit 1
end

delete all
save ck1 ck2 xgen:i1out#branch xgen:i2out#branch xgen.v1
tran 1u $&tstop_v 0 1u
wrdata model_core.dat ck1 ck2
let i1 = -xgen:i1out#branch
let i2 = -xgen:i2out#branch
wrdata model_core_i.dat i1 i2 xgen.v1
.endc
.end
