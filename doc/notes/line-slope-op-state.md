# line: the calibration `op` found a wrong state of nbias + cgen

**Seen.** The calibration slope was first taken from `op` at 10 C and
60 C on a separate nbias + cgen, after the two whole-circuit transients and
a `reset`. It gave I2/I1 = -0.030 at 10 C and 4.136 at 60 C. The same
instance in a fresh deck, and the cgen_dc sweep, give 3.788 and 4.157 at tt.

**Cause.** nbias + cgen has more than one DC solution (the self-biased
reference and the servo loops); which one `op` reaches depends on the
solver's history in the run. 4.136 is a plausible-looking wrong answer: the
slope would have been 6 % off without any warning.

**Fix.** Each temperature is a start-up transient instead: supply ramp with
EN high (the start-up mechanism that the startup row checks), 3 ms, and the
ratio of the two currents averaged over 2.5-3.0 ms (at 10 C the ratio is
within 0.15 % at 1.5 ms and unchanged to 1e-6 from 2.0 ms). It gives
3.78845 and 4.15714, the sweep's values. The averages also keep out any
step-to-step alternation of the source currents (with trapezoidal steps it
was +-0.8 % between successive points; the deck now uses gear). The post
script refuses calibration points that are not 1 < ratio_10c < ratio_60c.
