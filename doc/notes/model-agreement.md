# model: the transistor loops read 0.2-0.36 % above the core's I2/I1

**Seen.** Bench model (development runs, cgen extracted, the rest
schematics): the model's f2/f1 is 0.351 % below the transistor core's at
tt and 0.386 % below at ss_cold (row model_agreement, +-0.3 %); at ff_hot
the core's f2/f1 still moved by 0.15 % between the halves of its window
at 0.8 ms, and the bench refused its figure.

**Where.** The core's own I2/I1, averaged over whole periods at cgen's
pins, stays within 0.1 % of cgen's DC value; the loops' f2/f1 stands above
it by a factor of 1.0029 (tt), 1.0027 (ss_cold) and 1.0036 (ff_hot). The
model's loop terms (famp transfer, sampled sawtooth, duty) give only
-0.014 to -0.031 %, and the rings' duty in the core (0.4956 and 0.4986)
about -0.08 %. The rest is not found: the switches' off current and the
charge that the scr's switches leave on C_SC are the first suspects, not
yet simulated.

**Bench notes.** The core starts at lock (VC at the model's lock points,
V_IN- at VREF) because from the supply ramp it needs ~2.4 ms at ~14 CPU
minutes a ms. Each vco's DC point is a dead state: a whole first ramp
charged C_IN- by ~70 mV with nothing sampled, and loop 1 then took over
1 ms to recover, so each ring starts near the end of its first ramp. The
core's operating point with `.ic` does not converge with KLU, so that deck
runs without it.

**Found.** The rest is loop 1's extra capacitance on IIN, the dummy wells
and wiring of cgen's I1OUT (doc/notes fll-loop-ratio-terms). With a MIM on
I2OUT that matches it (development commit 6bb39b9) the model agreed with
the core within -0.073 and -0.079 % at tt and ss_cold (CI run of 887ca9e)
and -0.172 % at ff_hot (CI run of 6bb39b9, where the core at ff_hot held
its f2/f1 within its window; in 887ca9e it passed its CPU bound).
That MIM is not adopted yet (doc/notes cgen-cm-cpu), so row
model_agreement stays open.
