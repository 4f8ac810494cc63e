* ==========================================================================
* fll_blocks.sp: block figures of the frequency-locked loops
* ==========================================================================
* trtol: doc/notes fll-solver-trtol
.option method=gear trtol=0.03
.param VDDV={vdd} VOUT=0.29 VCV=0.29 WS=1.68
.csparam vca_v={VCA}
.csparam vcb_v={VCB}
.csparam tstop_v={TSTOP}
Vdd vdd 0 {VDDV}
Ven en 0 {VDDV}
Vref inn 0 0.128
* famp with its IB sink (NMOS mirror, 2 nA)
Iref vdd nb 2n
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS ib nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA vdd 0 inp inn out ib en famp
Cl out 0 10p
* slow bench servo: INP = 0.128 + lowpass(VOUT - OUT) (pole ~1e-13 Hz)
Es e 0 out 0 -1
Vo e ee {-VOUT}
R1 ee f 1e12
C1 f 0 1
Ein inp0 inn f 0 0.01
Vac inp inp0 0 ac 1
* replica: one famp bias unit off IB into the REP diode (as in cfc)
XRPM rep ib vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vrp rep repd 0 ac 0
XRD repd repd 0 0 sky130_fd_pr__nfet_01v8 L=8 W=5.88 nf=14 ad=1.705 as=1.705 pd=12.34 ps=12.34
Irac 0 repd dc 0 ac 1e-12
* vco under test, VC from the bench, CK loaded as in cfc (scr gates + logic)
Vvc vc 0 {VCV}
Vve ven 0 pwl(0 0 1u 0 1.001u {VDDV})
XV vdd 0 vc ven ck vco ws={WS}
Ck ck 0 15f
.control
* every figure is kept in a string variable (set): vectors die with their plot
let csc = 2e-15*24.85*24.85
set csc = $&csc
set flock1 = $&csc
let flock1 = 3.2e-9/(csc*0.128)
let flock2 = 12.0e-9/(csc*0.128)
set flock1 = $&flock1
set flock2 = $&flock2
* ---- famp gain and gm; replica conductance ----
op
let ibrep = -i(vrp)
set irep = $&ibrep
ac dec 10 1e-3 1e3
meas ac a0db find vdb(out) at=1e-3
meas ac a100 find vm(out) at=100
meas ac zrep find vm(repd) at=1e-3
let a0 = 10^(a0db/20)
let gm = a100*2*3.14159265*100*10e-12
let grep = 1e-12/zrep
set a0 = $&a0
set gm = $&gm
set grep = $&grep
* ---- vco: two VC points per ring, VCA and VCB ----
alterparam WS=1.68
alterparam VCV=$&vca_v
reset
tran 0.1u $&tstop_v 0 1u
meas tran ta when v(ck)=0.9 rise=2
meas tran tb when v(ck)=0.9 rise=5
let fx = 3/(tb - ta)
set f1a = $&fx
alterparam VCV=$&vcb_v
reset
tran 0.1u $&tstop_v 0 1u
meas tran ta when v(ck)=0.9 rise=2
meas tran tb when v(ck)=0.9 rise=5
let fx = 3/(tb - ta)
set f1b = $&fx
alterparam WS=6.3
alterparam VCV=$&vca_v
reset
tran 0.1u $&tstop_v 0 1u
meas tran ta when v(ck)=0.9 rise=3
meas tran tb when v(ck)=0.9 rise=11
let fx = 8/(tb - ta)
set f2a = $&fx
alterparam VCV=$&vcb_v
reset
tran 0.1u $&tstop_v 0 1u
meas tran ta when v(ck)=0.9 rise=3
meas tran tb when v(ck)=0.9 rise=11
let fx = 8/(tb - ta)
set f2b = $&fx
let kv1 = ln($f1b/$f1a)/(vcb_v-vca_v)
let kv2 = ln($f2b/$f2a)/(vcb_v-vca_v)
let vcl1 = vca_v + ln($flock1/$f1a)/kv1
let vcl2 = vca_v + ln($flock2/$f2a)/kv2
let kvco1 = $flock1*kv1
let kvco2 = $flock2*kv2
let cin = 2e-15*44.7*44.7
let cout = 2e-15*35.21*35.21
* figures
echo "gm = $gm" > fll_blocks.txt
echo "a0 = $a0" >> fll_blocks.txt
echo "g_rep = $grep" >> fll_blocks.txt
echo "c_out = $&cout" >> fll_blocks.txt
echo "c_in = $&cin" >> fll_blocks.txt
echo "c_sc = $csc" >> fll_blocks.txt
echo "vref = 0.128" >> fll_blocks.txt
echo "c_vc = 4.05e-13" >> fll_blocks.txt
echo "k_vco_1 = $&kvco1" >> fll_blocks.txt
echo "f_lock_1 = $flock1" >> fll_blocks.txt
echo "k_vco_2 = $&kvco2" >> fll_blocks.txt
echo "f_lock_2 = $flock2" >> fll_blocks.txt
echo "vc_lock_1 = $&vcl1" >> fll_blocks.txt
echo "vc_lock_2 = $&vcl2" >> fll_blocks.txt
echo "i_rep = $irep" >> fll_blocks.txt
shell cat fll_blocks.txt
.endc
.end
