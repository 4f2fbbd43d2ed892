#!/usr/bin/env bash
# usage: flow/run.sh [--synth] OUTDIR
set -euo pipefail

synth_only=0
if [ $# -eq 2 ] && [ "$1" = --synth ]; then
    synth_only=1
    shift
fi
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh [--synth] OUTDIR" >&2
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
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/repair"

results=$out/results/ihp-sg13g2/levee_strobe/base
reports=$out/reports/ihp-sg13g2/levee_strobe/base
openroad=$(setting OPENROAD_EXE)
threads=$(setting NUM_CORES)

# Synthesis alone ends with the netlist of 1_synth.odb, which holds the divider buffers of
# flow/synthesis.tcl that 1_2_yosys.v lacks.
if [ $synth_only -eq 1 ]; then
    "${flow[@]}" synth > "$out/flow.log" 2>&1 || failed "the flow's synthesis" "$out/flow.log"
    ODB_FILE=$results/1_synth.odb VERILOG_FILE=$results/1_synth.v \
        "$openroad" -exit -no_init -no_splash "$(setting SCRIPTS_DIR)/write_verilog.tcl" \
        > "$out/write_verilog.log" 2>&1 || failed "writing the synthesised netlist" "$out/write_verilog.log"
    [ -s "$results/1_synth.v" ] || failed "writing the synthesised netlist" "$out/write_verilog.log"
    echo "flow/run.sh: synthesised logic in $results/1_synth.v"
    exit 0
fi

"${flow[@]}" cts > "$out/flow.log" 2>&1 || failed "the flow up to the clock tree" "$out/flow.log"

# Timing after the tree is repaired one corner at a time, since the stock repair sees both
# corners in one session. The result takes the place of the stage's 4_cts.odb, which the rest of
# the flow reads.
mkdir -p "$out/repair"
repair=(env LEVEE_SDC="$root/flow/constraint.sdc"
    PLATFORM_DIR="$(setting PLATFORM_DIR)"
    DONT_USE_CELLS="$(setting DONT_USE_CELLS)"
    CELL_PAD_IN_SITES_DETAIL_PLACEMENT="$(setting CELL_PAD_IN_SITES_DETAIL_PLACEMENT)"
    SETUP_SLACK_MARGIN="$(setting SETUP_SLACK_MARGIN)"
    HOLD_SLACK_MARGIN="$(setting HOLD_SLACK_MARGIN)"
    TNS_END_PERCENT="$(setting TNS_END_PERCENT)")
slow_liberty=$(setting SLOW_LIB_FILES)
fast_liberty=$(setting FAST_LIB_FILES)
# The corners take turns until passes at both, one after the other, find no violation. Every
# pass repairs toward the margins.
input=$results/4_1_cts.odb
clean=0
for pass in 1 2 3 4 5 6 7 8; do
    corner=$([ $((pass % 2)) -eq 1 ] && echo slow || echo fast)
    liberty=${corner}_liberty
    output=$out/repair/${pass}_$corner.odb
    log=$out/repair/${pass}_$corner.log
    "${repair[@]}" LEVEE_CORNER=$corner LEVEE_LIBERTY="${!liberty}" LEVEE_INPUT="$input" LEVEE_OUTPUT="$output" \
        "$openroad" -exit -no_init -no_splash -threads "$threads" "$root/flow/repair.tcl" \
        > "$log" 2>&1 || failed "the repair at $corner (pass $pass)" "$log"
    [ -s "$output" ] || failed "the repair at $corner (pass $pass)" "$log"
    input=$output
    if grep -q "^no violation before repair" "$log"; then
        clean=$((clean + 1))
    else
        clean=0
    fi
    [ $clean -lt 2 ] || break
done
if [ $clean -lt 2 ]; then
    echo "flow/run.sh: violations were left at one corner or the other after the last repair pass" >&2
fi
cp "$input" "$results/4_cts.odb"

"${flow[@]}" finish >> "$out/flow.log" 2>&1 || failed "the flow" "$out/flow.log"

# each corner timed on its own
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    LEVEE_CORNER=$corner \
    LEVEE_LIBERTY=$(setting "${upper}_LIB_FILES") \
    LEVEE_RESULTS=$results \
    LEVEE_REPORT=$reports/timing_$corner.rpt \
    LEVEE_SDC=$root/flow/constraint.sdc \
        "$openroad" -exit -no_init -no_splash -threads "$threads" "$root/flow/report.tcl" \
        > "$out/timing_$corner.log" 2>&1 || failed "timing at $corner" "$out/timing_$corner.log"
done

echo "flow/run.sh: routed logic and reports in $reports"
