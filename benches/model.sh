#!/bin/sh
# ==========================================================================
# model.sh: error and noise model against the transistor core
# ==========================================================================
set -eu
dir="$SIGNOFF_DIR"
root="$PWD"

# Each ring's test VC near its lock point (as in the fll_loop bench); the
# model moves them to the lock points before the core runs. Core run
# length and averaging window: the core costs ~14 CPU minutes per ms at
# tt and ss, more at ff (0.88 ms in 14 minutes), inside 15 CPU minutes a
# corner with the blocks (~2.5 minutes).
case "$SIGNOFF_PROCESS" in
  ss) vcl1=0.35 vcl2=0.38 tstop=0.95m window=0.35m ;;
  ff) vcl1=0.20 vcl2=0.23 tstop=0.8m  window=0.3m ;;
  *)  vcl1=0.29 vcl2=0.32 tstop=0.95m window=0.35m ;;
esac

# CPU bound of each ngspice run (s): a backstop
cpu_limit=840

# One deck a part, in its own folder, behind the corner's header.
deck() {
  part=$1
  body=$2
  shift 2
  mkdir -p "$dir/$part"
  printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$dir/$part/.spiceinit"
  {
    echo "* model bench, part $part, corner $SIGNOFF_CORNER"
    cat "$SIGNOFF_HEADER"
    echo ".include \"$SIGNOFF_NETLIST\""
    for cell in "$@"; do echo ".include \"$root/cells/$cell.spice\""; done
    echo ".param temp_corner=$SIGNOFF_TEMP VCL1=$vcl1 VCL2=$vcl2 TSTOP=$tstop WINDOW=$window TVCO=0.25m"
    grep -v '^\.end *$' "benches/$body" | sed '1d'
    echo ".end"
  } > "$dir/$part/run.sp"
}
run() {
  (cd "$dir/$1" && ulimit -t $cpu_limit && ngspice -b run.sp > run.log 2>&1)
}
check() {
  failed=""
  for part in "$@"; do
    if grep -Eq '^(Error|error)|failed!|out of interval|aborted|Timestep too small|refused' "$dir/$part/run.log"; then
      failed="$failed $part"
    fi
  done
  if [ -n "$failed" ]; then
    echo "model: ngspice failed in part(s)$failed, see $dir/*/run.log" >&2
    grep -h 'refused' "$dir"/*/run.log >&2 || true
    exit 1
  fi
}

# Blocks, one after another on one thread.
deck cgen model_cgen.sp
deck famp model_famp.sp
deck vco  model_vco.sp
status=0
for part in cgen famp vco; do
  run $part || status=1
done
check cgen famp vco
[ $status -eq 0 ] || { echo "model: a block simulation exited with an error, see $dir/*/run.log" >&2; exit 1; }

# Lock points from the blocks; cgen's state as the core's node sets.
points=$(python3 -m celsius.model "$dir" --temp "$SIGNOFF_TEMP" --vdd "$SIGNOFF_VDD" --lock-points)
vcl1=$(echo "$points" | sed -n 's/^vcl1 = //p')
vcl2=$(echo "$points" | sed -n 's/^vcl2 = //p')
[ -n "$vcl1" ] && [ -n "$vcl2" ] || { echo "model: no lock points from the blocks" >&2; exit 1; }
deck core model_core.sp cfc
awk '/#branch/ { next }
     /^x[bc]\./ { n = $1; sub(/^xb\./, "xbias.", n); sub(/^xc\./, "xgen.", n); print ".nodeset v(" n ")=" $3; next }
     /^(ir|ibc|ibf1|ibf2|vref|en) / { print ".nodeset v(" $1 ")=" $3 }' \
  "$dir/cgen/model_cgen_op.txt" > "$dir/core/model_nodeset.sp"
[ -s "$dir/core/model_nodeset.sp" ] || { echo "model: no node sets from cgen's operating point" >&2; exit 1; }

# Transistor core: nbias, cgen, both loops, no logic.
run core || { echo "model: the core run failed or passed its CPU bound ($cpu_limit s), see $dir/core/run.log" >&2; exit 1; }
check core

python3 -m celsius.model "$dir" --temp "$SIGNOFF_TEMP" --vdd "$SIGNOFF_VDD" --window "$(echo $window | sed 's/m$/e-3/')"
