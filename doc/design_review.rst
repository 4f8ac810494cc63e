Design review
=============

The plan (architecture rev. A) was reviewed before any design work by
reviewers who had only the specification and the plan; rev. B carries the
fixes. A second review of rev. B, also by reading alone, raised three more
cases (S1..S3). A review of the first whole circuit (rev. C, R11..R22) and
one of the drawn core at three corners (rev. D, R23..R33) are entered here
row by row with what is built of each. This table keeps each failing case,
its severity, the fix or
the reason for none, and the bench and row of ``signoff/celsius.toml`` that
covers it. "Bench" names a deck under ``benches/``; "row" a row of the
locked limits. Whether a covering row is met today is in ``signoff/pending``
and in the README's table of results, not here.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocker
     - An FLL at f1 = 2.7 kHz, sampled once a period, needs >= 15 periods
       (5.6 ms) to settle with PM >= 60 deg, and slews from VC = VSS for
       >= 4 ms: START at 2 ms opens on an unlocked f1; lock and code rows
       fail at every corner.
     - f1 ~20 kHz (>= 12 kHz everywhere) with C_SC ~1.25 pF; VC preset and
       V_IN- held at VREF while EN is low; famp with a proportional path.
     - bench convert: rows lock, code_tt, code; bench startup (from EN).
   * - R2
     - blocker
     - The pass stage's gain is ~4 whatever I1, so with UGF <= 1 kHz the OTA
       slews the pass gate at ~0.1 V/ms: 0.5 V from VDD takes ~4.5 ms.
       Start-up (1 ms) and lock rows fail.
     - Built as: C_C returns to the gate of a diode-connected replica of the
       pass device, which steps from VDD to the working VSG at EN and
       carries the pass gate with it; the stack is held at VSS while EN is
       low. The timed preset and slew boost of rev. B were built first and
       dropped (see the note on the start-up preset).
     - bench startup: row startup (supply ramp and EN), every corner.
   * - R3
     - blocker
     - pfet_01v8 followers put the stack in strong inversion; lvt followers
       work at tt but move -90 mV at ss against +15 mV for nfet: I1 x7.8 at
       ss.
     - MB1 diode-connected at I_R sets VG; MA1 shares its gate; lvt
       followers for levels 2..16 with a servoed common bias (a replica
       follower with its gate at VSS reproduces G1).
     - bench cgen_dc: rows vd1, cal_error at every corner; bench cgen_loop
       prints the servo's phase margin under row cgen_stability.
   * - R4
     - serious
     - 15 isolated p-wells leak into the stack nodes; MA1 carries the top
       current plus 15 leaks, +0.5 to +1.6 C after calibration at low I1.
     - The kit's pw2dn junctions in the schematic with the drawn well
       area; 15 equal dummy wells on I1OUT; I1 ~3 nA.
     - bench cgen_dc: row cal_error at ff_hot (70 C), schematic now,
       extracted once the core is drawn.
   * - R5
     - serious
     - VD1 sigma 0.38-0.48 mV from the lvt followers against 0.2 mV: 30
       seeds inside +-1.0 mV fail with 87-99 % probability.
     - Foot and servo sized large, upper levels moderate; budget 0.15 mV
       judged at 0 C.
     - bench cgen_dc: row vd1_mismatch (30 samples at each corner).
   * - R6
     - serious
     - Identical rings lock at VCs 48 mV apart; a 40 dB famp then shifts
       f2/f1 by 0.37 %, the whole code budget.
     - Ring 2's starving devices 3.75x ring 1's (15 and 4 fingers of
       0.42 um); famp >= 55 dB (62.7-64.7 dB on its own bench).
     - bench convert: rows code_tt, code; model row model_agreement.
   * - R7
     - serious
     - A starved restorer's CK edge of 5-7 us puts the non-overlap gates and
       the logic's clock cells into crowbar: hundreds of nW unseen by
       power_nw while the logic is in d_cosim.
     - Built as a two-ramp relaxation vco whose ramps drive only the gate of
       a detector PMOS starved by a holder; the detectors set a latch, so CK
       has ns edges; CK1 and CK2 loaded by the kit's transistor cells that
       take them; logic power from its toggles and the kit's Liberty added
       to power_nw.
     - bench convert: row power (tt).
   * - R8
     - serious
     - The logic had no EN: EN low mid-window stops the rings and a short
       code comes out flagged valid; a one-CLK START strobe is caught by a
       ck1 synchroniser ~8 % of the time.
     - EN into the logic, lock delay in CLK periods, START as a level with a
       handshake, time-out and ERR, abort on EN low.
     - logic bench cases: EN drop, missing clock, START pulse, WIN out of
       range (rows logic_bench, logic_checks).
   * - R9
     - serious
     - Budgets disagreed (I1 range against f2 range; 2.08 counts > 2 at
       70 C; an 81 ms convert run).
     - I1 range narrowed by the servo (I2 = I_R); code budget 0.3 %
       including any residual at START; f1 >= 12 kHz.
     - bench convert at every corner; CPU time per bench in the README.
   * - R10
     - serious
     - A phase margin from famp AC times VCO gain leaves out the V_IN- pole
       and the half-period sampling delay: ~90 deg where the loop is barely
       stable.
     - The FLL's phase margin is computed on a sampled-data model with the
       V_IN- node and the delay, from block figures at the corner.
     - bench fll_loop: row fll_stability; the convert transient's lock.
   * - S1
     - serious
     - What START held high does after DONE was undefined: read literally, a
       second conversion starts at once and lowering START aborts it with
       ERR; read the other way, software that holds START gets one stale
       reading for ever. Neither reading was tested.
     - One conversion per START high. DONE or ERR, and CODE, hold until
       START falls, which clears them without an abort; a new conversion
       needs START to rise again.
     - logic bench cases: START held after DONE, START falling after DONE
       (row logic_bench).
   * - S2
     - serious
     - Row line_sensitivity has only a maximum: a ratio falling 0.5 % from
       1.62 to 1.98 V prints -4.9 C/V and passes.
     - sensitivity_c_per_v is the magnitude; its measurement code is tested
       with a falling ratio.
     - bench line: row line_sensitivity; tests/test_line.py.
   * - S3
     - serious
     - cal_error taken on the core devices leaves the delivered currents
       unchecked: an I2 copy 0.8 % low at 0 C only gives 2.6 C after
       calibration while cal_error reads 0.3 C.
     - cal_error_c is taken on I2OUT/I1OUT, each output held at VREF as its
       loop holds it. code_error's reference is I2/I1 at cgen's outputs,
       averaged over the conversion (the drawn cell has no schematic
       device names to read I(MB1) and I(MA1) from).
     - bench cgen_dc: row cal_error.
   * - R11, R21
     - blocker
     - The servo's offset reached VD1 through MA1's gate (sigma 1.21 mV at
       tt); the first fix's sizes missed 0.2 mV.
     - Built: MA1's gate from VR; 24 foot follower units, 2 a level, each two
       W=2 L=20 lvt in series (the kit has no model above L = 20.2 um);
       stack and MB1 W=60 L=6 nf=6. Schematic, 30 seeds: sigma 0.141 mV
       (tt), 0.124 mV (ff_hot) at 0 C. Extracted cell, 30 seeds (development
       sign-off run of 0993bf7): 7.63-8.42 mV at tt and ff_hot, one tt seed
       refused as not started; at ss_cold one seed reaches 10.29 mV at 0 C
       and four are refused. Seeds 8 and 18 sat in a low-current state of
       nbias at every corner (doc/notes nbias-mismatch-low-state); with
       the bench refusing that state, the CI run of 618a99c refuses 11 of
       90 runs and gives 7.628-8.373 mV over the other 79 (pending
       vd1_mismatch). The servo sets each follower to
       39 pA at ss_cold and 2.2 nA at ff_hot, against the 1 nA the sizes
       assumed (doc/notes cgen-follower-current).
     - bench cgen_dc: rows vd1, vd1_mismatch, vd1_tc, cal_error.
   * - R12
     - blocker
     - Some seeds printed VD1 near -0.28 V: a second DC solution.
     - It is nbias's zero-current state, which a start-up transient does not
       reach (doc/notes cgen-dc-false-state). Built: cgen_dc retakes such a
       point from a start-up transient and refuses one still not started,
       now also one with I1 below 1 nA: seeds 8 and 18 had passed with nbias
       at ~1/20 of its current, a state that the bias detector cannot tell
       from the working one; from a supply ramp seed 8 does not start at
       all (doc/notes nbias-mismatch-low-state). Not mended: nbias's
       start-up over mismatch (seven of 30 seeds); a larger PTAT ratio was
       tried and broke the start-up without mismatch.
     - bench cgen_dc at every corner and seed.
   * - R19
     - serious
     - 30 pw2dn junctions in the schematic simulated nothing and could not
       match LVS.
     - Built: none in the schematic; 15 stack wells and 15 dummy wells on
       I1OUT drawn in one deep n-well (layout/cgen.tcl); the leak waits for
       the model (open item well-leak).
     - signoff/cgen.toml: lvs; model error_c (not built).
   * - R13
     - blocker
     - Locked loops were not periodic: CK periods varied 1.2-1.5 % (loop 1)
       and 4.2-4.9 % (loop 2) period to period in convert at tt, so lock_ms
       printed nan and the line bench refused its figure.
     - Built: the benches that run the vco in a transient (convert, line,
       loops, fll_blocks) set ngspice's trtol to 0.03, which resolves the
       vco's fire (doc/notes fll-solver-trtol). The loops bench runs the
       analog core with both controls: at tt, schematic, trtol 0.03 gives a
       period spread of 0.045 % and 0.023 % and f2/f1 over 16-period
       windows within 0.0004 %; the default control 1.3 % and 3.6 %. Not
       built: the circuit-side items (the scr step through the proportional
       path, the ring vco of R14).
     - bench convert: row lock; bench line: row line_sensitivity; make
       loops (bench loops of benches/extra.toml, outside CI).
   * - R14
     - serious
     - The specification names a current-starved ring; the vco is a
       two-ramp relaxation core with a latch. At ff_hot its detector leaked
       enough to fire without the ramp, so both rings ran near 200 kHz at
       any VC and the loops never locked.
     - Built: the two-ramp core kept, with a long-channel detector (L = 1),
       hvt holds and no ramp MIM: no leakage floor at ff_hot (ring 1 gives
       no edge at VC = 0.05 V in 0.6 ms, 20.9 kHz at 0.20 V), period spread
       <= 0.001 % alone at every corner (doc/notes fll-vco-ff-floor,
       fll-vco-long-detector). The ring is not built: a bare three-stage
       starved ring at 20 kHz has microsecond edges, and making ns CK edges
       from them without crowbar current needs the same detector and latch
       that the two-ramp core has; the README and datasheet are to say so
       with a comparison on one bench, which is not run.
     - bench fll_loop: row fll_stability; bench convert: rows lock, code;
       make loops.
   * - R15
     - serious
     - CI took over an hour on 8 cores; convert ran 8 ms where DONE comes
       near 5.4 ms, and did not finish at ff_hot.
     - Built: convert stops ~1 us after DONE (ngspice ``stop when``); the
       cells on CK1 and CK2 are the devices of their clock pins, their
       internal energy from the Liberty (doc/notes convert-cpu-profile). The ff_hot run
       was slow because both rings ran near 200 kHz there (R14's vco
       floor). Not met: the CI time (open item ci-time).
     - README's CPU table from the CI run.
   * - R16
     - serious
     - Logic power comes from a Liberty reader and power formula of the
       project's own.
     - Not built: OpenSTA's report_power with the run's activity (open item
       logic-power-sta). A trial with the toggle record as
       set_power_activity gave 36.96-38.01 nW against the project's 35.19
       nW at tt; per-net activity needs a VCD of the window.
     - bench convert: row power.
   * - R17
     - serious
     - The counters are ripple counters; without generated clocks the paths
       behind stage 0 are unconstrained.
     - Built: bench flow (the kit's stock OpenROAD flow, sky130hd), every
       clock-gate output and ripple stage a generated clock; it prints 0
       unconstrained endpoints, 0 route violations and positive setup and
       hold slack at the slow and fast corners with a 5 % derate
       (development run; Benches, section 10).
     - bench flow: rows flow_route, flow_derate, flow_setup_slow,
       flow_hold_slow, flow_setup_fast, flow_hold_fast.
   * - R18
     - serious
     - Development decks under benches/ carried paths of one machine and ran
       outside signoff; the review table claimed sizing that was not built.
     - Built: the four development decks (two-loop pair, two of nbias, the
       logic alone in d_cosim) are removed; every deck under benches/ is a
       registered bench of signoff/celsius.toml or of benches/extra.toml
       (make loops, make crossings). This table says what is built.
     - CI on a clean clone.
   * - R20
     - serious
     - A budget of <= 1 mV of scr step on VC cannot meet the 2 ms lock.
     - Budget dropped. What reaches f2/f1 is the loops' difference in
       mean-to-sample ratio, C_SC/C_IN- times the duty mismatch. Built: the
       mismatch run of that difference (make duty: bench vco_duty of
       benches/extra.toml, both rings at their tt lock VC, 30 seeds). Not
       met: f2/f1 moves by -0.97 to +0.85 % (sigma 0.37 %; duty sigma 0.98 %
       and 0.49 %) against 0.05 % (development run, schematic; open item
       vco-duty).
     - bench convert: row code; make loops (ratio windows); make duty.
   * - R22
     - serious
     - Stopping at DONE leaves convert over its CPU budget (<= 25 CPU
       minutes a whole-circuit run).
     - Built: as R15. Not met: with trtol 0.03 the analog core costs 5 to
       9 CPU minutes per simulated ms on the schematics; with the extracted
       cgen a conversion took 57.7 CPU minutes at ss_cold and over 57 at tt
       and ff_hot (development sign-off run of 0993bf7; open item ci-time).
       The bench's 120-minute time-out is a backstop, not this budget.
       Solver trials (bypass, chgtol, maxord, trapezoidal, the body
       resistance, node capacitance) gave no usable cut: ~450 time points
       fall at each CK edge under trtol 0.03 (doc/notes
       convert-cpu-trials).
     - README's CPU table from the CI run.
   * - R23, R24, R25, R28, R30, R31, R32
     - blocker and serious
     - The rev. C current generator's follower current spans 57x over the
       corners (I1 settles 4.7 ms after EN at tt, 7.5 ms at ss_cold); nbias
       does not start on 7 of 30 seeds; the well ladder's pole; the drawn
       cell's 0.28 mm^2.
     - Not built: the rev. D current generator, nbias's start-up over
       mismatch and the compact layout. The rows they block stay in
       signoff/pending.
     - bench startup: row startup; bench cgen_dc: rows vd1, vd1_mismatch;
       bench cgen_loop: row cgen_stability; signoff/cgen.toml.
   * - R26, R33
     - serious
     - CK's duty rests on the two-ramp core's ramps (sigma 0.98 % and
       0.49 % over 30 seeds, f2/f1 moved by -0.97 to +0.85 %); a toggle
       after a ring at 2f does not give 50 % in lock, because the
       proportional path steps VC once a period.
     - Built in development only (commit e9d835b): the five-stage starved
       ring and a scr of two halves of C_SC taking turns at each CK edge,
       which makes the duty's effect second order (make duty with the
       ring: -0.0135 to +0.0069 % over 30 seeds). Not adopted: the two
       halves make the ratio four times more sensitive to the loops'
       unequal IIN capacitance (R29; code -3.08 counts at tt), and the ring
       saves no CPU (R27). With the IIN capacitance matched (C_M, R29) the
       two halves were tried again with the two-ramp core (development):
       make duty put the 30 seeds' duties at -0.00092 to +0.00016 % on
       f2/f1 by the halves' charge law, but the extra
       sharing transient at each CK edge made the model's core at tt about
       15 % slower, past its 840 s CPU bound at 0.81 of its 0.95 ms, so
       they are not adopted while CI has no time to spare. Open items
       vco-duty and vco-ring (doc/notes fll-vco-ring-second,
       scr-two-halves-cpu).
     - make duty; bench convert: row code.
   * - R27
     - blocker
     - trtol 0.03, forced by the relaxation core's regenerative fire, makes
       convert take 75-89 CPU minutes a corner and CI over 100 minutes.
     - Tried in development (commit e9d835b): with the ring, trtol 0.05 is
       the loosest value that keeps f2/f1 within 0.02 % of a run at 0.03
       (0.3 holds the spread but moves f2/f1 by 0.085 %; doc/notes
       fll-ring-trtol), and a conversion at tt still took 77.8 CPU minutes
       (11.6 a simulated ms, ~21 at ff_hot): the cost is the time points at
       each CK edge times the whole circuit's devices (doc/notes
       convert-cpu-ring). With the landed two-ramp core, both vcos alone
       at the three corners hold the spread only at trtol 0.03 (at 0.05
       ring 1 spreads 0.15-1.1 %; doc/notes fll-vco-trtol-corners), so the
       benches keep 0.03. The cells on CK1 and CK2 as their clock pins'
       devices took 13 % off convert's CPU time a Newton iteration at tt
       (doc/notes convert-cpu-profile). Not met: open item ci-time.
     - README's CPU table from the CI run; make loops.
   * - R29
     - serious
     - The transistor loops read f2/f1 0.27-0.36 % above the core's own
       I2/I1 for a reason not found.
     - Found (doc/notes fll-loop-ratio-terms): loop 1's IIN carries cgen's
       extracted I1OUT wiring (1.08 pF, against 0.04 pF on I2OUT), and the
       ratio of the mean of V(IIN) to its sampled value, on which f rests,
       falls by 0.41 % per pF with one C_SC shared once a period. The scr's
       charge per period at the two lock frequencies differs by +0.0003 %
       (bench scr_charge). Built in development (commit 6bb39b9): C_M, a
       drawn MIM on cgen's I2OUT that brings it to I1OUT's 1.10 pF
       (extracted: 1.099 against 1.101 pF). The core's f2/f1 then stood
       -0.018 to +0.114 % from its own I2/I1, and the model agreed with it
       within -0.073 and -0.079 % at tt and ss_cold (CI run of 887ca9e)
       and -0.172 % at ff_hot (CI run of 6bb39b9). Not adopted: the
       whole-circuit runs took 20-40 % longer and CI 130.3 minutes,
       probably through C_M's couplings to IBC and I1OUT (doc/notes
       cgen-cm-cpu). Handed to the model instead: bench model measures
       each cgen pin's capacitance on the extracted cell (AC at the lock
       frequencies) and the model adds it to that loop's C_IN-; the
       model then stood -0.046 % from the core at tt and -0.088 % at
       ss_cold (CI run of a9d5530). Open item model_agreement: at ff_hot
       the core's run passed its CPU bound.
     - bench model: row model_agreement; make loops (bench scr_charge).
   * - X1
     - serious
     - VD1's TC 226 ppm/C on ss at 1.98 V. The upper gates' hold switches
       leak from VDD. VR had none.
     - Built: twelve off hold-switch copies on VR, worst TC 76 ppm/C
       (doc/notes cgen-hold-switch-leak).
     - bench cgen_dc: rows vd1_tc, vd1_tc_supply.
   * - X2
     - serious
     - At ff_hot the hold ran a 10 MHz relaxation ~40 us after EN: BOK,
       undefined while EN was low, crossed the NAND's threshold slowly.
     - Built: BOK cleared while EN is low, latched at release (doc/notes
       cgen-hold-oscillation).
     - bench startup; convert.
