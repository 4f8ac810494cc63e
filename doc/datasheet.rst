Celsius-Ladder: nanowatt temperature-to-digital converter
=========================================================

Celsius-Ladder is a nanowatt temperature-to-digital converter, a hard IP
block for SKY130 on the kit's 1.8 V devices. Every figure in this datasheet
comes from one sign-off run, the CI run of commit 627924a (``.ci/run`` on a
clean clone, 8 cores), unless a sentence says otherwise. In that run the
current generator cgen is the drawn cell extracted by Magic (capacitance
only), and nbias, famp, scr and vco are schematics with junction areas and
estimated wire loads. The logic runs as RTL. The run's verdict is OPEN, and
rows that it does not meet are listed as such in section 5 and in the open
items list.


1 Description
-------------

The block converts temperature into a 16-bit code at under 300 nW in
typical conditions. Temperature is sensed as the ratio of two subthreshold
currents in equal NMOS devices at the same gate drive. I1 flows through a
device held at a sub-thermal drain voltage VD1 of 8 mV, and I2 through a
device whose drain sits well above 3 UT. Their ratio follows ::

    I2/I1 = 1 / (1 - exp(-VD1/UT)) ~ UT/VD1 + 1/2

and so rises linearly with absolute temperature. The sensing device is the
foot of a 16-high stack of equal devices whose top is regulated to VREF by
a subthreshold NMOS-pair OTA with PMOS level shifts and a PMOS pass
device. The stack divides VREF evenly, so VD1 = VREF/16 and the OTA's
offset reaches VD1 divided by 16.

Each current drives its own frequency-locked loop. An integrating
subthreshold amplifier compares the current with a switched-capacitor
resistor on MIM capacitors and sets the frequency of an oscillator, so
f = I/(C_SC VREF), about 21 kHz for f1 and 74 kHz for f2 at tt. Both loops
share VREF, C_SC and switch sizes, so their charge errors cancel in f2/f1.
The oscillator is a current-controlled two-ramp relaxation oscillator. It
stands in for the current-starved ring that the specification names,
because a starved ring gave slow, partial swings in the first whole
circuit. The two have not yet been compared on one bench.

The logic counts rising edges of CK2 over 2^W periods of CK1, which gives ::

    CODE = 2^W x f2/f1 = 2^W x I2/I1    (W = 6 to 11)

The block has no trim. Its accuracy is specified after a two-point
calibration at 10 and 60 C, which the production tester makes through the
test mode (section 7).


2 Block diagram
---------------

The analog core is four blocks on one supply. The logic takes the two loop
clocks and the SoC's controls.

::

               VREF (128 mV)                              CLK (32.768 kHz)
                 |                                               |
   EN --+--> +---+-----------------------+       +-----------+   |
        |    | nbias: nA bias, start-up  |  I1   | FLL 1     |  CK1  +-------+
        |    | cgen: 16-high stack,      |------>| famp, scr,|------>|       |--> CODE[15:0]
        |    |  VD1 = VREF/16 = 8 mV,    |       | vco       |       | logic |--> DONE, ERR, BUSY
        |    |  OTA and pass device;     |  I2   +-----------+       | (RTL) |--> TCLK1, TCLK2
        |    |  MB1 diode at I_R         |------>| FLL 2     |------>|       |
        |    +---------------------------+       +-----------+  CK2  +-------+
        |                                                               ^
        +-------------------------------------------- EN, START, WIN[3:0], TEST, RST_N


3 Pins
------

The block's pins are listed below. CK1 and CK2 are internal nodes between
the analog core and the logic and are not pins.

