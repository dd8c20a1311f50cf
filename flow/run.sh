#!/usr/bin/env bash
# Self-test through the stock OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build}/flow"
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-$(nproc)}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    PIXEL_ROOT="$root" WORK_HOME="$work" "$@"
}

# Place and route from a clean folder
echo "flow: building self_test in $work on $NUM_CORES cores"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! orfs > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: the OpenROAD flow failed"
  exit 1
fi
results="$work/results/sky130hd/self_test/base"
reports="$work/reports/sky130hd/self_test/base"
logs="$work/logs/sky130hd/self_test/base"

# Time the routed design one corner at a time
for corner in slow fast; do
  key="$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES"
  library="$(orfs "print-$key" | sed -n "s/^$key: //p")"
  echo "flow: timing the routed design at the $corner corner"
  if ! FLOW_RESULTS="$results" FLOW_LIB="$library" FLOW_SDC="$root/flow/constraint.sdc" \
    openroad -exit -no_init "$root/flow/measure.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log"
    echo "flow: timing at the $corner corner failed"
    exit 1
  fi
done

# Print the figures
python3 "$root/flow/figures.py" --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" --slow timing_slow.log --fast timing_fast.log
