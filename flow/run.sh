#!/usr/bin/env bash
# vigiq_ctrl through the stock OpenROAD flow, then the worst slack over both Liberty corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
# The flow runs last in CI, when most cores stand idle, and gives the same figures on 1 and 4 threads.
jobs=${FLOW_JOBS:-4}

for tool in yosys openroad make; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }

# stock flow
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs"
      VIGIQ_ROOT="$root" NUM_CORES="$jobs")
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${orfs[@]}" "$stage" >"$work/$stage.log" 2>&1; then
        tail -n 30 "$work/$stage.log" >&2
        echo "flow: $stage failed, see $work/$stage.log" >&2
        exit 1
    fi
done

# sign-off figures
results="$work/orfs/results/sky130hd/vigiq_ctrl/base"
reports="$work/orfs/reports/sky130hd/vigiq_ctrl/base"
echo "flow: report"
RESULTS="$results" REPORTS="$reports" ROOT="$root" \
    openroad -no_init -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1 || {
    tail -n 30 "$work/report.log" >&2
    echo "flow: the report failed, see $work/report.log" >&2
    exit 1
}
grep -E '^[a-z0-9_]+ = ' "$work/report.log"
