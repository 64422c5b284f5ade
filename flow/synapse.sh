#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
logs=$work/logs/sky130hd/synapse/base
reports=$work/reports/sky130hd/synapse/base
results=$work/results/sky130hd/synapse/base

fail() {
  echo "synapse flow: $*" >&2
  exit 1
}

# Read one "name = number" line of a log, or stop.
figure() {
  local value
  value=$(awk -F' = ' -v name="$2" '$1 == name { print $2 }' "$1" | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $1"
  echo "$value"
}

# STOCK FLOW
# Make would take results of an earlier run as up to date, so every run starts empty.
rm -rf "$work"
mkdir -p "$work/timing"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped; see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [[ -s $file ]] || fail "missing $file"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

if grep -Eq 'GRT-0012\] Found [1-9][0-9]* antenna' "$logs/5_1_grt.log"; then
  fail "antenna repair inserted diodes after pin access, so the detailed router has no access points for them"
fi

# ROUTE VIOLATIONS
reported=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
last=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*= *([0-9]+)\.?$/\1/')
[[ $last =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
[[ $reported == "$last" ]] || fail "the router logged $last violations and reported $reported"

# SIGN-OFF TIMING
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  TIMING_CORNER=$name \
  TIMING_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
  TIMING_ODB=$results/6_final.odb \
  TIMING_SPEF=$results/6_final.spef \
  TIMING_SDC=$root/flow/synapse.sdc \
  TIMING_REPORTS=$work/timing \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing/$name.log" 2>&1 \
    || fail "timing at $name stopped; see $work/timing/$name.log"
done

setup_slow=$(figure "$work/timing/slow.log" setup_slack_ns)
setup_fast=$(figure "$work/timing/fast.log" setup_slack_ns)
hold_slow=$(figure "$work/timing/slow.log" hold_slack_ns)
hold_fast=$(figure "$work/timing/fast.log" hold_slack_ns)
spins_slow=$(figure "$work/timing/slow.log" spins_setup_slack_ns)
cells=$(figure "$work/timing/slow.log" cells)
cell_area=$(figure "$work/timing/slow.log" cell_area_um2)
core_area=$(figure "$work/timing/slow.log" core_area_um2)

# FIGURES
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "spins_setup_slack_ns = $spins_slow"
echo "setup_slack_ns = $(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b ? a : b) }')"
echo "hold_slack_ns = $(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b ? a : b) }')"
echo "route_violations = $last"
echo "cells = $cells"
echo "cell_area_um2 = $cell_area"
echo "core_area_um2 = $core_area"
