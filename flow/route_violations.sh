#!/usr/bin/env bash
# ============================================================================
# route_violations.sh  Violations left by the detailed router
# ============================================================================
set -euo pipefail

fail() {
  echo "route_violations: $*" >&2
  exit 1
}

[ $# -eq 2 ] || fail "usage: route_violations.sh REPORT LOG"
report=$1
log=$2
[ -f "$report" ] || fail "no router report $report"
[ -f "$log" ] || fail "no router log $log"

# The router leaves its report empty when clean, so the count of its last
# iteration in the log must agree with the report.
reported=$(grep -c "violation type:" "$report" || true)
logged=$(sed -nE "s/.*Number of violations = ([0-9]+)\.?$/\1/p" "$log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $log"
grep -q "Complete detail routing" "$log" || fail "the router did not finish in $log"
[ "$reported" -eq "$logged" ] || fail "router report ($reported) and log ($logged) disagree"

echo "route_violations = $reported"
