# Logic in d_cosim: a missing compiled design passes silently

**Seen.** With a sim_args path that does not exist, ngspice prints
"Unable to open input file", then "mismatched XSPICE/co-simulator input
counts: 3/0", runs the transient with every logic output low and exits 0.
A `$ROOT` in sim_args is neither expanded from the environment nor kept in
case: ngspice reads it as `$root`.

**Cause.** The ivlng shim reports the failure as a warning and d_cosim goes
on with an empty model.

**Fix.** The demonstration deck checks its own result: it exits 1 ("no
conversion completed") when done is low at the end, and 1 when err is high.
The path is written `$ROOT/build/celsius_cosim.vvp` for signoff, which
replaces `$ROOT` before ngspice reads the deck; for a plain run the deck is
copied with `$ROOT` replaced (command at the top of the deck). All file names
on that path are lower case.
