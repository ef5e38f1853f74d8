#!/usr/bin/env bash
# Sequencer bench run
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
build="$root/build/sequencer_tb"
mkdir -p "$build"

# Build the bench
echo "building sequencer bench"
iverilog -g2012 -Wall -o "$build/sequencer_tb.vvp" "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv"

# Run and keep the log
echo "running sequencer bench"
vvp -n "$build/sequencer_tb.vvp" | tee "$build/sequencer_tb.log"

# Fail unless the bench reached its figures
failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$build/sequencer_tb.log")"
unknown="$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$build/sequencer_tb.log")"
if [ -z "$failures" ] || [ -z "$unknown" ]; then
  echo "sequencer bench did not finish" >&2
  exit 1
fi
if grep -q "ERROR" "$build/sequencer_tb.log"; then
  echo "sequencer bench hit a simulator error" >&2
  exit 1
fi
