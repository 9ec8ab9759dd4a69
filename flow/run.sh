#!/usr/bin/env bash
# ============================================================================
# run.sh  Sequencer through the stock OpenROAD flow
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Run folder and tools
# ----------------------------------------------------------------------------

out=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
for tool in make sta; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is missing"
done

# The flow's make runs from the run folder, so that nothing it leaves in its
# working directory lands in the flow's installation.
orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2)

mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

variable() {
  local value
  value=$(cd "$out" && "${orfs[@]}" -s "print-$1" | sed -n "s|^$1: ||p")
  [ -n "$value" ] || fail "the flow does not set $1"
  echo "$value"
}

results=$(variable RESULTS_DIR)
reports=$(variable REPORTS_DIR)
logs=$(variable LOG_DIR)
slow_lib=$(variable SLOW_LIB_FILES)
fast_lib=$(variable FAST_LIB_FILES)

# ----------------------------------------------------------------------------
# Synthesis to detailed routing and the final report
# ----------------------------------------------------------------------------

if ! (cd "$out" && "${orfs[@]}" finish) > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "a step of the flow failed, see $out/flow.log"
fi

for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# ----------------------------------------------------------------------------
# Slack at each corner alone
# ----------------------------------------------------------------------------

for corner in slow fast; do
  lib=$slow_lib
  [ "$corner" = fast ] && lib=$fast_lib
  log="$out/slack_$corner.log"
  if ! AROSH_CORNER=$corner AROSH_LIB=$lib AROSH_SDC="$root/flow/arosh_seq.sdc" \
       AROSH_NETLIST="$results/6_final.v" AROSH_SPEF="$results/6_final.spef" \
       sta -no_init -no_splash -exit flow/slack.tcl > "$log" 2>&1; then
    cat "$log" >&2
    fail "timing at the $corner corner failed"
  fi
  for figure in setup hold; do
    line=$(grep -E "^${figure}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log") ||
      fail "no $figure slack in $log"
    echo "$line"
  done
done

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

bash flow/route_violations.sh "$reports/5_route_drc.rpt" "$logs/5_2_route.log"

# CPU time of the whole run, all processes together
times > "$out/times.txt"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow: %.1f core-minutes\n", (user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]) / 60
}' "$out/times.txt" >&2
