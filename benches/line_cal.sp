* ==========================================================================
* line_cal.sp: calibration slope of I2/I1 for the line bench
* ==========================================================================

.option method=gear

Vdds vdds 0 pwl(0 0 10u {vdd})
Rens vdds ens 1k
Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref  0 1p
V1o  i1o 0 0.128
V2o  i2o 0 0.128
XLF1 ibf1 ibf1 vdds vdds sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 ibf2 ibf2 vdds vdds sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbs  vdds 0 ens irs ibcs ibf1 ibf2 nbias
Xcs  vdds 0 vref ens irs ibcs i1o i2o cgen

.control
* the current that cgen sources into a pin flows into the + node of its source
save v1o#branch v2o#branch
option temp=10
tran 10u 3m
meas tran i1_10 avg v1o#branch from=2.5m to=3m
meas tran i2_10 avg v2o#branch from=2.5m to=3m
let r10 = i2_10 / i1_10
echo "ratio_10c = $&r10" > line_cal.txt
option temp=60
tran 10u 3m
meas tran i1_60 avg v1o#branch from=2.5m to=3m
meas tran i2_60 avg v2o#branch from=2.5m to=3m
let r60 = i2_60 / i1_60
echo "ratio_60c = $&r60" >> line_cal.txt
.endc
.end
