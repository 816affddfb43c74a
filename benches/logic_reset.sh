#!/bin/sh
# Controller reset testbench

set -u

out=${SIGNOFF_DIR:-build/logic_reset}
log=$out/logic_reset.log

fail() {
  echo "logic_reset: $*" >&2
  exit 1
}

# Compile the controller and the testbench
[ -f rtl/insigma_ctrl.sv ] || fail "run from the project root"
mkdir -p "$out" || fail "cannot create $out"
rm -f "$log" "$out/logic_reset.vvp" "$out/status"
echo "logic_reset: compiling"
iverilog -g2012 -o "$out/logic_reset.vvp" rtl/insigma_ctrl.sv benches/logic_reset.sv ||
  fail "compilation failed"

# Run the testbench
# The exit code of vvp goes through a file because a POSIX pipe keeps only that of tee.
echo "logic_reset: running"
start=$(date +%s)
{
  vvp -n "$out/logic_reset.vvp"
  echo $? >"$out/status"
} 2>&1 | tee "$log"
status=$(cat "$out/status" 2>/dev/null) || fail "vvp did not run"
[ "$status" = 0 ] || fail "vvp exited with $status, see $log"
[ "$(grep -c '^x_outputs = [0-9][0-9]*$' "$log")" = 1 ] || fail "no x_outputs line in $log"
echo "logic_reset: finished in $(($(date +%s) - start)) s"
