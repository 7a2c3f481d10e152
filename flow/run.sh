#!/bin/sh
# The sequencer (rtl/sequencer.sv) through the kit's stock OpenROAD flow ($FLOW_HOME, platform
# ihp-sg13g2, flow/config.mk and flow/constraint.sdc), in build/flow, then its figures: the worst
# setup and hold slack over the slow and fast corners with the 5 % derate (flow/corners.tcl on the
# final layout and its SPEF) and the detailed router's violations (flow/figures.py). Exits non-zero
# when a step of the flow fails or a report is missing. FLOW_CORES threads (default 2).
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "Error: flow: FLOW_HOME is not the kit's flow" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root/flow" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "Error: flow: the flow failed (build/flow/flow.log)" >&2
  exit 1
fi
base=ihp-sg13g2/sequencer/base
lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
if ! RESULTS_DIR="$work/results/$base" REPORTS_DIR="$work/reports/$base" \
    SLOW_LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" FAST_LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -no_splash -exit "$root/flow/corners.tcl" > "$work/corners.log" 2>&1 \
    || grep -q '^Error' "$work/corners.log"; then
  tail -n 20 "$work/corners.log"
  echo "Error: flow: the corner report failed (build/flow/corners.log)" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s"
python3 "$root/flow/figures.py" "$work/reports/$base/6_corners.rpt" \
  "$work/reports/$base/5_route_drc.rpt" "$work/logs/$base/5_2_route.json"
