#!/bin/sh
# ==========================================================================
# line.sh: line sensitivity of the calibrated temperature
# ==========================================================================
set -eu
dir="$SIGNOFF_DIR"
root="$PWD"

# One deck a part: the core at each supply, and the calibration slope.
deck() {
  mkdir -p "$dir/$1"
  {
    echo "* line bench, part $1, corner $SIGNOFF_CORNER"
    cat "$SIGNOFF_HEADER"
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/cells/cfc.spice\""
    echo ".include \"$root/cells/celsius.spice\""
    [ -n "$3" ] && echo ".param vsup=$3 tstop=4.05m"
    grep -v '^\.end *$' "benches/$2" | sed '1d'
    echo ".end"
  } > "$dir/$1/run.sp"
}
deck lo  line_core.sp 1.62
deck hi  line_core.sp 1.98
deck cal line_cal.sp  ""

# The three runs go side by side, each on one thread.
for part in lo hi cal; do
  (cd "$dir/$part" && ngspice -b run.sp > run.log 2>&1) &
  eval "pid_$part=$!"
done
failed=""
for part in lo hi cal; do
  eval "wait \$pid_$part" || failed="$failed $part"
done
for part in lo hi cal; do
  if grep -Eq '^(Error|error)|failed!|out of interval|aborted|Timestep too small' "$dir/$part/run.log"; then
    failed="$failed $part"
  fi
done
if [ -n "$failed" ]; then
  echo "line: ngspice failed in part(s)$failed, see $dir/*/run.log" >&2
  exit 1
fi

{
  echo "vdd_lo = 1.62"
  echo "vdd_hi = 1.98"
  echo "ten = 2e-05"
  cat "$dir/cal/line_cal.txt"
} > "$dir/line_values.txt"
python3 -m celsius.line "$dir/line_values.txt" --lo "$dir/lo/line_core.dat" --hi "$dir/hi/line_core.dat" --window 2e-3
