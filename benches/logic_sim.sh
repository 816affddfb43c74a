#!/bin/sh
# Icarus run of a controller testbench
# usage: sh benches/logic_sim.sh NAME FIGURE SOURCE...
# Compiles the sources, runs them, and fails unless vvp exits 0 and prints one line "FIGURE = N".

set -u

[ $# -ge 3 ] || {
  echo "usage: sh benches/logic_sim.sh NAME FIGURE SOURCE..." >&2
  exit 1
}
name=$1
figure=$2
shift 2

out=${SIGNOFF_DIR:-build/$name}
log=$out/$name.log

fail() {
  echo "$name: $*" >&2
  exit 1
}

# Compile
[ -f rtl/insigma_ctrl.sv ] || fail "run from the project root"
mkdir -p "$out" || fail "cannot create $out"
rm -f "$log" "$out/$name.vvp" "$out/status"
echo "$name: compiling"
iverilog -g2012 -o "$out/$name.vvp" "$@" || fail "compilation failed"

# Run
# The exit code of vvp goes through a file because a POSIX pipe keeps only that of tee.
echo "$name: running"
start=$(date +%s)
{
  vvp -n "$out/$name.vvp"
  echo $? >"$out/status"
} 2>&1 | tee "$log"
status=$(cat "$out/status" 2>/dev/null) || fail "vvp did not run"
[ "$status" = 0 ] || fail "vvp exited with $status, see $log"
[ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" = 1 ] || fail "no $figure line in $log"
echo "$name: finished in $(($(date +%s) - start)) s"
