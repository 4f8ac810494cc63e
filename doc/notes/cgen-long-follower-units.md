# cgen: the rev. C follower unit has no kit model

**Seen.** A bench deck with one follower unit as planned in design review
R21 (pfet_01v8_lvt W=2 L=40 on a pfet_01v8 W=3 L=24 source) stopped at once
at every corner: ngspice, "could not find a valid modelname" (development
run, bins deck, ss).

**Cause.** The kit's continuous models end every pfet_01v8_lvt, pfet_01v8 and
nfet_01v8 bin at L = 20.2 um, for every width (models_fet.spice: lmax of
plowvt_model, pshort_model, nshort_model). An L of 40 or 24 um has no model.
The layout found the same (doc/notes layout-kit-long-pfet).

**Fix.** A follower unit is two W=2 L=20 lvt devices in series (L = 40,
80 um2), both with their n-well at the unit's output; its source is one
W=1.5 L=12 pfet_01v8, the bias unit's geometry (see cgen-follower-bias-start
for why not W=3). The OTAs' level-shift sources are two W=4 L=16 in series.
By the bin limits of models_fet.spice every one of these sizes
falls inside one bin (lvt W 1..3 L 8..20.2; pfet_01v8 W 1..3 and 3..5,
L 8..20.2; the stack nfet W=60 L=6 nf=6, 10 um fingers, W 7..1010 L 4..8),
and cgen_dc ran at tt, ss_cold and ff_hot with a model for every device
(development runs); the model names were not yet read from an op listing.
