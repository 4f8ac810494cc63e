# convert: where the time points go, and solver trials that did not help

**Seen.** The CI run of 627924a converted in 76.5, 56.4 and 91.1 CPU
minutes at tt, ss_cold and ff_hot: 13.7, 12.2 and 17.1 CPU minutes a
simulated millisecond. At ff_hot it took 632 226 accepted and 273 772
rejected time points, ~3 Newton iterations each.

**Where.** The accepted points of the ff_hot record between 3.0 and 3.2 ms
(21 897 points): 10 596 steps of 1-10 ps and 5 086 of 10-100 ps, which
cover 0.2 us in all; 681 steps of 0.1-1 us cover 144 us. The points come
in bursts of 450-900 in 2-4 us at each CK edge (the vco's fire, its latch,
the scr's phases, the clock-pin cells), ~27 000 points every 0.25 ms once
both loops run.

**Trials** (ring 2 and one scr alone at tt, VC held, 0.3-0.6 ms,
development runs; the same ~450 points an edge as in convert):

| change | CPU | period spread (rms, period to period) |
|---|---|---|
| gear, trtol 0.03 (as the benches) | 1.0 | 0.002 % |
| 0.5 fF on every internal node of vco and scr | 1.0 | |
| the kit's rbodymod set to 0 (a copy of the models) | 1.06 | |
| gear, maxord 4 | 0.95 | |
| trapezoidal, trtol 0.03 | 0.70 | 3.0 % |
| trapezoidal, trtol 0.01 | 0.97 | 0.004 % |
| trapezoidal, trtol 0.1 | 0.26 | 9.5 % |
| gear, default trtol | 0.10 | (1-4 % in the loops; doc/notes fll-solver-trtol) |

In the whole deck at ff_hot (first 50 us, development): `bypass=1` 17 %
and `chgtol=1e-13` 13 % more circuit time per CPU second; neither was
checked for the period spread.

**So.** The cost is the tight truncation control that the vco's slow fire
needs, paid at every fast edge of the circuit. What would cut it is a vco
whose fire is fast at its own currents (design review R14), so that the
default control holds the period; not a solver option. Open item ci-time.

**The mismatch seeds that do not start.** In the CI run of a9d5530 the
cgen_dc runs took 129 minutes in all, most of it in the 3 ms start-up
transients of the 11 seeds that nbias leaves in its low state (3-30
minutes each), which hold sign-off slots while the conversions wait. On
tt seed 8 (development runs side by side) the transient took 657 s as
landed, 491-552 s with KLU and 716 s with abstol 1e-12 and vntol 1e-6 in
the transient, each with the same refusal; the nominal cgen_dc with KLU
gave every figure within 4e-6 of the landed solver's. Not adopted: it was
not run through CI. The cure is nbias's start-up over mismatch (open row
vd1_mismatch), which removes these transients.
