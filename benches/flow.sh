#!/bin/sh
# ==========================================================================
# flow.sh: the logic through the stock OpenROAD flow, then OpenSTA
# ==========================================================================
set -u

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out" || exit 2
out=$(cd "$out" && pwd) || exit 2
config="$root/flow/config.mk"
python=${PYTHON:-python3}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: no stock flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 2
fi
for tool in make openroad yosys sta; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "flow: $tool not found" >&2
    exit 2
  fi
done

# A fresh run: the stock flow skips steps whose results exist.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$out" NUM_CORES=2 "$@"
}

if ! orfs finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: the stock flow failed (log: $out/flow.log)" >&2
  exit 3
fi

results="$out/results/sky130hd/celsius_logic/base"
reports="$out/reports/sky130hd/celsius_logic/base"
logs="$out/logs/sky130hd/celsius_logic/base"
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
  if [ ! -f "$file" ]; then
    echo "flow: the stock flow wrote no $file" >&2
    exit 3
  fi
done

# Each corner's Liberty as the flow used it.
for corner in slow fast; do
  name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(orfs -s "print-$name" 2>/dev/null | sed -n "s/^$name: *//p")
  if [ -z "$lib" ] || [ ! -f "$lib" ]; then
    echo "flow: no Liberty for corner $corner ('$lib')" >&2
    exit 3
  fi
  if ! CELSIUS_LIB="$lib" CELSIUS_NETLIST="$results/6_final.v" \
       CELSIUS_SPEF="$results/6_final.spef" CELSIUS_SDC="$root/flow/celsius_logic.sdc" \
       CELSIUS_SDC_OUT="$out/sta_$corner.sdc" \
       timeout 600 sta -no_init -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    tail -n 40 "$out/sta_$corner.log" >&2
    echo "flow: OpenSTA failed at corner $corner (log: $out/sta_$corner.log)" >&2
    exit 4
  fi
done

exec "$python" -m celsius.flow_report \
  --route-json "$logs/5_2_route.json" --route-drc "$reports/5_route_drc.rpt" \
  --slow "$out/sta_slow.log" "$out/sta_slow.sdc" \
  --fast "$out/sta_fast.log" "$out/sta_fast.sdc"