.. list-table::
   :header-rows: 1
   :widths: 14 9 77

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - VREF
     - analog in
     - 128 mV reference from the SoC. Sets the top of the stack and both
       loops' reference level.
   * - CLK
     - in
     - 32.768 kHz clock from the SoC. Times the lock delay, the state and
       the stopped-clock time-out.
   * - RST_N
     - in
     - Active-low reset, asserted asynchronously and released
       synchronously in every clock domain.
   * - EN
     - in, CLK domain
     - High powers the analog core and starts the lock delay. Low powers it
       down and aborts a conversion.
   * - START
     - in, CLK domain
     - Level. High starts one conversion once the lock delay has passed.
       Low clears DONE and ERR.
   * - WIN[3:0]
     - in, CLK domain
     - W, the window of 2^W periods of CK1. Values outside 6 to 11 are
       clamped. Read when a conversion begins.
   * - TEST
     - in
     - Test mode. High sends CK1 and CK2 to TCLK1 and TCLK2.
   * - CODE[15:0]
     - out, CLK domain
     - The count of the last conversion. Valid while DONE is high, 0 after
       an abort, 65535 when the count overflows.
   * - DONE
     - out, CLK domain
     - High from the end of a conversion until START falls.
   * - ERR
     - out, CLK domain
     - High after an abort (EN low, START low or a stopped loop clock).
   * - BUSY
     - out, CLK domain
     - High while a conversion is armed or counting.
   * - TCLK1, TCLK2
     - out
     - CK1 and CK2 while TEST is high, low otherwise.

EN, START and WIN are used in the CLK domain without a synchroniser, so
they must be driven from logic clocked by CLK.


4 Operating conditions
----------------------

The block is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - VREF
     -
     - 128
     -
     - mV
   * - CLK frequency
     -
     - 32.768
     -
     - kHz

Sign-off judges every transistor row at the three corners below, which take
the extremes of process, supply and temperature together.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - VDD (V)
     - Temp. (C)
     - Passives
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high R and C
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low R and C

The DC benches of cgen sweep 0 to 70 C in steps of 10 C at each corner's
process and supply. In the benches VREF comes from an ideal source through
10 kohm with 1 pF at the pin, and every digital input through 1 kohm with
1 ns edges.


5 Electrical characteristics
----------------------------

Each row below is a row of the specification's limits, with the worst
figure of the run over the corners and where it occurred. "Netlist" tells
what was simulated. "cgen ext." is the drawn cgen extracted by Magic with
capacitance only, and "sch." a schematic. The run's own table calls every
transistor row "on the schematic" because its configuration is of kind
models. Its cell listings show cgen extracted by Magic in every bench that
includes cgen. A row that is not met, or whose bench is not built, says so
and is in the open items list with its reason.

5.1 Current generator
~~~~~~~~~~~~~~~~~~~~~

The current generator's rows come from the DC sweep of nbias and cgen
(bench cgen_dc), its AC loop bench (cgen_loop) and its start-up transient
(startup). The rows of the DC sweep and the loops come from development
runs of benches cgen_dc (with its 30 mismatch seeds) and cgen_loop on the
cell with BOK's reset and latch (e058b66), whose cgen also carries twelve
off copies of the hold switch on VR; the named run's had neither. The CI
run of bafa0cc gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 22 11 27 8 10 12 10

   * - Parameter
     - Limit
     - Figure of the run
     - Unit
     - Corner
     - Netlist
     - Status
   * - VD1 at the corner, 0 to 70 C
     - 7 to 9
     - 7.88327 (all values 7.8833 to 7.9205)
     - mV
     - ss_cold
     - cgen ext., nbias sch.
     - met
   * - VD1 over 30 mismatch seeds, every corner
     - 7 to 9
     - No figure. 12 of 90 seeds refused as not started (8 and 18 at
       every corner, tt 23, ss_cold 5, 14, 15, 25, ff_hot 25). The other
       78 printed 7.63345 (ss_cold seed 27) to 8.26693 (ff_hot seed 17).
     - mV
     - ss_cold
     - cgen ext., nbias sch.
     - not met
   * - Temperature coefficient of VD1, 0 to 70 C, box method
     - at most 150
     - 67.193 (tt 20.9612, ff_hot 9.40583)
     - ppm/C
     - ss_cold
     - cgen ext., nbias sch.
     - met
   * - Temperature coefficient of VD1 at 1.62 and 1.98 V on each corner's
       process
     - at most 150
     - 75.9733 at 1.98 V (1.62 V 67.193; tt at most 24.432, ff at most
       12.3643)
     - ppm/C
     - ss
     - cgen ext., nbias sch.
     - met
   * - I2/I1 error after a line through the 10 and 60 C points
     - -2 to 2
     - 0.279451 at 70 C (all values -0.158594 to 0.279451)
     - C
     - ff_hot
     - cgen ext., nbias sch.
     - met
   * - Phase margin of the drain-voltage regulation loop
     - at least 45
     - 64.7082 at 1156.46 Hz (servo loop 92.9497)
     - deg
     - tt
     - cgen ext., nbias sch.
     - met
   * - Settling after the supply ramp and after EN
     - at most 1
     - Not met at any corner. Against the settled currents I1 settles
       7.5 ms after EN at ss_cold, 4.7 at tt and 3.9 at ff_hot
       (development runs of the EN case to 8 ms, extracted netlist of
       0993bf7). The bench's own 2.1 ms record ends while I1 still moves,
       so it gives no valid figure.
     - ms
     - every corner
     - cgen ext., nbias sch.
     - not met

