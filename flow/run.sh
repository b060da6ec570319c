#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow="$root/flow"

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || fail "$tool is not on the PATH"
done

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work="$SIGNOFF_DIR/flow"
else
  work="$root/build/flow"
fi

# Every run starts empty, so no stale result can stand in for a failed step
rm -rf "$work"
mkdir -p "$work"

# RTL TO ROUTED LAYOUT
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
  >"$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

results="$work/results/ihp-sg13g2/velkick_seq/base"
logs="$work/logs/ihp-sg13g2/velkick_seq/base"
odb="$results/5_route.odb"
[[ -s "$odb" ]] || fail "$odb is missing"

# ROUTE VIOLATIONS
route_log="$logs/5_2_route.log"
[[ -s "$route_log" ]] || fail "$route_log is missing"
violations=$(sed -nE 's/.*\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.?$/\1/p' "$route_log" | tail -n 1)
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"

# SIGN-OFF TIMING, ONE CORNER PER SESSION
for corner in slow fast; do
  case $corner in
    slow) lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  rm -f "$work/timing_$corner.txt"
  VELKICK_CORNER=$corner VELKICK_LIB=$lib VELKICK_ODB=$odb VELKICK_SDC="$flow/constraint.sdc" \
    VELKICK_RCX="$platform/rcx_patterns.rules" VELKICK_RESULT="$work/timing_$corner.txt" \
    openroad -no_init -no_splash -threads 2 -exit "$flow/timing.tcl" >"$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log" >&2; fail "timing at the $corner corner failed"; }
  [[ -s "$work/timing_$corner.txt" ]] || fail "no timing result at the $corner corner"
  if grep -q '^\[WARNING STA-' "$work/timing_$corner.log"; then
    grep '^\[WARNING STA-' "$work/timing_$corner.log" >&2
    fail "the timer warned at the $corner corner"
  fi
done

figures=$(awk '
  function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?$/ }
  $1 == "setup" || $1 == "hold" || $1 == "derate" {
    if (NF != 2 || !number($2)) { print "unreadable line in " FILENAME ": " $0 > "/dev/stderr"; bad = 1; next }
    count[$1]++
    if (!($1 in worst) || $2 + 0 < worst[$1]) worst[$1] = $2 + 0
    if ($1 == "derate" && seen && $2 + 0 != derate) { print "derates differ between corners" > "/dev/stderr"; bad = 1 }
    if ($1 == "derate") { derate = $2 + 0; seen = 1 }
  }
  END {
    if (bad || count["setup"] != 2 || count["hold"] != 2 || count["derate"] != 2) exit 1
    printf "setup_slack_ns = %.3f\n", worst["setup"]
    printf "hold_slack_ns = %.3f\n", worst["hold"]
    printf "derate_pct = %g\n", worst["derate"]
  }' "$work/timing_slow.txt" "$work/timing_fast.txt") || fail "the timing results can't be read"

echo "$figures" | sed -n 1,2p
echo "route_violations = $violations"
echo "$figures" | sed -n 3p
