#!/usr/bin/env bash
# SIBRA controller through the OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
top="${1:-sibra_ctrl}"
threads="${FLOW_THREADS:-2}"
derate_pct=5

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

test $# -le 1 || fail "usage: run_flow.sh [sibra_ctrl | sibra64_ctrl]"

# Choose the design, its RTL and its own work folder
# Each design has a folder of its own, so the flows of both macros can run side by side.
case "$top" in
  sibra_ctrl)
    work="$root/build/flow"
    sources=("$root/rtl/sibra_ctrl.sv")
    ;;
  sibra64_ctrl)
    work="$root/build/flow-sibra64"
    sources=("$root/rtl/sibra_ctrl.sv" "$root/rtl/sibra64_ctrl.sv")
    ;;
  *)
    fail "unknown design '$top', expected sibra_ctrl or sibra64_ctrl"
    ;;
esac
design="$work/design"

# Check the tools and the flow
test -n "${FLOW_HOME:-}" || fail "FLOW_HOME is not set"
test -f "$FLOW_HOME/Makefile" || fail "no OpenROAD flow Makefile under $FLOW_HOME"
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
for source in "${sources[@]}" "$root/flow/$top.sdc"; do
  test -f "$source" || fail "${source#"$root"/} is missing"
done

# Start from an empty work folder with this run's copy of the flow settings
echo "run_flow: design $top, work folder $work"
rm -rf "$work"
mkdir -p "$design"
cp "$root"/flow/config.mk "$root/flow/$top.sdc" "$root"/flow/make_tracks.tcl \
   "$root"/flow/fastroute.tcl "$root"/flow/fill.tcl "$design"/

# Run the stock flow from synthesis to the final report
echo "run_flow: synthesis, floorplan, placement, clock tree, routing and final report on $threads threads"
export SIBRA_ROOT="$root" FLOW_DESIGN_DIR="$design" SIBRA_DESIGN="$top" SIBRA_SOURCES="${sources[*]}"
if ! make --no-print-directory -C "$work" --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# Check that the flow left its results
results="$work/results/ihp-sg13g2/$top/base"
reports="$work/reports/ihp-sg13g2/$top/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  test -f "$file" || fail "the flow left no $file"
done

# Show the time of each step
awk '/^Log +Elapsed/ { table = "" } { table = table $0 "\n" } /^Total +[0-9]/ { last = table } END { printf "%s", last }' "$work/flow.log"

# Read one "name = number" line of a log
figure() {
  local name="$1" log="$2" value
  value="$(sed -n "s/^$name = \(-\?[0-9][0-9.eE+-]*\)\$/\1/p" "$log" | tail -n 1)"
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure $name in $log"
  echo "$value"
}

# Run one OpenROAD session on one thread
session() {
  local script="$1" log="$2"
  openroad -no_init -no_splash -threads 1 -exit "$script" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "$script failed, see $log"; }
}
export FLOW_RESULTS="$results" FLOW_REPORTS="$reports" FLOW_SDC="$design/$top.sdc" DERATE_PCT="$derate_pct"

# Count DRC markers, antenna violations and placement failures of the final layout
echo "run_flow: layout checks"
session "$root/flow/final_checks.tcl" "$work/final_checks.log"
drc="$(figure drc_markers "$work/final_checks.log")"
reported="$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)"
[ "$reported" -le "$drc" ] || drc="$reported"
antennas="$(figure antenna_violations "$work/final_checks.log")"
placement="$(figure placement_failures "$work/final_checks.log")"
echo "run_flow: $drc DRC markers, $antennas antenna violations, $placement placement failures"

# Time the routed design with one corner's Liberty at a time, the files that the flow read
declare -A setup hold derate
for corner in slow fast; do
  CORNER_LIBS="$(sed -n "s/^read_liberty -corner $corner //p" "$work/logs/ihp-sg13g2/$top/base/6_report.log" | tr '\n' ' ' | sed 's/ $//')"
  test -n "$CORNER_LIBS" || fail "the final report read no Liberty at $corner"
  export CORNER_LIBS
  echo "run_flow: timing at $corner ($CORNER_LIBS), derate $derate_pct %"
  session "$root/flow/final_timing.tcl" "$work/timing_$corner.log"
  setup[$corner]="$(figure setup_slack_ns "$work/timing_$corner.log")"
  hold[$corner]="$(figure hold_slack_ns "$work/timing_$corner.log")"
  derate[$corner]="$(figure derate_pct "$work/timing_$corner.log")"
done

# Sum the CPU time of every tool that ran, then print the figures
times > "$work/times.txt"
cpu="$(tail -n 1 "$work/times.txt" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.1f", total }')"
echo "run_flow: $cpu s of CPU in all"
echo "violations = $((drc + antennas + placement))"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "derate_pct = $(awk -v a="${derate[slow]}" -v b="${derate[fast]}" 'BEGIN { print (a < b) ? a : b }')"
