#!/bin/sh
# DAWRA port flow

set -eu

# Resolve the folders
if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_FOLDER" >&2
    exit 2
fi
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
results=$out/results/ihp-sg13g2/dawra_port/base
logs=$out/logs/ihp-sg13g2/dawra_port/base
reports=$out/reports/ihp-sg13g2/dawra_port/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "run: $*" >&2
    exit 1
}

# Start from an empty folder, so that make reruns every stage
[ -z "$(ls -A "$out")" ] || fail "$out is not empty"

# Run the stock flow through routing, filler and final extraction
# Make runs in the output folder, so that any file a tool drops in its
# working folder lands there too.
echo "run: flow in $out (log flow.log)" >&2
start=$(date +%s)
(cd "$out" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/dawra_port/config.mk" WORK_HOME="$out" NUM_CORES=2 \
    > "$out/flow.log" 2>&1) || fail "flow failed, see $out/flow.log"
echo "run: flow took $(( $(date +%s) - start )) s" >&2

# Time each corner in its own session
for corner in slow fast; do
    echo "run: timing at the $corner corner" >&2
    case $corner in
        slow) corner_lib=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) corner_lib=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER_LIB=$corner_lib RESULTS_DIR=$results openroad -no_init -no_splash -exit \
        "$here/dawra_port/slack.tcl" > "$out/timing_$corner.log" 2>&1 \
        || fail "timing at $corner failed, see $out/timing_$corner.log"
done

# Check that every copy of every register is kept
count() {
    sed -n "s/^$1 \([0-9][0-9]*\)$/\1/p" "$out/timing_slow.log"
}
registers=$(count registers)
rising=$(count rising)
falling=$(count falling)
echo "run: flip-flops ${registers:-none}, rising ${rising:-none}, falling ${falling:-none}" >&2
[ "$registers" = 186 ] && [ "$rising" = 120 ] && [ "$falling" = 66 ] \
    || fail "expected 186 flip-flops, 120 rising and 66 falling"

# Take the worst slack over both corners
slack() {
    sed -n "s/^worst slack $1 \([-0-9.][0-9.]*\)$/\1/p" "$out/timing_$2.log"
}
smaller() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}
for corner in slow fast; do
    [ -n "$(slack max $corner)" ] && [ -n "$(slack min $corner)" ] \
        || fail "no slack in timing_$corner.log"
    echo "run: $corner corner setup $(slack max $corner) ns, hold $(slack min $corner) ns" >&2
done
setup=$(smaller "$(slack max slow)" "$(slack max fast)")
hold=$(smaller "$(slack min slow)" "$(slack min fast)")

# Read the derate back from the final constraints
derate=$(awk '
    $1 == "set_timing_derate" && $2 == "-early" { early[$NF] = 1 }
    $1 == "set_timing_derate" && $2 == "-late" { late[$NF] = 1 }
    END {
        for (e in early) { n_early++; low = e }
        for (l in late) { n_late++; high = l }
        gap = (high - 1) - (1 - low)
        if (n_early != 1 || n_late != 1 || gap * gap > 1e-12)
            exit 1
        printf "%g\n", (high - 1) * 100
    }' "$results/6_final.sdc") || fail "no single symmetric derate in 6_final.sdc"

# Count the violations of the final detailed route
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
grep -q 'DRT-0198' "$route_log" || fail "detailed routing did not complete"
[ -f "$drc_report" ] || fail "no routing DRC report"
violations=$(sed -n 's/.*DRT-0199].*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in 5_2_route.log"
listed=$(grep -c '^violation type' "$drc_report" || true)
[ "$listed" = "$violations" ] || fail "5_route_drc.rpt lists $listed violations, the log $violations"

# Print the figures
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_percent = $derate"
echo "route_violations = $violations"
echo "run: done in $(( $(date +%s) - start )) s" >&2
