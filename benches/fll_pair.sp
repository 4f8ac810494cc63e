* fll_pair: both frequency-locked loops (cfc, ws 1.68 and 6.3) on one VREF,
* fed by PMOS current mirrors in the ratio 3.76; prints f1, f2 over a window
* after lock and the f2/f1 error against the measured current ratio, and the
* supply current of each cfc. Development and characterisation deck.
* Corner: edit the .lib line, .temp and VDD (tt 27 1.8; ss 0 1.62; ff 70 1.98).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/cells/famp.spice
.include /work/main/cells/scr.spice
.include /work/main/cells/vco.spice
.include /work/main/cells/cfc.spice
.temp 27
.option method=gear reltol=1e-4 abstol=1e-15
.param VDDV=1.8 I1=3.2n RATIO=3.76 TON=20u
* run 4.5 ms; currents averaged and frequencies counted over 1.5-4.45 ms
Vdd vdd 0 {VDDV}
* each cfc on its own supply source, to read its current
V1s vdd1 vdd 0
V2s vdd2 vdd 0
* VREF from the bench: 128 mV through 10 kohm, 1 pF at the pin (shared)
Vr vr0 0 0.128
Rr vr0 vref 10k
Cr vref 0 1p
* EN through 1 kohm, 1 ns edge
Ve en0 0 pwl(0 0 10u 0 10.001u {VDDV})
Re en0 en 1k
* IB: 2 nA NMOS sinks, one per cfc
Ib vdd nb 4n
XNB1 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 ib1 nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 ib2 nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I_in: PMOS mirrors (real output impedance); bench currents appear at TON
Ii1 pg1 0 pwl(0 0 {TON} 0 {TON+1u} {I1})
XPD1 pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO1 m1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm1 m1 iin1 0
Ii2 pg2 0 pwl(0 0 {TON} 0 {TON+1u} {I1*RATIO})
XPD2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO2 m2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm2 m2 iin2 0
XL1 vdd1 0 vref iin1 en ib1 ck1 cfc ws=1.68
XL2 vdd2 0 vref iin2 en ib2 ck2 cfc ws=6.3
* CK loads: the logic's clock input, estimated (plain C: load estimate)
Cl1 ck1 0 10f
Cl2 ck2 0 10f
.control
tran 50n 4.5m 0 200n
meas tran ia1 avg i(Vm1) from=1.5m to=4.45m
meas tran ia2 avg i(Vm2) from=1.5m to=4.45m
meas tran is1 avg i(V1s) from=1.5m to=4.45m
meas tran is2 avg i(V2s) from=1.5m to=4.45m
meas tran vc1 avg v(xl1.vc) from=1.5m to=4.45m
meas tran vc2 avg v(xl2.vc) from=1.5m to=4.45m
wrdata /tmp/fll/pair/ck.txt v(ck1) v(ck2)
echo "i1 = $&ia1" > /tmp/fll/pair/meas.txt
echo "i2 = $&ia2" >> /tmp/fll/pair/meas.txt
echo "isup1 = $&is1" >> /tmp/fll/pair/meas.txt
echo "isup2 = $&is2" >> /tmp/fll/pair/meas.txt
echo "vc1 = $&vc1" >> /tmp/fll/pair/meas.txt
echo "vc2 = $&vc2" >> /tmp/fll/pair/meas.txt
.endc
.end
