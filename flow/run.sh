#!/usr/bin/env bash
# usage: flow/run.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTDIR" >&2
    exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
flow=(make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out")

setting() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

failed() {
    echo "flow/run.sh: $1 failed, see $2" >&2
    tail -n 30 "$2" >&2
    exit 1
}

# Every run starts clean, because the flow's make rules do not follow the hooks or the
# constraints.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

"${flow[@]}" finish > "$out/flow.log" 2>&1 || failed "the flow" "$out/flow.log"

results=$out/results/ihp-sg13g2/levee_strobe/base
reports=$out/reports/ihp-sg13g2/levee_strobe/base
openroad=$(setting OPENROAD_EXE)

# each corner timed on its own
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    LEVEE_CORNER=$corner \
    LEVEE_LIBERTY=$(setting "${upper}_LIB_FILES") \
    LEVEE_RESULTS=$results \
    LEVEE_REPORT=$reports/timing_$corner.rpt \
    LEVEE_SDC=$root/flow/constraint.sdc \
        "$openroad" -exit -no_init -no_splash -threads "$(setting NUM_CORES)" "$root/flow/report.tcl" \
        > "$out/timing_$corner.log" 2>&1 || failed "timing at $corner" "$out/timing_$corner.log"
done

echo "flow/run.sh: routed logic and reports in $reports"