The mismatch and start-up rows are not met, and the open items list gives
the cause of each and the attempts made.

5.2 Whole circuit
~~~~~~~~~~~~~~~~~

The whole-circuit rows come from one conversion with W = 6 (N = 64) at each
corner (bench convert), with the logic in the same transient and the kit's
transistor netlists of the logic's clock-pin cells on CK1 and CK2, and from
the line bench, which runs the whole circuit at 1.62 and 1.98 V side by
side. In these rows nbias, famp, scr and vco are schematics and cgen is the
extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 22 11 27 8 10 12 10

   * - Parameter
     - Limit
     - Figure of the run
     - Unit
     - Corner
     - Netlist
     - Status
   * - Both loops locked after EN
     - at most 2
     - No figure. At every corner loop 1 never stays within 0.1 % of its
       mean frequency in the counting window (16-period averages) before
       the conversion ends. Loop 2 at 1.171799 (tt), 1.7907254 (ss_cold),
       0.87144745 (ff_hot).
     - ms
     - every corner
     - cgen ext., rest sch., logic RTL
     - not met
   * - Code over 64 periods of f1 against 64 x I2/I1, tt alone
     - -2 to 2
     - 0.50107945 (code 223 against 222.49892)
     - counts
     - tt
     - cgen ext., rest sch., logic RTL
     - met
   * - Code over 64 periods of f1 against 64 x I2/I1, every corner
     - -2 to 2
     - -13.132427 (code 117 against 130.13243). tt 0.50107945, ff_hot
       0.16953817.
     - counts
     - ss_cold
     - cgen ext., rest sch., logic RTL
     - not met
   * - Count gated by the tester in test mode against the normal code
     - -1 to 1
     - -3 (tt -1, ff_hot 0)
     - LSB
     - ss_cold
     - cgen ext., rest sch., logic RTL
     - not met
   * - Power from VDD and VREF, 27 C, 1.8 V
     - at most 350
     - 277.93493 (242.74987 transistors, 35.185064 logic)
     - nW
     - tt
     - cgen ext., rest sch., logic RTL
     - met
   * - Change of the calibrated temperature per volt of supply, 1.62 to
       1.98 V
     - at most 2
     - No figure. The bench refused both supplies because CK1 never
       settles in the 4.05 ms run, and f2/f1 drifts across the last 2 ms by
       75.2959 C/V (1.62 V) and 81.944259 C/V (1.98 V).
     - C/V
     - tt
     - cgen ext., rest sch.
     - not met
   * - Phase margin of each frequency-locked loop, sampled-data loop from
       block simulations
     - at least 45
     - 54.74, loop 1 (loop 2 92.6)
     - deg
     - ss_cold
     - famp and vco sch.
     - met

The logic's power is an estimate from its toggles in the same run and the
kit's typical Liberty energies. The code error compares CODE with 64 times
the ratio of cgen's output currents, each averaged over the conversion. The
lock, code, tester count and line rows are not met, and all four trace back
to I1 still settling during the conversion (see the open items list).

5.3 Model and logic
~~~~~~~~~~~~~~~~~~~

