#!/usr/bin/env bash
# Sequencer flow run
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"

# Work in build/flow unless FLOW_WORK names another folder
work="${FLOW_WORK:-build/flow}"
case "$work" in
  /*) ;;
  *) work="$root/$work" ;;
esac
shown="${work#"$root"/}"

cores="${NUM_CORES:-2}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
platform_dir="$flow_home/platforms/ihp-sg13g2"
config="$root/flow/sequencer/config.mk"
results="$work/results/ihp-sg13g2/sequencer/base"
reports="$work/reports/ihp-sg13g2/sequencer/base"
logs="$work/logs/ihp-sg13g2/sequencer/base"
start=$SECONDS

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow step by step
# TMPDIR is kept short because yosys-abc hangs under a long one.
for step in synth floorplan place cts route finish drc; do
  echo "flow: $step on $cores cores"
  if ! (cd "$work" && TMPDIR=/tmp make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" \
      WORK_HOME="$work" NUM_CORES="$cores" "$step") >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "flow step $step failed, log in $shown/flow.log"
  fi
  echo "flow: $step done at $((SECONDS - start)) s"
done

# Time each corner with its own Liberty
declare -A liberty=(
  [slow]="$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
setup=""
hold=""
electrical=0
for corner in slow fast; do
  echo "timing: $corner corner"
  log="$work/timing_$corner.log"
  TIMING_CORNER="$corner" TIMING_LIBERTY="${liberty[$corner]}" TIMING_ODB="$results/6_final.odb" \
    TIMING_SPEF="$results/6_final.spef" TIMING_SDC="$root/flow/sequencer/constraint.sdc" \
    openroad -exit -no_init -no_splash -threads "$cores" "$root/flow/report_timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner failed, log in $shown/timing_$corner.log"
  if sed -n "/^== $corner: check_setup/,/^== /p" "$log" | grep -q -i 'warning'; then
    fail "constraints left open at $corner, see $shown/timing_$corner.log"
  fi
  corner_setup="$(sed -n 's/^worst_setup_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$log")"
  corner_hold="$(sed -n 's/^worst_hold_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$log")"
  corner_electrical="$(sed -n 's/^electrical_violations = \([0-9]*\)$/\1/p' "$log")"
  if [ -z "$corner_setup" ] || [ -z "$corner_hold" ] || [ -z "$corner_electrical" ]; then
    fail "no slack in $shown/timing_$corner.log"
  fi
  echo "timing: $corner setup $corner_setup ns, hold $corner_hold ns, electrical $corner_electrical"
  setup="$(echo $setup $corner_setup | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')"
  hold="$(echo $hold $corner_hold | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')"
  electrical=$((electrical + corner_electrical))
done

# Count the detailed router's markers after its last pass
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"
routing="$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)"
[ -n "$routing" ] || fail "detailed router's count missing from its log"

# Count antenna net and pin violations of the last check after routing
antenna=0
counts="$(sed -n -E 's/.*ANT-000[12]\] Found ([0-9]+) (net|pin) violations\./\1/p' "$logs/5_2_route.log" | tail -n 2)"
[ "$(echo "$counts" | grep -c .)" -eq 2 ] || fail "antenna counts missing from the routing log"
for count in $counts; do
  antenna=$((antenna + count))
done

# Count KLayout markers outside the global density and coverage rules
[ -f "$reports/6_drc.lyrdb" ] || fail "no KLayout DRC database"
drc_counts="$(python3 - "$reports/6_drc.lyrdb" <<'PY'
import re
import sys

text = open(sys.argv[1]).read()
descriptions = dict(re.findall(r"<name>'?(.*?)'?</name>\s*<description>(.*?)</description>", text))
kept = dropped = 0
for item in re.findall(r"<item>.*?</item>", text, re.S):
    category = re.search(r"<category>'?(.*?)'?</category>", item).group(1)
    if re.search(r"density|coverage ratio", descriptions[category]):
        dropped += 1
    else:
        kept += 1
print(kept, dropped)
PY
)"
read -r klayout density <<< "$drc_counts"
[ -n "$klayout" ] && [ -n "$density" ] || fail "KLayout DRC database unreadable"
echo "drc: router $routing, antenna $antenna, klayout $klayout, electrical $electrical"
echo "drc: $density global density markers left to the chip's fill, not counted"
echo "flow: finished in $((SECONDS - start)) s"

# Print the figures
# violations adds the detailed router's markers, antenna net and pin violations after routing, KLayout
# markers of the final GDS and slew, capacitance and fanout violations at both corners. KLayout's global
# density and coverage rules judge a whole die, so they are left to the chip's fill and printed apart.
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((routing + antenna + klayout + electrical))"
