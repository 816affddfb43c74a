#!/bin/sh
# Controller testbench around the front-end model

set -u

out=${SIGNOFF_DIR:-build/logic_bench}
log=$out/logic_bench.log

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

# Compile the controller, the model and the testbench
[ -f rtl/insigma_ctrl.sv ] || fail "run from the project root"
mkdir -p "$out" || fail "cannot create $out"
rm -f "$log" "$out/logic_bench.vvp" "$out/status"
echo "logic_bench: compiling"
iverilog -g2012 -o "$out/logic_bench.vvp" rtl/insigma_ctrl.sv model/insigma_model.sv benches/logic_bench.sv ||
  fail "compilation failed"

# Run the testbench
# The exit code of vvp goes through a file because a POSIX pipe keeps only that of tee.
echo "logic_bench: running"
start=$(date +%s)
{
  vvp -n "$out/logic_bench.vvp"
  echo $? >"$out/status"
} 2>&1 | tee "$log"
status=$(cat "$out/status" 2>/dev/null) || fail "vvp did not run"
[ "$status" = 0 ] || fail "vvp exited with $status, see $log"
[ "$(grep -c '^failures = [0-9][0-9]*$' "$log")" = 1 ] || fail "no failures line in $log"
echo "logic_bench: finished in $(($(date +%s) - start)) s"
