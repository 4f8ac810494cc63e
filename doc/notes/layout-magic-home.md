# layout: Magic crashes when HOME is unset

**Seen.** `make layout` with HOME removed from the environment stopped with a
segmentation fault right after Magic 8.3 printed "Processing system .magicrc
file", before it read `layout/cgen.tcl`. With HOME set to an empty string or to
an empty folder the same build ran through.

**Cause.** Magic looks up the user's start-up file under HOME at start-up, and
does not survive HOME being absent. The kit's rc file, given with `-rcfile`, is
read only after that.

**Fix.** `layout/cgen.mk` runs Magic with HOME defaulting to `build/layout` when it
is unset; an empty or set HOME is passed on as it is. Nothing is written there.
