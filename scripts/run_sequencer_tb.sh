#!/usr/bin/env bash
# Sequencer bench run
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
build="$root/build/sequencer_tb"
routed="$root/build/routed/sequencer.v"
models="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$build"

fail() {
  echo "sequencer bench: $*" >&2
  exit 1
}

# Check the routed netlist and the kit's cell models
[ -f "$routed" ] || fail "no routed netlist build/routed/sequencer.v, run make routed"
for model in sg13g2_stdcell.v sg13g2_udp.v; do
  [ -f "$models/$model" ] || fail "no cell model $models/$model"
done

total_failures=0
total_unknown=0

# Build and run the bench on one netlist
run_bench() {
  local name="$1"
  shift
  local log="$build/sequencer_tb_$name.log"
  local messages="$build/sequencer_tb_${name}_build.log"

  echo "building sequencer bench on the $name netlist"
  iverilog -g2012 -Wall -o "$build/sequencer_tb_$name.vvp" "$@" "$root/tb/sequencer_tb.sv" > "$messages" 2>&1 \
    || { cat "$messages" >&2; fail "$name netlist does not compile"; }

  # Icarus cannot read the kit's ifnone edge paths. It simulates no specify block
  # without -gspecify, so those messages are counted rather than printed.
  grep -v "sorry: ifnone with an edge-sensitive path is not supported" "$messages" || true
  local skipped
  skipped="$(grep -c "sorry: ifnone" "$messages" || true)"
  [ "$skipped" -eq 0 ] || echo "iverilog: $skipped ifnone specify paths of the cell models skipped"

  echo "running sequencer bench on the $name netlist"
  vvp -n "$build/sequencer_tb_$name.vvp" > "$log" 2>&1 || { cat "$log"; fail "$name simulation failed"; }
  grep -v -E "^(failures|unknown_outputs) = " "$log" || true

  # Fail unless the bench reached its figures
  local failures unknown
  failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")"
  unknown="$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")"
  [ -n "$failures" ] && [ -n "$unknown" ] || fail "bench on the $name netlist did not finish"
  if grep -q "ERROR" "$log"; then
    fail "bench on the $name netlist hit a simulator error"
  fi
  echo "$name netlist: $failures failures, $unknown unknown outputs"
  total_failures=$((total_failures + failures))
  total_unknown=$((total_unknown + unknown))
}

run_bench rtl "$root/rtl/sequencer.sv"

# Read the routed netlist after the models, so that it takes their timescale
run_bench routed "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" "$routed"

# Print the figures, summed over both netlists
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
