# layout: no model for the rev. C follower sizes in sign-off

**Seen.** The drawn cgen with the rev. C sizes (lvt followers W=2 L=40, their
sources W=3 L=24) passes DRC and LVS, but every run of cgen_dc on the extracted
netlist stops at once: ngspice, "could not find a valid modelname" for
`sky130_fd_pr__pfet_01v8` W=3 L=24 (tt, ss_cold and ff_hot alike).

**Cause.** Sign-off simulates with the kit's continuous models
(`libs.tech/combined/continuous/models_fet.spice`). Their `pshort_model` (pfet_01v8)
and `plowvt_model` (pfet_01v8_lvt) bins end at L = 20.2 um, for every width; the
binned `.lib` models of `libs.tech/ngspice` go to L = 100 um, so a deck that
loads those runs the same sizes without complaint.

**Fix.** Every PMOS keeps L <= 20 um: cells/cgen.spice now makes each L=40
follower of two lvt W=2 L=20 in series, on a W=1.5 L=12 source, and the layout
draws the two as adjacent devices in the unit's one n-well net (`chain`,
`fol_series`). With that netlist (its estimated wire loads left out, see
layout-wire-loads), the extracted cgen gives VD1 = 7.93 to 7.95 mV at tt, 7.96
to 8.03 mV at ss_cold and 7.92 to 7.93 mV at ff_hot (row 7 to 9 mV).
