#!/bin/sh
# sukha_cal through the stock OpenROAD flow, then timed at both corners
set -u

cd "$(dirname "$0")/.." || exit 2
root=$(pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
TMPDIR=/tmp
export FLOW_HOME PDK_ROOT TMPDIR
unset MAKEFLAGS MAKELEVEL MFLAGS

work=$root/build/flow

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 "$@"
}

# A setting as the flow sees it, so that the corners and paths are read from
# config.mk alone.
setting() {
    value=$(orfs --no-print-directory "print-$1" 2>/dev/null | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on the path"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"

results=$(setting RESULTS_DIR) || exit 1
reports=$(setting REPORTS_DIR) || exit 1
logs=$(setting LOG_DIR) || exit 1
sdc=$(setting SDC_FILE) || exit 1
slow_libs=$(setting SLOW_LIB_FILES) || exit 1
fast_libs=$(setting FAST_LIB_FILES) || exit 1

# fresh run
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# synthesis to the final layout
orfs finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

# slack
CAL_ODB=$results/6_final.odb CAL_SPEF=$results/6_final.spef CAL_SDC=$sdc \
    SLOW_LIB_FILES=$slow_libs FAST_LIB_FILES=$fast_libs \
    openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
    || { tail -n 20 "$work/slack.log" >&2; fail "timing failed, see $work/slack.log"; }
grep '^worst ' "$work/slack.log" >&2
slack=$(grep -E '^slack_ns = -?[0-9.]+$' "$work/slack.log" | tail -n 1)
[ -n "$slack" ] || fail "no slack in $work/slack.log"

# routing violations
[ -f "$reports/5_route_drc.rpt" ] || fail "detailed routing wrote no DRC report"
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
case $violations in
    ''|*[!0-9]*) fail "violation count '$violations' is not a number" ;;
esac

echo "flow and timing took $(( $(date +%s) - start )) s" >&2
echo "$slack"
echo "violations = $violations"
