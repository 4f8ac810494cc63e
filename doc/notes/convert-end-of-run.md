# convert: two ways the run's record was lost at its end

**Seen.** After `trtol=0.03` and a stop at DONE, two development runs of
the convert bench gave no figures. At tt the post refused the record: "time
is not strictly increasing" (23 equal times in 514 403 rows). At ss_cold the
run never stopped at DONE and went on to 8 ms; in a later run that did stop,
the post found no logic_toggles_window.txt.

**Cause.** (1) `wrdata` with 10 digits prints a time near 6e-3 s to 1e-12 s,
while the steps near the edges go down to ~5e-14 s. (2) The stop was
`v(done) > 1.7`, above DONE's high level at ss_cold (the corner's 1.62 V).
(3) The logic's side writes its window record 10 ns after DONE; a stop on
DONE itself could halt ngspice before the co-simulated time reached it.

**Fix.** `numdgt=15`; the run stops when DONE through 1 Mohm and 1 pF passes
1.0 V, about 1 us after DONE at every corner, once the record is written.
The sign-off run of commit f182f90 gave figures at tt and ss_cold.
