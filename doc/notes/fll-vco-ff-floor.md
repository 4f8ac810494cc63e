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

**Cause.** Not yet found. The vco's frequency no longer follows VC at this
corner; a discharge of the ramp or a fire of the detector that does not come
from the starvers (whose current falls with VC) would do this.

**Fix.** Open: rows lock, code and tester_count at ff_hot stay on the
pending list with this reason.
