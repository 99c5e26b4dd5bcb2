#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-${SIGNOFF_DIR:-$root/build/flow}}")
: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow (its flow folder)}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDKs}"
export SEQUENCER_ROOT=$root TMPDIR=/tmp NUM_CORES=${NUM_CORES:-1}

# Run the stock flow to the routed and filled layout
echo "flow: running the stock flow in $work"
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
results=$work/results/sky130hd/sequencer/base

# Time the routed layout at each library corner
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
  name=${corner%%:*}
  echo "flow: timing the routed layout at the $name corner"
  CORNER_NAME=$name CORNER_LIB=$lib_dir/${corner#*:}.lib FINAL_ODB=$results/6_final.odb \
    FINAL_SPEF=$results/6_final.spef SEQUENCER_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -no_splash "$root/flow/sta.tcl" > "$work/sta_$name.rpt" 2>&1 || {
      tail -n 20 "$work/sta_$name.rpt" >&2
      echo "flow: OpenSTA failed at the $name corner" >&2
      exit 1
    }
done

# Check the antenna rule on the routed layout
echo "flow: checking antennas on the routed layout"
FINAL_ODB=$results/6_final.odb openroad -exit -no_init -no_splash "$root/flow/antenna.tcl" \
  > "$work/antenna.rpt" 2>&1 || {
    tail -n 20 "$work/antenna.rpt" >&2
    echo "flow: the antenna check failed" >&2
    exit 1
  }

# Read the figures from the reports
python3 "$root/scripts/flow_report.py" --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
  --route "$work/logs/sky130hd/sequencer/base/5_2_route.log" --antenna "$work/antenna.rpt"
