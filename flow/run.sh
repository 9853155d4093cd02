#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=seq
platform=ihp-sg13g2
run_dir=${SIGNOFF_DIR:-$root/build/flow}
work=$run_dir/orfs
: "${FLOW_HOME:?FLOW_HOME must point at the installed flow}"

# stock flow
# every run starts empty, because make would otherwise keep results from an older rtl or constraint
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/$design/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$run_dir/orfs.log" 2>&1 || {
  tail -n 40 "$run_dir/orfs.log" >&2
  echo "error: the flow failed, see $run_dir/orfs.log" >&2
  exit 1
}

results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [[ -f $file ]] || { echo "error: $file is missing" >&2; exit 1; }
done

# routing and antenna violations
# both reports are written empty when clean, so each count is checked against the router's own log
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(sed -nE 's/.*\[INFO ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $drc_log =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || { echo "error: violation counts not found in 5_2_route.log" >&2; exit 1; }
(( drc == drc_log )) || { echo "error: 5_route_drc.rpt lists $drc violations, the router reports $drc_log" >&2; exit 1; }
if (( antenna > 0 )) && [[ ! -s $reports/drt_antennas.log ]]; then
  echo "error: $antenna antenna violations but drt_antennas.log is empty" >&2
  exit 1
fi
echo "routing violations $drc, antenna violations $antenna"

# timing, one corner a session
libs=$FLOW_HOME/platforms/$platform/lib
declare -A library=(
  [slow]=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A slack
for corner in slow fast; do
  FLOW_CORNER=$corner FLOW_LIBERTY=${library[$corner]} FLOW_RESULTS=$results FLOW_SDC=$root/flow/$design/constraint.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$run_dir/sta_$corner.log" 2>&1 || {
    tail -n 40 "$run_dir/sta_$corner.log" >&2
    echo "error: timing at $corner failed, see $run_dir/sta_$corner.log" >&2
    exit 1
  }
  grep -E '^(note|setup|hold|worst)' "$run_dir/sta_$corner.log" | sed "s/^/$corner: /"
  value=$(sed -nE 's/^worst slack ([-0-9.eE+]+) ns$/\1/p' "$run_dir/sta_$corner.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "error: no slack parsed at $corner" >&2; exit 1; }
  slack[$corner]=$value
done

echo "violations = $((drc + antenna))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
