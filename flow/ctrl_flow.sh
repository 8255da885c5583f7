#!/usr/bin/env bash
set -u

root=$(pwd)
run_dir=${SIGNOFF_DIR:-build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

# tools and sources
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home, set FLOW_HOME"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done
for source in flow/config.mk flow/salquad_ctrl.sdc rtl/salquad_ctrl.sv; do
    [ -f "$root/$source" ] || fail "$source missing, run from the project root"
done
mkdir -p "$run_dir" || fail "cannot create $run_dir"
run_dir=$(cd "$run_dir" && pwd)

# A folder reused from an earlier run is cleared, because the flow's make
# does not rerun a step when only the configuration changed.
rm -rf "$run_dir/objects" "$run_dir/logs" "$run_dir/reports" "$run_dir/results"

# flow
export FLOW_HOME=$flow_home
make -C "$run_dir" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run_dir" finish \
    >"$run_dir/flow.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    grep -vE '^[A-Za-z_]+ = ' "$run_dir/flow.log" | tail -n 30 >&2
    fail "flow exited with status $status, see $run_dir/flow.log"
fi

logs=$run_dir/logs/ihp-sg13g2/salquad_ctrl/base
reports=$run_dir/reports/ihp-sg13g2/salquad_ctrl/base
route_log=$logs/5_2_route.log
slack_report=$reports/6_corner_slack.rpt
[ -f "$route_log" ] || fail "$route_log missing"
[ -f "$slack_report" ] || fail "$slack_report missing"

# slack at each corner
worst=
for corner in slow fast; do
    for check in setup hold; do
        value=$(sed -nE "s/^$corner ${check}_slack_ns = (-?[0-9.]+)$/\1/p" "$slack_report")
        [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single $check slack for $corner in $slack_report"
        echo "${corner}_${check}_slack_ns = $value"
        if [ -z "$worst" ] || awk -v a="$value" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
            worst=$value
        fi
    done
done
echo "worst_slack_ns = $worst"

# Violations are the detailed router's DRC count after its last pass (the last
# DRT-0199 line, since earlier ones count intermediate passes) plus the nets
# that the antenna check after routing still finds (the last ANT-0002 line).
drc_line=$(grep 'DRT-0199' "$route_log" | tail -n 1)
[ -n "$drc_line" ] || fail "no DRT-0199 line in $route_log"
drc=$(printf '%s\n' "$drc_line" | sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p')
[ -n "$drc" ] || fail "cannot read the violation count from: $drc_line"
antenna_line=$(grep 'ANT-0002' "$route_log" | tail -n 1)
[ -n "$antenna_line" ] || fail "no ANT-0002 line in $route_log"
antenna=$(printf '%s\n' "$antenna_line" | sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p')
[ -n "$antenna" ] || fail "cannot read the antenna count from: $antenna_line"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
