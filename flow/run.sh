#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

# a fresh work folder every run, so that no stage is taken from an older one
rm -rf "$work"
mkdir -p "$work"

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")

"${orfs[@]}" finish

# each corner timed alone on the routed block
for corner in slow fast; do
  TIMING_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/corner_timing.tcl" \
    RUN_LOG_NAME_STEM="6_timing_$corner"
done
