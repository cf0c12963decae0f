#!/usr/bin/env bash
# Violations and slack of the routed sequencer
# Usage: figures.sh LOG_DIR REPORTS_DIR TIMING_LOG
set -euo pipefail

logs=$1
reports=$2
timing=$3

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Count the violations
[ -f "$logs/5_2_route.log" ] || fail "missing $logs/5_2_route.log"
route_violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$route_violations" ] || fail "no violation count in $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
reported=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$reported" -eq "$route_violations" ] \
    || fail "$reported violations in $reports/5_route_drc.rpt against $route_violations in the route log"
antenna_violations=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$antenna_violations" ] || fail "no antenna count in $logs/5_2_route.log"
[ -f "$reports/6_drc_count.rpt" ] || fail "missing $reports/6_drc_count.rpt"
drc_violations=$(cat "$reports/6_drc_count.rpt")
[[ "$drc_violations" =~ ^[0-9]+$ ]] || fail "no DRC count in $reports/6_drc_count.rpt"
echo "flow: $route_violations routing, $antenna_violations antenna and $drc_violations DRC violations"

# Take the worst slack of the four checks
[ -f "$timing" ] || fail "missing $timing"
slacks=()
for corner in slow fast; do
    for check in setup hold; do
        slack=$(sed -n "s/^slack $check $corner = \(-\?[0-9][0-9]*\.[0-9][0-9]*\)$/\1/p" "$timing")
        [ "$(grep -c . <<< "$slack")" -eq 1 ] || fail "no single $check slack at the $corner corner in $timing"
        awk -v slack="$slack" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' \
            || fail "$check slack $slack at the $corner corner has no timed path"
        echo "flow: $check slack at the $corner corner $slack ns"
        slacks+=("$slack")
    done
done
worst=$(printf '%s\n' "${slacks[@]}" | sort -g | head -1)

echo "violations = $((route_violations + antenna_violations + drc_violations))"
echo "slack = $worst"
