#!/usr/bin/env bash
# moucam encoder flow
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
# work in the bench's own folder under signoff, otherwise under build/flow
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$(cd "$SIGNOFF_DIR" && pwd)/flow"
else
    work="$root/build/flow/encoder"
fi
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
jobs="${ENCODER_FLOW_JOBS:-2}"
results="$work/results/ihp-sg13g2/moucam_encoder/base"
reports="$work/reports/ihp-sg13g2/moucam_encoder/base"
logs="$work/logs/ihp-sg13g2/moucam_encoder/base"

# check tools and the gate netlist
for tool in make openroad; do
    command -v "$tool" >/dev/null || { echo "logic_flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "logic_flow: no flow in $flow_home" >&2; exit 1; }
[ -f "$root/build/moucam_encoder_gates.v" ] || { echo "logic_flow: build/moucam_encoder_gates.v is missing, run make encoder" >&2; exit 1; }

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp MOUCAM_ROOT="$root"

# run the stock flow to the final database
echo "logic_flow: running the flow into $work"
start=$(date +%s)
if ! make -C "$flow_home" --no-print-directory \
        DESIGN_CONFIG="$root/flow/encoder/config.mk" WORK_HOME="$work" NUM_CORES="$jobs" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "logic_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "logic_flow: flow done in $(( $(date +%s) - start )) s"

# time each corner alone
for corner in slow fast; do
    echo "logic_flow: timing the $corner corner"
    CORNER="$corner" RESULTS="$results" SDC="$root/flow/encoder/constraint.sdc" \
    LIBERTY="$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$([ "$corner" = slow ] && echo slow_1p08V_125C || echo fast_1p32V_m40C).lib" \
    TECH_LEF="$flow_home/platforms/ihp-sg13g2/lef/sg13g2_tech.lef" \
    CELL_LEF="$flow_home/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef" \
        openroad -exit -no_init -threads 1 "$root/flow/encoder/sta.tcl" > "$work/timing_$corner.rpt" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.rpt" >&2; echo "logic_flow: timing at $corner failed" >&2; exit 1; }
done

# report the figures
python3 "$root/scripts/flow_report.py" --reports "$reports" --logs "$logs" --timing "$work"