The error and noise model, the logic's bench and reset test, and the
logic's OpenROAD flow carry the remaining rows. The flow was built after
the named run: its figures below come from a development run of bench flow
(routed netlist, extracted parasitics, the kit's slow and fast Liberty at
-40 C), and the model's from development runs of bench model (cgen
extracted; the transistor core started at lock). The logic bench has since grown test-mode checks at every window
setting and at cgen's frequencies of 0, 27 and 70 C: 686 checks, 0 failed
(development run). The two model rows marked stretch gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 13 19 10 8 10 10

   * - Parameter
     - Limit
     - Figure of the run
     - Unit
     - Corner
     - Netlist
     - Status
   * - Model against transistors on f2/f1
     - -0.3 to 0.3
     - -0.386 at ss_cold (tt -0.351; ff_hot refused, the core not steady)
     - per cent
     -
     - model
     - not met (development run)
   * - RMS resolution, window of 2^11 periods of f1, noise from .noise
       (stretch)
     - at most 100
     - 177.2 at tt (ss_cold 163.8), an estimate from .noise
     - mK
     -
     - model
     - not met (development run)
   * - Error over 0 to 70 C after calibration at 10 and 60 C (stretch)
     - -1 to 1
     - -0.599 at ss_cold (tt -0.127)
     - C
     -
     - model
     - met (development run)
   * - Failed checks of the self-checking logic bench
     - at most 0
     - 0
     - checks
     - none
     - RTL
     - met
   * - Checks made by the logic bench
     - at least 100
     - 350
     - checks
     - none
     - RTL
     - met
   * - Outputs still unknown after reset, in Icarus
     - at most 0
     - 0
     - outputs
     - none
     - RTL
     - met
   * - Violations left by the flow's detailed router
     - at most 0
     - 0
     - violations
     -
     - flow
     - met (development run)
   * - On-chip variation derate used in the flow's timing
     - at least 5
     - 5
     - per cent
     -
     - flow
     - met (development run)
   * - Setup slack, slow corner
     - at least 0
     - 996.4124
     - ns
     -
     - flow
     - met (development run)
   * - Hold slack, slow corner
     - at least 0
     - 0.5966
     - ns
     -
     - flow
     - met (development run)
   * - Setup slack, fast corner
     - at least 0
     - 998.6846
     - ns
     -
     - flow
     - met (development run)
   * - Hold slack, fast corner
     - at least 0
     - 0.1855
     - ns
     -
     - flow
     - met (development run)

5.4 Further figures of the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversions printed the figures below for information. They are not
rows, and power is judged at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (bench convert)
     - tt
     - ss_cold
     - ff_hot
   * - f1 in the counting window (Hz)
     - 21386.916
     - 30916.558
     - 24449.615
   * - f2 in the counting window (Hz)
     - 74369.632
     - 58998.589
     - 97338.737
   * - I2/I1, averaged over the conversion
     - 3.4765456
     - 2.0333192
     - 3.966101
   * - CODE (W = 6)
     - 223
     - 117
     - 254
   * - Power, transistors + logic (nW)
     - 277.93493
     - 200.30515
     - 1075.068
   * - Transistors alone (nW)
     - 242.74987
     - 167.74794
     - 1034.6796
   * - Logic alone (nW)
     - 35.185064
     - 32.557214
     - 40.388359

The ss_cold figures are those of an unsettled I1, which was still falling
through the counting window, so its f1, f2, I2/I1 and code stand far from
the DC curve of Figure 1.

Over the mismatch seeds, which the specification judges on VD1 alone,
every seed that started stays within 1.013 C of error after calibration
(ff_hot seed 3) in the development run of section 5.1, and three of the 78
exceed 150 ppm/C of VD1 temperature coefficient (ss_cold seeds 3, 28 and
27, at 191.7, 161.0 and 151.4). The DC bench refuses a point with I1 below 1 nA
or a stack that has not started. Seeds 8 and 18 hold nbias in a
low-current state at every corner, and from a supply ramp seed 8 does not
start at all. nbias's start-up over mismatch is an open item. The open
items list also holds faults that no row of this run shows, among them
the oscillators' duty over mismatch, which moves f2/f1.


6 Conversion timing
-------------------

A conversion runs as follows.

1. EN rises. The logic counts a lock delay of 66 CLK periods (2.01 ms) with
   EN high. EN low resets the count.
2. With START high and the lock delay passed, the conversion begins. BUSY
   rises, and W is taken from WIN.
3. Once CK1 and CK2 are at rest from any earlier conversion, the request
   passes to the CK1 domain. The gate opens on a CK1 edge and stays open
   for exactly N = 2^W periods of CK1. The CK2 domain counts the rising
   edges of CK2 while its synchronised copy of the gate is high.
