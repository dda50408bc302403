#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  Stock OpenROAD flow of twr_wake
# ----------------------------------------------------------------------
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
stage=ihp-sg13g2/twr_wake/base

# An outer make must not hand its variables to the flow's.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# ---------------------------------------------------------------- flow
"${orfs[@]}" finish
"${orfs[@]}" run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM=7_corner_slack

# ---------------------------------------------------------------- DRC
# The flow's own KLayout deck, with its chip-level density rules off. The
# block sits inside the macro, and density is judged on the chip, as it is
# for the drawn core. The flow's `make drc` can't pass that switch.
klayout -b -rd in_gds="$work/results/$stage/6_final.gds" \
  -rd report_file="$work/reports/$stage/7_drc.lyrdb" \
  -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  > "$work/logs/$stage/7_drc.log" 2>&1

# ---------------------------------------------------------------- CPU time
# user and system seconds of every step above
times > "$work/times"
tail -n 1 "$work/times" | awk '{print "cpu " $0}' > "$work/cpu_time"
rm "$work/times"
