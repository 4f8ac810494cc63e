* cgen_dc: the current generator's sensing drain voltage and output ratio, 0 to 70 C
*
* nbias biases cgen as in the whole circuit. I1OUT and I2OUT are held at
* VREF, as the frequency-locked loops hold their inputs. One DC sweep of
* temperature, 70..0 C in 10 C steps.
* Prints vd1_mv at each temperature (each judged), and the post script
* prints tc_ppm (box method over 0..70 C) and cal_error_c at each
* temperature: the error of I2OUT/I1OUT after a line through 10 and 60 C.
.include ../cells/nbias.spice
.include ../cells/cgen.spice
.param vdd=1.8

Vdd vdd 0 {vdd}
* EN through 1 kohm; VREF through 10 kohm with 1 pF at the pin.
Ven en0 0 {vdd}
Ren en0 en 1k
Vref vref0 0 0.128
Rref vref0 vref 10k
Cref vref 0 1p
* Output pins held at VREF (the loops' input level); the sources read the currents.
V1o i1o 0 0.128
V2o i2o 0 0.128
* The famp bias outputs of nbias, loaded as the famps load them (a PMOS
* diode of two W=1 L=4 units, as one W=2 L=4).
XLF1 ibf1 ibf1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 ibf2 ibf2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xb vdd 0 en ir ibc ibf1 ibf2 nbias
Xc vdd 0 vref en ir ibc i1o i2o cgen

* DC tolerances for nA currents: ngspice's default abstol (1 pA) is 3e-4 of
* I1 and left I2/I1 jittering by ~2 C after calibration at ss_cold; the
* sweep starts at 70 C and walks down, because the operating point at 0 C,
* ss, 1.62 V failed to converge from scratch (a DC sweep walks each point
* from the last).
.option abstol=1e-15 reltol=1e-6 vntol=1e-9
.control
dc temp 70 0 -10
let vd1 = v(xc.v1) * 1000
* Current sourced by cgen into a pin flows into the + node of its source.
let i1 = i(V1o)
let i2 = i(V2o)
let n = length(vd1)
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
.endc
.end
