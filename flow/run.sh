#!/usr/bin/env bash
# Configuration register through the stock ORFS flow, timed at the slow and fast corners
set -euo pipefail

root="$(pwd)"
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"
[ -f "$root/flow/config.mk" ] || fail "run from the project root"

export NUM_CORES=2

# RTL to routed design, from a clean work folder so that no stale result is reused
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$SECONDS
if ! make -C "$root/flow" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "ORFS stopped, see $work/flow.log"
fi
elapsed=$((SECONDS - start))

results="$work/results/ihp-sg13g2/isaro_ctrl/base"
reports="$work/reports/ihp-sg13g2/isaro_ctrl/base"
logs="$work/logs/ihp-sg13g2/isaro_ctrl/base"
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "missing $file"
done

# A clean route leaves its report empty.
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# One openroad session for each corner, with only that corner's Liberty loaded.
cat > "$work/corner_slack.tcl" << 'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "corner_setup_ns [sta::worst_slack -max]"
puts "corner_hold_ns [sta::worst_slack -min]"
set_cmd_units -time ps
puts "pulse_width_report"
report_check_types -min_pulse_width -verbose
puts "pulse_width_end"
TCL

platform_lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A corner_lib=(
  [slow]="$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
)

setup_worst=""
hold_worst=""
pulse_worst=""
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for corner in slow fast; do
  log="$work/timing_$corner.log"
  if ! CORNER_LIB="${corner_lib[$corner]}" RESULTS="$results" \
      openroad -exit -no_init -threads 2 "$work/corner_slack.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "openroad timing at $corner failed, see $log"
  fi
  grep -q -E '^\[ERROR' "$log" && fail "openroad reported an error at $corner, see $log"
  grep -q '^Found 0 unannotated drivers' "$log" && grep -q '^Found 0 partially unannotated drivers' "$log" \
    || fail "SPEF leaves nets unannotated at $corner, see $log"

  setup=$(awk '$1 == "corner_setup_ns" { print $2 }' "$log")
  hold=$(awk '$1 == "corner_hold_ns" { print $2 }' "$log")
  [[ "$setup" =~ $number && "$hold" =~ $number ]] || fail "no slack read at $corner, see $log"

  # Worst minimum-pulse-width check, the last slack line of its verbose report. The report
  # is read in ps because it prints two decimals whatever the unit.
  pulse=$(awk '$1 == "pulse_width_report" { on = 1; next }
               $1 == "pulse_width_end" { on = 0 }
               on && $2 == "slack" && $3 ~ /^\((MET|VIOLATED)\)$/ { last = $1 }
               END { if (last != "") print last / 1000 }' "$log")
  [[ "$pulse" =~ $number ]] || fail "no pulse-width check read at $corner, see $log"

  # OpenSTA gives a huge slack when nothing is timed.
  awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
    || fail "no timed path at $corner, see $log"

  echo "$corner corner: setup slack $setup ns, hold slack $hold ns, pulse-width slack $pulse ns" >&2
  if [ -z "$setup_worst" ] || awk -v a="$setup" -v b="$setup_worst" 'BEGIN { exit !(a < b) }'; then
    setup_worst=$setup
  fi
  if [ -z "$hold_worst" ] || awk -v a="$hold" -v b="$hold_worst" 'BEGIN { exit !(a < b) }'; then
    hold_worst=$hold
  fi
  if [ -z "$pulse_worst" ] || awk -v a="$pulse" -v b="$pulse_worst" 'BEGIN { exit !(a < b) }'; then
    pulse_worst=$pulse
  fi
done

# Routing violations, counted in the detailed route report and checked against the route metrics.
violations=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
metric=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no drc_errors in $logs/5_2_route.json"
[ "$violations" = "$metric" ] || fail "route report gives $violations violations, route metrics $metric"

# Slack is rounded down to the picosecond, so that a small miss never prints as zero.
echo "flow run time: $elapsed s" >&2
python3 -c '
import math, sys
print(f"setup_slack_ns = {math.floor(float(sys.argv[1]) * 1000) / 1000:.3f}")
print(f"hold_slack_ns = {math.floor(float(sys.argv[2]) * 1000) / 1000:.3f}")
print(f"pulse_width_slack_ns = {math.floor(float(sys.argv[3]) * 1000) / 1000:.3f}")
' "$setup_worst" "$hold_worst" "$pulse_worst"
echo "route_violations = $violations"
