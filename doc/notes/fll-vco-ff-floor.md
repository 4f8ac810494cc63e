# vco: at ff, 70 C the rings do not slow below ~200 kHz

**Seen.** The analog core alone at ff_hot (ff, 1.98 V, 70 C; development
run with trtol 0.03, EN at 20 us) ran both rings at about 200 kHz from the
start. Both famps then drove their VC down, from 0.20 V to 5 mV (loop 1)
and 18 mV (loop 2) by 1 ms, V_IN- fell to 15 mV and 67 mV against VREF's
128 mV, and the rings kept their ~200 kHz. In the convert bench the loops
never lock at this corner and the run ends at its time limit. The fll_blocks
runs at ff_hot show the same floor: ring 1 gives 200 kHz at VC = 0.20 V and
228 kHz at 0.26 V, so the vco's gain and lock point that fll_loop derives
there rest on an extrapolation far outside the measured points.

**Cause.** The detector PMOS (XP1, XP2: pfet_01v8 W=0.42 L=0.15, gate on
the ramp, source at VDD) leaks enough at ff and 70 C to charge its detector
node past the holder, whose current falls with VC, so the pair fires
without the ramp. The vco alone at ff_hot (development runs, trtol 0.03,
ring 1 width, 0.3 ms) ran at 199 kHz with VC = 0.05 V and 203 kHz with
VC = 0.2 V; the same cell with both detector PMOS as pfet_01v8_hvt gave no
edge at either VC in that time.

**Fix.** Open: a detector that does not fire from leakage at ff, 70 C and
still fires at ss, 0 C (the hvt device alone moves the fire point and the
frequency at every corner). Rows lock, code and tester_count at ff_hot stay
on the pending list with this reason.
