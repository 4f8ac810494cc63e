#!/bin/sh
# ==========================================================================
# loops.sh: both loops' lock, period spread and ratio windows
# ==========================================================================
set -eu
dir="$SIGNOFF_DIR"
root="$PWD"

# The analog core at the corner's supply, once with the benches' truncation
# control (trtol 0.03) and once with ngspice's default (trtol 7): the
# spread falls with the control (doc/notes fll-solver-trtol).
deck() {
  mkdir -p "$dir/$1"
  {
    echo "* loops bench, part $1, corner $SIGNOFF_CORNER"
    cat "$SIGNOFF_HEADER"
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/cells/cfc.spice\""
    echo ".include \"$root/cells/celsius.spice\""
    echo ".param vsup=$SIGNOFF_VDD tstop=3.5m"
    grep -v '^\.end *$' benches/line_core.sp | sed '1d' | sed "s/trtol=0\.03/trtol=$2/"
    echo ".end"
  } > "$dir/$1/run.sp"
  grep -q "trtol=$2" "$dir/$1/run.sp" || { echo "loops: trtol not set in part $1" >&2; exit 1; }
}
deck fine   0.03
deck coarse 7

# Both runs side by side, each on one thread.
for part in fine coarse; do
  (cd "$dir/$part" && ngspice -b run.sp > run.log 2>&1) &
  eval "pid_$part=$!"
done
failed=""
for part in fine coarse; do
  eval "wait \$pid_$part" || failed="$failed $part"
  if grep -Eq '^(Error|error)|failed!|out of interval|aborted|Timestep too small' "$dir/$part/run.log"; then
    failed="$failed $part"
  fi
done
if [ -n "$failed" ]; then
  echo "loops: ngspice failed in part(s)$failed, see $dir/*/run.log" >&2
  exit 1
fi

python3 -m celsius.lock "$dir/fine/line_core.dat"   --vdd "$SIGNOFF_VDD" --ten 20e-6 --window 1e-3
python3 -m celsius.lock "$dir/coarse/line_core.dat" --vdd "$SIGNOFF_VDD" --ten 20e-6 --window 1e-3 --tag _trtol7 \
  || echo "loops: the run with the default truncation control gave no figures (see above)"
