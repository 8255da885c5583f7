#!/usr/bin/env bash
set -u

root=$(pwd)
run_dir=${SIGNOFF_DIR:-build/ctrl}

fail() {
    echo "ctrl_bench: $*" >&2
    exit 1
}

# keep figure lines out of the diagnostics
show_log() {
    grep -vE '^[A-Za-z_]+ = ' "$1" | tail -n 20 >&2
}

# tools and sources
for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done
for source in benches/ctrl_bench.sv rtl/salquad_ctrl.sv; do
    [ -f "$root/$source" ] || fail "$source missing, run from the project root"
done
mkdir -p "$run_dir" || fail "cannot create $run_dir"

# compile
iverilog -g2012 -Wall -Wno-timescale -o "$run_dir/ctrl_bench.vvp" \
    "$root/benches/ctrl_bench.sv" "$root/rtl/salquad_ctrl.sv" \
    >"$run_dir/compile.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    show_log "$run_dir/compile.log"
    fail "iverilog exited with status $status"
fi

# simulate
timeout 300 vvp -n "$run_dir/ctrl_bench.vvp" >"$run_dir/sim.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    show_log "$run_dir/sim.log"
    fail "vvp exited with status $status"
fi

# figures
failures=$(grep -cE '^failures = [0-9]+$' "$run_dir/sim.log")
unknown=$(grep -cE '^unknown_outputs = [0-9]+$' "$run_dir/sim.log")
if [ "$failures" -ne 1 ] || [ "$unknown" -ne 1 ]; then
    show_log "$run_dir/sim.log"
    fail "bench did not print each figure exactly once"
fi
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$run_dir/sim.log"
grep -E '^(mismatch|unknown output)' "$run_dir/sim.log" | head -n 20 >&2
exit 0
