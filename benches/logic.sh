#!/bin/sh
# ============================================================================
# logic.sh  Compiles and runs one sequencer logic bench in Icarus
# ============================================================================
set -u

bench=${1:?usage: logic.sh BENCH}
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

# Compile
iverilog -g2012 -o "$out/$bench.vvp" -s "$bench" \
  "$root/rtl/arosh_seq.sv" "$root/benches/$bench.sv" || {
  echo "logic.sh: $bench does not compile" >&2
  exit 1
}

# Simulate
vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1
status=$?
cat "$out/$bench.log"
if [ "$status" -ne 0 ]; then
  echo "logic.sh: $bench ended with status $status" >&2
  exit 1
fi

# A bench that ends without its figures did not run to its end
if ! grep -q '^checks = [0-9]' "$out/$bench.log"; then
  echo "logic.sh: $bench printed no check count" >&2
  exit 1
fi
