# scr: two halves of C_SC cure the duty term but cost CPU time

**Seen.** The scr of two halves of C_SC that take turns on IIN at each CK
edge (development commit e9d835b, there with the ring) was tried again with
the landed two-ramp vco and C_M on cgen's I2OUT (design review R29).
Development runs at tt, up to eight runs on the 8-core machine at once:

| run | result |
|---|---|
| make duty (bench vco_duty, 30 seeds, schematic vco and scr) | duty 47.8-52.0 % (ring 1) and 48.9-51.0 % (ring 2); the two halves' charge law (celsius.duty) puts the effect of those duties on f2/f1 at -0.00092 to +0.00016 %, against 0.05 %; f2/f1 itself was not simulated over the seeds |
| bench model, core at tt (extracted cgen) | stopped by its 840 s CPU bound at 0.81 of its 0.95 ms; with one C_SC the same core reached 0.81 ms in 732 s (CI run of 887ca9e, wall time with eight runs on eight cores) |
| bench model, core at ss_cold | refused: f2/f1 moved 0.24 % between the halves of its window (its start points are those of one C_SC) |

**Cause.** With two halves an empty capacitor joins IIN at both CK edges,
so every period has two charge-sharing transients on IIN, each resolved in
steps of ns, where one C_SC had one. The whole circuit's cost is the time
points at each fast edge times its devices (doc/notes convert-cpu-ring),
so the extra transient a period costs time points at every CK edge: the
core ran about 15 % slower per simulated ms, which took it past the model
bench's bound. convert at ff_hot, the longest run of CI (84 minutes in the
CI run of c4c8c53), would take ~97, and CI ~115 of its 120 minutes. A
convert at tt with the two halves, run at the lowest priority beside CI,
was stopped by the bench's 120-minute time-out and gave no figure.

**Fix.** Not adopted: the landed scr keeps one C_SC, and the duty term
stays open (open item vco-duty). The two halves wait for a whole circuit
that costs less a time point (the rev. D current generator), or for a
sharing transient that the default truncation control resolves in fewer
points.
