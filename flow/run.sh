#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc can hang with a long TMPDIR when TERM is unset or dumb, as in CI
export TMPDIR=/tmp

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

fail() {
    echo "sar_flow: $1" >&2
    [ -n "${2:-}" ] && tail -n 40 "$2" >&2
    exit 1
}

setting() {
    (cd "$work" && "${orfs[@]}" -s "print-$1") | sed -n "s/^$1: //p"
}

# FLOW
# make runs in the work folder because OpenRCX leaves scratch files in the
# current directory. Old results of a run by hand are cleared first, so that
# make never takes a stale step for done.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
(cd "$work" && "${orfs[@]}") > "$work/flow.log" 2>&1 \
    || fail "the flow failed, see $work/flow.log" "$work/flow.log"

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "missing $file"
done

# TIMING AT EACH CORNER
# One Liberty corner is loaded at a time, on the routed database with the
# flow's OpenRCX parasitics and the source SDC, derates included.
setup=""
hold=""
for corner in slow fast; do
    upper=$(echo "$corner" | tr '[:lower:]' '[:upper:]')
    log="$work/slack_$corner.log"
    SAR_CORNER=$corner \
    SAR_LIBS=$(setting "${upper}_LIB_FILES") \
    SAR_ODB="$results/6_final.odb" \
    SAR_SPEF="$results/6_final.spef" \
    SAR_SDC="$flow_dir/constraint.sdc" \
    SAR_REPORT="$work/timing_$corner.rpt" \
        openroad -no_init -no_splash -threads 2 -exit "$flow_dir/slack.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner failed" "$log"
    corner_setup=$(awk -v c="$corner" '$1 == "SLACK" && $2 == c && $3 == "setup" {print $4}' "$log")
    corner_hold=$(awk -v c="$corner" '$1 == "SLACK" && $2 == c && $3 == "hold" {print $4}' "$log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack in $log" "$log"
    setup="$setup $corner_setup"
    hold="$hold $corner_hold"
done

# ROUTING VIOLATIONS
# The detailed router's metric is the count, and its report must agree.
metrics="$logs/5_2_route.json"
[ -s "$metrics" ] || fail "missing $metrics"
violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(value)
' "$metrics") || fail "can't read the violation count from $metrics"
drc_report="$reports/5_route_drc.rpt"
[ -f "$drc_report" ] || fail "missing $drc_report"
listed=$(grep -c "violation type" "$drc_report" || true)
[ "$listed" -eq "$violations" ] \
    || fail "$drc_report lists $listed violations against $violations in $metrics"

# FIGURES
worst() { printf '%s\n' $1 | sort -g | head -n 1; }
echo "setup_slack_ns = $(worst "$setup")"
echo "hold_slack_ns = $(worst "$hold")"
echo "route_violations = $violations"
