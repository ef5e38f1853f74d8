#!/usr/bin/env bash
# Sequencer build for d_cosim
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/cosim"
rm -rf "$out"
mkdir -p "$out"

# Verilator in place of Icarus: d_cosim steps the co-simulator at every accepted analog time
# point, and through Icarus that cost the rf chain about 40 % more CPU time than the bridges alone.
# ngspice's vlnggen script takes only .v names, so the sources are copied under them.
cp "$root/rtl/sequencer.sv" "$out/sequencer.v"
cp "$root/rtl/sequencer_cosim.sv" "$out/sequencer_cosim.v"

# Compile into a shared library that d_cosim loads
echo "building $out/sequencer.so"
(cd "$out" && ngspice vlnggen -- --top-module sequencer_cosim -Wall sequencer.v sequencer_cosim.v > vlnggen.log 2>&1) || {
  cat "$out/vlnggen.log"; exit 1; }
if [ ! -f "$out/sequencer.so" ]; then
  cat "$out/vlnggen.log"
  echo "vlnggen wrote no $out/sequencer.so"
  exit 1
fi
