#!/usr/bin/env bash
# Routed decimator: stock ORFS flow, final timing at the kit's slow and fast corners
set -euo pipefail

fail() {
  echo "decim_flow: $*" >&2
  exit 1
}

root=$(pwd)
[[ -f $root/rtl/begam_sinc3.sv && -f $root/flow/config.mk ]] \
  || fail "must start in the project root, not $root"
run_dir=${SIGNOFF_DIR:-$root/build/flow}
work=$run_dir/orfs

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export WORK_HOME=$work
export NUM_CORES=2
# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile under $FLOW_HOME"
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib

# flow
# The work folder is cleared so that no result of an earlier run survives.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk") \
    > "$run_dir/flow.log" 2>&1; then
  tail -n 30 "$run_dir/flow.log" >&2
  fail "ORFS failed, see $run_dir/flow.log"
fi

results=$work/results/ihp-sg13g2/begam_sinc3/base
reports=$work/reports/ihp-sg13g2/begam_sinc3/base
logs=$work/logs/ihp-sg13g2/begam_sinc3/base
for file in "$results/6_final.odb" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [[ -f $file ]] || fail "missing $file"
done

# routing violations
# The report of the last router pass lists one 'violation type' entry for
# each violation, and is empty when it finished clean.
grep -q 'Complete detail routing' "$logs/5_2_route.log" \
  || fail "detailed routing did not complete"
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') \
  || fail "no violation count in 5_2_route.log"
violations=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
[[ $violations =~ ^[0-9]+$ ]] || fail "cannot count 5_route_drc.rpt"
[[ $violations == "$logged" ]] \
  || fail "5_route_drc.rpt lists $violations violations, the router's log $logged"

# timing, one corner a session
declare -A liberty=(
  [slow]=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
)
setup=""
hold=""
for corner in slow fast; do
  figures=$run_dir/sta_$corner.txt
  rm -f "$figures"
  if ! DECIM_RESULTS=$results DECIM_LIBERTY=${liberty[$corner]} \
       DECIM_SDC=$root/flow/constraint.sdc DECIM_FIGURES=$figures \
       openroad -no_init -exit "$root/flow/decim_sta.tcl" > "$run_dir/sta_$corner.log" 2>&1; then
    tail -n 20 "$run_dir/sta_$corner.log" >&2
    fail "timing at $corner failed, see $run_dir/sta_$corner.log"
  fi
  [[ -f $figures ]] || fail "timing at $corner wrote no figures"

  number='^-?[0-9]+(\.[0-9]+)?$'
  corner_setup=$(awk '$1 == "setup_slack_ns" { print $2 }' "$figures")
  corner_hold=$(awk '$1 == "hold_slack_ns" { print $2 }' "$figures")
  [[ $corner_setup =~ $number && $corner_hold =~ $number ]] \
    || fail "unreadable slacks at $corner in $figures"

  if [[ -z $setup ]] || awk -v a="$corner_setup" -v b="$setup" 'BEGIN { exit !(a < b) }'; then
    setup=$corner_setup
  fi
  if [[ -z $hold ]] || awk -v a="$corner_hold" -v b="$hold" 'BEGIN { exit !(a < b) }'; then
    hold=$corner_hold
  fi
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
