#!/usr/bin/env bash
set -uo pipefail

run_dir=${SIGNOFF_DIR:-build/logic}
params=${VELKICK_PARAMS:-model/velkick_typ.params}
sim_limit_s=120

fail() {
  echo "logic.sh: $*" >&2
  exit 1
}

# TOOLS AND SOURCES
for tool in iverilog vvp timeout realpath; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in rtl/velkick_seq.sv model/velkick_model.sv benches/velkick_seq_tb.sv benches/velkick_seq_reset.sv; do
  [ -f "$file" ] || fail "$file not found (run from the project root)"
done
[ -f "$params" ] || fail "parameter file $params not found"
params=$(realpath "$params")

mkdir -p "$run_dir" || fail "cannot make $run_dir"
run_dir=$(realpath "$run_dir")
rm -f "$run_dir"/logic_tb.* "$run_dir"/logic_reset.*

# COMPILE AND RUN
# name, bench file; leaves name.log in the run folder
simulate() {
  local name=$1 bench=$2 status
  iverilog -g2012 -o "$run_dir/$name.vvp" -DVELKICK_PARAMS="\"$params\"" \
    rtl/velkick_seq.sv model/velkick_model.sv "$bench" >"$run_dir/$name.compile.log" 2>&1 \
    || { cat "$run_dir/$name.compile.log" >&2; fail "$bench does not compile"; }
  (cd "$run_dir" && timeout "$sim_limit_s" vvp -n "$name.vvp" >"$name.log" 2>&1)
  status=$?
  if [ "$status" -ne 0 ]; then
    tail -n 20 "$run_dir/$name.log" >&2
    fail "$name did not finish (exit status $status, see $run_dir/$name.log)"
  fi
}

# one line NAME = INTEGER, exactly once
read_count() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log")
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name = N' line in $log"
  echo "${lines##* }"
}

simulate logic_tb benches/velkick_seq_tb.sv
simulate logic_reset benches/velkick_seq_reset.sv

failures=$(read_count failures "$run_dir/logic_tb.log") || exit 1
reset_unknowns=$(read_count reset_unknowns "$run_dir/logic_reset.log") || exit 1

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
