#!/bin/sh
# The logic's benches in Icarus: the self-checking bench of the sequencer around the channel model
# (benches/logic/sequencer_tb.sv, "failures = N"), the reset test (benches/logic/reset_tb.sv,
# "reset_x = N") and the count test (benches/logic/count_tb.sv, "count_misses = N"), with the
# model's typical-corner parameters (model/params_tt.svh). Works in
# $SIGNOFF_DIR (build/logic without it). Exits non-zero when a compilation or a simulation fails,
# or a bench does not print its figure once.
set -u
cd "$(dirname "$0")/../.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
status=0
# bench NAME FIGURE: compile and run benches/logic/NAME.sv, print its figure line
bench() {
  if ! iverilog -g2012 -I model -o "$out/$1.vvp" "benches/logic/$1.sv" rtl/sequencer.sv model/channel.sv \
      > "$out/$1.build.log" 2>&1; then
    cat "$out/$1.build.log"; echo "Error: logic: $1 does not compile" >&2; status=1; return
  fi
  if ! vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1; then
    tail -n 20 "$out/$1.log"; echo "Error: logic: $1 failed to run" >&2; status=1; return
  fi
  grep -E '^(FAIL|unknown|MISS) ' "$out/$1.log" | head -n 40
  lines=$(grep -cE "^$2 = [0-9]+\$" "$out/$1.log")
  if [ "$lines" -ne 1 ]; then
    echo "Error: logic: $1 printed $lines lines '$2 = N'" >&2; status=1; return
  fi
  grep -E "^$2 = [0-9]+\$" "$out/$1.log"
}
bench sequencer_tb failures
bench reset_tb reset_x
bench count_tb count_misses
exit $status
