#!/bin/sh
# ==========================================================================
# loops.sh: both loops' lock, period spread and ratio windows
# ==========================================================================
set -eu
dir="$SIGNOFF_DIR"
root="$PWD"

# The analog core at the corner's supply, once at the benches' own
# truncation control (line_core.sp's trtol) and once at trtol 0.03: both
# loops' f2/f1 must agree within 0.02 % (doc/notes fll-ring-trtol).
bench_trtol=$(sed -n 's/^\.option.* trtol=\([0-9.]*\).*/\1/p' benches/line_core.sp)
[ -n "$bench_trtol" ] || { echo "loops: no trtol in benches/line_core.sp" >&2; exit 1; }
deck() {
  mkdir -p "$dir/$1"
  {
    echo "* loops bench, part $1, corner $SIGNOFF_CORNER"
    cat "$SIGNOFF_HEADER"
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/cells/cfc.spice\""
    echo ".include \"$root/cells/celsius.spice\""
    echo ".param vsup=$SIGNOFF_VDD tstop=3.5m"
    grep -v '^\.end *$' benches/line_core.sp | sed '1d' | sed "s/trtol=$bench_trtol/trtol=$2/"
    echo ".end"
  } > "$dir/$1/run.sp"
  grep -q "trtol=$2" "$dir/$1/run.sp" || { echo "loops: trtol not set in part $1" >&2; exit 1; }
}
deck bench "$bench_trtol"
deck fine   0.03

# Both runs side by side, each on one thread.
for part in bench fine; do
  (cd "$dir/$part" && ngspice -b run.sp > run.log 2>&1) &
  eval "pid_$part=$!"
done
failed=""
for part in bench fine; do
  eval "wait \$pid_$part" || failed="$failed $part"
  if grep -Eq '^(Error|error)|failed!|out of interval|aborted|Timestep too small' "$dir/$part/run.log"; then
    failed="$failed $part"
  fi
done
if [ -n "$failed" ]; then
  echo "loops: ngspice failed in part(s)$failed, see $dir/*/run.log" >&2
  exit 1
fi

status=0
python3 -m celsius.lock "$dir/bench/line_core.dat" --vdd "$SIGNOFF_VDD" --ten 20e-6 --window 1e-3 > "$dir/bench.txt" || status=1
python3 -m celsius.lock "$dir/fine/line_core.dat"  --vdd "$SIGNOFF_VDD" --ten 20e-6 --window 1e-3 --tag _trtol0p03 > "$dir/fine.txt" || status=1
cat "$dir/bench.txt" "$dir/fine.txt"
[ $status -eq 0 ] || { echo "loops: a run gave no locked figures (see above)" >&2; exit 1; }
ratio_bench=$(sed -n 's/^f2_f1 = //p' "$dir/bench.txt")
ratio_fine=$(sed -n 's/^f2_f1_trtol0p03 = //p' "$dir/fine.txt")
python3 -c "print(f'f2f1_trtol_diff_pct = {100 * ($ratio_bench / $ratio_fine - 1):.4f}')"
