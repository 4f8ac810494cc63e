#!/bin/sh
# ==========================================================================
# logic_cmd.sh: Icarus benches of the conversion logic
# ==========================================================================
set -u

bench=${1:-}
case "$bench" in
  logic) figures='^(checks|failures) = [0-9]+$' ;;
  reset) figures='^x_outputs = [0-9]+$' ;;
  *) echo "usage: sh benches/logic_cmd.sh logic|reset" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out" || exit 2
vvp_file="$out/tb_celsius_$bench.vvp"
log="$out/$bench.log"
rm -f "$vvp_file" "$log"

if ! iverilog -g2012 -o "$vvp_file" rtl/celsius_logic.sv "tests/rtl/tb_celsius_$bench.sv" >&2; then
  echo "logic_cmd: $bench bench does not build" >&2
  exit 3
fi

vvp -n "$vvp_file" > "$log" 2>&1
rc=$?
cat "$log" >&2
if [ "$rc" -ne 0 ]; then
  echo "logic_cmd: $bench bench: vvp exited with $rc" >&2
  exit 4
fi

# Every figure the bench owes, each exactly once.
case "$bench" in
  logic) names="checks failures" ;;
  reset) names="x_outputs" ;;
esac
for name in $names; do
  n=$(grep -c -E "^$name = [0-9]+$" "$log")
  if [ "$n" -ne 1 ]; then
    echo "logic_cmd: $bench bench printed $name $n times, not once: no result" >&2
    exit 5
  fi
done
grep -E "$figures" "$log"
