#!/usr/bin/env bash
# Sequencer build for d_cosim
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/cosim"
mkdir -p "$out"

# Compile for libvvp; d_cosim loads the ivlng.vpi module itself at run time
echo "building $out/sequencer.vvp"
iverilog -g2012 -Wall -s sequencer_cosim -o "$out/sequencer.vvp" \
  "$root/rtl/sequencer.sv" "$root/rtl/sequencer_cosim.sv"
