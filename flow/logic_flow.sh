#!/bin/sh
# Controller through the OpenROAD flow

set -u

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
case $out in
  /*) ;;
  *) out=$root/$out ;;
esac
work=$out/orfs
log=$work/flow.log
design=$work/logs/sky130hd/insigma_ctrl/base
results=$work/results/sky130hd/insigma_ctrl/base

fail() {
  echo "logic_flow: $*" >&2
  exit 1
}

# Print a metric of the flow, or fail
metric() {
  python3 - "$@" <<'PY' || fail "no $2 in $1"
import json, math, sys
value = float(json.load(open(sys.argv[1]))[sys.argv[2]])
if not math.isfinite(value):
    sys.exit(1)
print(f"{value:.{sys.argv[3]}f}")
PY
}

# Check the kit
[ -f flow/config.mk ] || fail "run from the project root"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT does not hold sky130_fd_sc_hd"

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"
start=$(date +%s)

# Run the flow
for stage in synth floorplan place cts route finish; do
  echo "logic_flow: $stage"
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      "$stage" >>"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "$stage failed, see $log"
  fi
done
echo "logic_flow: flow done in $(($(date +%s) - start)) s"

# Read the routing and timing
violations=$(metric "$design/5_2_route.json" detailedroute__route__drc_errors 0) || exit 1
setup=$(metric "$design/6_report.json" finish__timing__setup__ws 3) || exit 1
hold=$(metric "$design/6_report.json" finish__timing__hold__ws 3) || exit 1

# Read the leakage at the fast corner
# The specification's hot corner is ff at 85 C. The kit's fast Liberty nearest at or above it is ff_100C_1v95.
echo "logic_flow: leakage"
LEAKAGE_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib \
LEAKAGE_ODB=$results/6_final.odb \
  openroad -no_init -threads 1 -exit flow/leakage.tcl >"$work/leakage.log" 2>&1
leakage=$(grep '^controller_leakage_nw = ' "$work/leakage.log") || fail "no leakage in $work/leakage.log"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "$leakage"