4. The CLK domain sees the gate close, latches CODE, drops BUSY and raises
   DONE. DONE stays high until START falls, and a new conversion needs
   START low and then high again.

CODE is N x f2/f1 within one count of the gate synchronisation. A
conversion aborts with ERR high and CODE at 0 when EN falls, when START
falls while BUSY is high, or when CK1 or CK2 shows no activity for 512 CLK
periods (15.6 ms). ERR clears when START falls, or after an abort by START
itself when the next conversion begins.

CODE follows I2/I1 as the currents stand during the window. Because the
loops do not lock within the lock delay (section 5.2), the first
conversions after EN read low against the settled I2/I1 at tt and ss_cold.
The tt conversion of the named run gave CODE 223 with I2/I1 at 3.4765 over
the conversion, against 3.5555 at 27 C on the DC curve of Figure 1
(64 x 3.5555 = 227.6), so it read 4.6 counts, about 9 C, low. The ss_cold
conversion gave 117 against 64 x 3.2492 = 208.0 at 0 C. The DC values are
interpolated from a development run of bench cgen_dc on the cells of the
named run. I1 settles 4.7 ms after EN at tt and 7.5 ms at ss_cold (section
5.1). The SoC must therefore repeat conversions until two successive codes
agree within one count, as section 7 asks of the tester.

The times of the run's conversions at W = 6 are listed below. EN rose at
0.02 ms with START already high. The times were read from the run's records
by the plot generator (section 9), which prints them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event (ms from the start of the run)
     - tt
     - ss_cold
     - ff_hot
   * - BUSY rises
     - 2.10672
     - 2.10672
     - 2.10672
   * - DONE rises
     - 5.58572
     - 4.60916
     - 5.34158

The gate itself lasts N/f1, 2.99 ms at tt's f1. The window and the code's
step in temperature scale with W as in the table below, which is derived
from the run and was not simulated beyond W = 6. The gate time is N over the
f1 of the tt conversion. The step is 1/(N s), with s = 0.0075482 per C the
slope of I2/I1 between 10 and 60 C at tt in the DC sweep (extracted cgen,
development run of bench cgen_dc on 083413e). The code's range is N times
the range of I2/I1 in that sweep over the three corners, 3.302 to 3.944.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 24 24

   * - W
     - N
     - Gate at tt (ms)
     - One count (C)
     - CODE from the DC I2/I1
   * - 6
     - 64
     - 2.99
     - 2.07
     - about 211 to 252
   * - 7
     - 128
     - 5.98
     - 1.04
     - about 423 to 505
   * - 8
     - 256
     - 12.0
     - 0.518
     - about 845 to 1010
   * - 9
     - 512
     - 23.9
     - 0.259
     - about 1691 to 2019
   * - 10
     - 1024
     - 47.9
     - 0.129
     - about 3382 to 4039
   * - 11
     - 2048
     - 95.8
     - 0.0647
     - about 6763 to 8077

The count has no noise in simulation, so the table gives quantisation
alone. The model's estimate from .noise of the rms resolution with a window
of 2^11 periods is 177 mK at tt (development run, section 5.3), mostly the
1/f noise of cgen and of the loops' amplifiers.


7 Test mode and calibration
---------------------------

With TEST high, TCLK1 follows CK1 and TCLK2 follows CK2 through an AND
gate, and the normal conversion runs on. TEST should change only between
the tester's counts, so that a runt pulse at its edge is never counted.
The tester counts rising edges of TCLK2 between rising edges k and k + N of
TCLK1. In the run's conversions (k the third TCLK1 edge after BUSY rose,
N = 64) the tester's count differed from CODE by -1 at tt, -3 at ss_cold
and 0 at ff_hot, against the limit of one LSB.

The block has no trim. It is calibrated by two points, at 10 and 60 C, and
the SoC turns each later reading into a temperature. The production tester
proceeds as follows at each of the two temperatures.

1. Hold the part at the calibration temperature, with VDD in range, VREF
   and CLK applied.
2. Pulse RST_N low, then set EN and TEST high.
3. Wait for the loops to lock. Lock within 2 ms is not met in this release
   (section 5.2), so repeat the count of step 4 until two successive
   counts agree within one LSB.
4. Count TCLK2 over N periods of TCLK1 and take r = count/N. A longer
   count than 2^11 periods gives a finer r. Alternatively raise START and
   read CODE when DONE rises, r = CODE/2^W.
