#!/bin/sh
# ==========================================================================
# fll_loop.sh: phase margin of each frequency-locked loop
# ==========================================================================
set -eu
dir="$SIGNOFF_DIR"
deck="$dir/fll_blocks_run.sp"
# VC test points around the corner's lock points (Benches, section 5):
# rings 1 and 2 lock near 0.29 and 0.32 V at tt, 0.35 and 0.38 V at ss,
# 0 C, 0.20 and 0.23 V at ff, 70 C. Run length: ring 1 at the fast corner's
# lower point (~15 kHz) gives its fifth edge within 0.4 ms.
# ff below 50 C (a crossing of the ranges) takes the typical points: its
# rings at 0.18 V and 27 C gave fewer than two edges in 0.5 ms.
temp=$(sed -n 's/^\.temp *//p' "$SIGNOFF_HEADER" | head -1)
[ -n "$temp" ] || { echo "fll_loop: no .temp in $SIGNOFF_HEADER" >&2; exit 1; }
warm=$(awk -v t="$temp" 'BEGIN { print (t >= 50) ? 1 : 0 }')
case "$SIGNOFF_PROCESS.$warm" in
  ss.*) vca=0.32 vcb=0.38 tstop=1.5m ;;
  ff.1) vca=0.18 vcb=0.24 tstop=0.5m ;;
  *)    vca=0.27 vcb=0.33 tstop=1.5m ;;
esac
{
  echo "* fll_blocks at corner $SIGNOFF_CORNER"
  cat "$SIGNOFF_HEADER"
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".param VCA=$vca VCB=$vcb TSTOP=$tstop"
  grep -v '^\.end *$' benches/fll_blocks.sp | sed '1d'
  echo ".end"
} > "$deck"
(cd "$dir" && ngspice -b "$deck" > fll_blocks_run.log 2>&1) || { echo "fll_loop: ngspice failed, see $dir/fll_blocks_run.log" >&2; exit 1; }
if grep -Eq '^(Error|error)|failed!|out of interval' "$dir/fll_blocks_run.log"; then
  echo "fll_loop: a simulation or measure failed:" >&2
  grep -E '^(Error|error)|failed!|out of interval' "$dir/fll_blocks_run.log" | head -5 >&2
  exit 1
fi
python3 -m celsius.fll_margin "$dir/fll_blocks.txt"
