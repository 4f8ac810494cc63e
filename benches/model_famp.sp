* ==========================================================================
* model_famp.sp: famp's transfer, gain and noise at the lock points
* ==========================================================================
Vdd    vdd  0 {vdd}
Ven    en   0 {vdd}
Vinn   inn  0 0.128
Vinp   inp  0 dc 0.128 ac 1
Iref   vdd  nb 2n
XNB    nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS    ib nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA     vdd 0 inp inn out ib en famp
Vout   out  0 dc {VCL1} ac 0
Hs     s    0 Vout 1

* the loops' MIM capacitors at the corner: C_SC and C_IN- as drawn
Vcs    cs   0 dc 0 ac 0
XCSC   cs   0 sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
Vci    ci   0 dc 0 ac 0
XCIN   ci   0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7

.option abstol=1e-15 reltol=1e-6 vntol=1e-9
.csparam vcl1={VCL1}
.csparam vcl2={VCL2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* current out of OUT: the source's branch current is into its + node
alter Vout dc = $&vcl1
dc Vinp 0.028 0.228 0.001
let dv = v(inp) - 0.128
let iout1 = i(Vout)
alter Vout dc = $&vcl2
dc Vinp 0.028 0.228 0.001
let iout2 = i(Vout)
let dv2 = dc1.dv
wrdata model_famp.dat dv2 dc1.iout1 iout2

* output current noise at the first lock point
alter Vout dc = $&vcl1
noise v(s) Vinp dec 10 1e-2 1e5
setplot previous
wrdata model_noise_famp.dat onoise_spectrum

* small signal: gm from INP, output conductance from OUT
ac dec 10 1 1e3
meas ac gm_m find vm(s) at=10
set gm = $&gm_m
alter Vinp ac = 0
alter Vout ac = 1
ac dec 10 1 1e3
meas ac go_m find vm(s) at=10
set go = $&go_m
alter Vout ac = 0
alter Vcs ac = 1
alter Vci ac = 1
ac lin 1 1e3 1e3
let csc = mag(i(Vcs))/(2*pi*1e3)
let cin = mag(i(Vci))/(2*pi*1e3)
set csc = $&csc
set cin = $&cin
echo "gm = $gm" > model_famp.txt
echo "go = $go" >> model_famp.txt
echo "vcl1 = $&vcl1" >> model_famp.txt
echo "vcl2 = $&vcl2" >> model_famp.txt
echo "c_sc = $csc" >> model_famp.txt
echo "c_in = $cin" >> model_famp.txt
.endc
.end
