#!/usr/bin/env bash
# Slice control flow run

set -euo pipefail

root=$(pwd)
flow_dir=$root/flow
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=ihp-sg13g2
results=$work/results/$platform/slice_ctrl/base
logs=$work/logs/$platform/slice_ctrl/base
reports=$work/reports/$platform/slice_ctrl/base

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

[ -f "$flow_dir/config.mk" ] || fail "run from the project's root (no flow/config.mk here)"
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home"
for tool in openroad yosys klayout python3 make; do
  command -v $tool > /dev/null || fail "$tool is not on PATH"
done

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"
export OMP_NUM_THREADS=1
start=$SECONDS

# Run the flow one stage at a time
# Make runs inside the work area, so that files the tools drop in the current folder stay there.
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" FLOW_HOME="$flow_home" NUM_CORES=1 $stage) >> "$work/make.log" 2>&1; then
    tail -30 "$work/make.log" >&2
    fail "stage $stage failed, see $work/make.log"
  fi
done
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Read the detailed router's violation count
route_violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
try:
    with open(sys.argv[1]) as metrics:
        print(int(json.load(metrics)["detailedroute__route__drc_errors"]))
except (OSError, KeyError, ValueError, TypeError) as error:
    sys.exit(f"flow: error: no violation count in {sys.argv[1]}: {error!r}")
EOF
) || exit 1
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed routing report $drc_report"
reported=$(grep -c '^ *violation type' "$drc_report" || true)
[ "$reported" -eq "$route_violations" ] \
  || fail "$drc_report lists $reported violations, the metrics $route_violations"
echo "flow: detailed routing left $route_violations violations"

# Time the routed layout, one library corner at a time
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) liberty=$flow_home/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$flow_home/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at $corner ($(basename "$liberty"))"
  log=$work/report_$corner.log
  if ! FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
    FLOW_SDC=$flow_dir/slice_ctrl.sdc openroad -exit -no_init -threads 1 "$flow_dir/report.tcl" \
    > "$log" 2>&1; then
    tail -20 "$log" >&2
    fail "timing at $corner failed, see $log"
  fi
  grep -q '^\[ERROR' "$log" && { grep '^\[ERROR' "$log" >&2; fail "timing at $corner reported errors"; }

  figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)\$/\1/p" "$log")
    [ "$(wc -l <<< "$value")" -eq 1 ] && [ -n "$value" ] || fail "no single $1 in $log"
    echo "$value"
  }
  setup=$(figure setup_slack_ns)
  hold=$(figure hold_slack_ns)
  echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
  slack[$corner]=$(python3 -c "print(f'{min($setup, $hold):.3f}')")
  if [ $corner = slow ]; then
    layout=""
    for name in die_width_um die_height_um core_width_um core_height_um cell_area_um2 \
      instance_count filler_count; do
      layout+="$name = $(figure $name)"$'\n'
    done
  fi
done

# Print the layout and the figures
printf '%s' "$layout"
echo "route_violations = $route_violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
times > "$work/times.txt"
echo "flow: done in $((SECONDS - start)) s wall, tools' CPU time (user, system) $(tail -1 "$work/times.txt")"
