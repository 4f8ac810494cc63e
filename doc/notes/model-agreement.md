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

**Next.** A bench of the scr alone at the lock frequency: the charge per
period against C_SC V_s. Row model_agreement stays open.
