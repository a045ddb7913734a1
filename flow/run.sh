#!/usr/bin/env bash
# Control logic through the stock flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
cores="${FLOW_CORES:-2}"

# Check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no OpenROAD flow"; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "flow: PDK_ROOT does not hold sky130A"; exit 1; }
command -v openroad >/dev/null || { echo "flow: openroad is missing"; exit 1; }

# Run the stock flow from a clean folder
# The platform holds the resizer to cells of the same footprint, which left an or3 taking 1 ns at the
# slow corner; it is set free here, on the command line, because the platform's setting overrides the
# design's.
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to routing of dart_ctrl in $work, $cores threads"
start=$SECONDS
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" \
  MATCH_CELL_FOOTPRINT=0 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: the stock flow failed, see $work/flow.log"; exit 1; }
echo "flow: stock flow done in $((SECONDS - start)) s"

# Time the routed design one corner at a time
reports="$work/reports/sky130hd/dart_ctrl/base"
results="$work/results/sky130hd/dart_ctrl/base"
for corner in slow fast; do
  case $corner in
    slow) liberty=sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$liberty" \
  RESULTS="$results" SDC="$root/flow/constraint.sdc" \
  CORNER="$corner" \
    openroad -exit -no_init -no_splash -threads "$cores" "$root/flow/timing.tcl" > "$reports/timing_$corner.rpt" 2>&1 \
    || { tail -n 40 "$reports/timing_$corner.rpt"; echo "flow: timing at the $corner corner failed"; exit 1; }
  echo "flow: timed at the $corner corner, $reports/timing_$corner.rpt"
done
echo "flow: done in $((SECONDS - start)) s"
