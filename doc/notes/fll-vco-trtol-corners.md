# fll: the two-ramp core's loosest truncation control, at every corner

**Seen.** Every transient bench runs at trtol 0.03, chosen on one loop at
tt (doc/notes fll-solver-trtol), where 0.05 had still held the spread.
Both vcos alone (ring 1 and ring 2 widths, VC held, 1 ms, gear, KLU,
reltol 1e-3, the corner's supply and temperature; development runs on the
kit's models through signoff's header), rms period-to-period spread of
CK1 and CK2:

| corner, VC1 / VC2 | trtol 0.03 | trtol 0.05 | trtol 0.07 |
|---|---|---|---|
| tt, 0.25 / 0.28 V | 0.028 / 0.010 % | 0.147 / 0.018 % | 0.541 / 1.37 % |
| tt, 0.29 / 0.32 V | 0.020 / 0.007 % | 1.11 / 0.008 % | 0.629 / 1.31 % |
| tt, 0.33 / 0.36 V | 0.015 / 0.006 % | 0.457 / 0.007 % | 1.33 / 0.013 % |
| ss, 1.62 V, 0 C, 0.29 / 0.32 V | - / 0.007 % | - / 0.006 % | - / 0.886 % |
| ss, 1.62 V, 0 C, 0.33 / 0.36 V | 0.012 / 0.005 % | 0.329 / 0.184 % | 0.607 / 1.12 % |
| ff, 1.98 V, 70 C, 0.25 / 0.28 V | 0.034 / 0.012 % | 0.545 / 0.016 % | 0.683 / 1.77 % |
| ff, 1.98 V, 70 C, 0.29 / 0.32 V | 0.025 / 0.007 % | 0.628 / 0.012 % | 1.17 / 1.54 % |

(Ring 1 does not run at ss below VC = 0.33 V.) trtol 0.04 at tt, 0.29 /
0.32 V gave 0.026 / 0.009 % with 10 % fewer time points than 0.03. With
trtol 0.03 and chgtol 1e-13 the spread rose to 0.79-1.5 % (ring 1) and
1.7-7.4 % (ring 2) at every corner; trapezoidal integration at 0.03 gave
1.3 / 1.7 %.

**Cause.** The fire starts where the detector's PMOS current, rising
exponentially as its ramp falls, overtakes a holder of tens of pA. That
approach lasts ~0.5 us, and its timing rests on charge errors of a few
times 1e-16 C on femtofarad nodes. The truncation control sees them only
through trtol times its charge tolerance (reltol times the larger of the
node's charge and chgtol), so a looser trtol or a larger chgtol lets the
fire move by a fraction of the approach.

**Fix.** None in the solver: 0.03 is the loosest trtol that holds the
spread budget (0.1 %) with the landed core at every corner, so the
benches keep it. What would let the control go looser is a vco whose
timing rests on linear ramps and fast decisions (the starved ring, open
item vco-ring).
