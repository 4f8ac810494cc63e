# line: the initial operating point of the whole core failed at 1.98 V

**Seen.** With the supply held at 1.98 V and EN low at t = 0, the
transient's initial operating point of the whole core logged "Dynamic gmin
stepping failed", "True gmin stepping failed" and "source stepping failed",
and ngspice went on from a transient operating point. At 1.62 V the same
point converged by gmin stepping.

**Cause.** With EN low most nodes of the core are held only by off devices
and leakage (the vco latch, the loop filters, the stack's wells); DC
convergence there depends on the solver's path and fails at some supplies.
A point that fails silently may leave a latch metastable.

**Fix.** The supply ramps from 0 to its value in 10 us with EN low, and EN
rises at 20 us, so the initial operating point is the trivial one (all
nodes at 0 V). The calibration instance starts the same way.