5. Store r10 (at 10 C) and r60 (at 60 C) in the SoC's non-volatile memory.

A reading r then gives the temperature ::

    T = 10 + 50 x (r - r10) / (r60 - r10)    (C)

This is the calibration that the cal_error row applies to the DC currents.
The procedure itself has not been simulated beyond the single counts of
section 5.2.


8 Integration notes
-------------------

VREF
    128 mV from the SoC. It is the top of the stack, so VD1 = VREF/16, and
    the loops' reference level. A drift of VREF with temperature moves VD1
    in proportion, and its curvature is not removed by the two-point
    calibration. The run drove VREF from an ideal 128 mV source through
    10 kohm, with 1 pF at the pin.

CLK
    32.768 kHz from the SoC. It must run whenever EN is high, because it
    times the lock delay, the state and the time-out.

EN
    High powers the analog core. Low powers it down, holds each loop's
    oscillator control at its preset and its input at VREF, and holds the
    top of the current generator's stack at VREF with every stack gate at
    VDD. The lock delay counts from EN rising. The loops do not lock within
    it, so the first conversions after EN read low (section 6).

Power-up
    Assert RST_N while VDD ramps and release it once CLK runs, as the
    convert bench does (CLK from 1 us, RST_N released at 5 us). The reset
    test found no output left unknown after reset. The start-up bench
    ramps VDD from 0 in 10 us with EN high, and separately raises EN with
    VDD up. Neither case settled within 1 ms in the run (section 5.1).

Outputs
    CODE, DONE, ERR and BUSY change on CLK rising edges. Read CODE while
    DONE is high.

Logic
    The logic is delivered as synthesisable RTL. The kit's stock OpenROAD
    flow (sky130hd) routes it with no violation and no unconstrained
    endpoint; with a 5 % derate its worst hold slack is 0.597 ns at the
    slow Liberty corner (ss, -40 C, 1.60 V) and 0.186 ns at the fast one
    (ff, -40 C, 1.95 V), and its setup slack is above 996 ns at both
    (bench flow, development run after the named run).


9 Plots
-------

The four plots below were made by ``python3 doc/plots.py RUN --name "CI
sign-off run of 627924a"``, the command that ``make datasheet`` runs, with
RUN the run folder ``build/signoff/celsius`` of that clone. Each title names
the run and the netlist. The generator reads the run's records with the
project's own measurement code, refuses a missing or garbled input, and
prints the conversion times of section 6. The ff_hot conversion record of
that run was overwritten after Figure 4 was made, so ``make datasheet`` on
that folder now stops on it; Figures 1 to 3 were made again from it and
came out unchanged. Figures 1 to 3 show the cgen of that run, before the
hold-switch copies on VR, with which VD1 at ss_cold lies 0.04 to 0.15 mV
lower (section 5.1).

.. figure:: img/i2_i1.png

   Figure 1. I2/I1 from the DC sweep of nbias and cgen at the three
   corners, cgen extracted, nbias schematic, CI run of 627924a.

.. figure:: img/cal_error.png

   Figure 2. Error of I2/I1 after a line through its 10 and 60 C points, at
   the corners (thick) and over the mismatch seeds (thin), cgen extracted,
   nbias schematic, CI run of 627924a. The limit of the corner row is
   dashed. Seeds refused as not started are named and not drawn.

.. figure:: img/vd1.png

   Figure 3. VD1 at the corners (thick) and over the mismatch seeds (thin),
   with the limits of 7 and 9 mV, cgen extracted, nbias schematic, CI run of
   627924a.

.. figure:: img/lock.png

   Figure 4. Frequency of each period of CK1 and CK2 during the conversion
   at each corner, with EN at 0.02 ms. Bars mark the counting window and
   dotted lines the lock of loop 2. cgen extracted, nbias, famp, scr and vco
   schematic, logic RTL, CI run of 627924a.

The drawn current generator is shown below, as ``make layout-png`` renders
the cell that ``make layout`` builds.

.. figure:: cgen_layout.png

   Figure 5. The drawn cgen: the stack row with its dummies, the follower
   arrays and the MIM capacitors. The cell with BOK's reset and latch
   measures 932.0 by 301.02 um (bounding box of its GDS).
