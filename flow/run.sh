#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then STA at each corner alone
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${NUM_CORES:-2}
mkdir -p "$work"

# start clean, because the flow's Makefile skips steps it thinks are done
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta"

# The flow is run from its work folder because some steps write beside themselves
# and $FLOW_HOME is read-only.
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$cores" finish

# corner STA on the routed block
results=$work/results/sky130hd/stivra_seq/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work/sta"
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
    STA_REPORT=$work/sta/$corner.rpt openroad -no_init -exit "$root/flow/corner_sta.tcl" \
    > "$work/sta/$corner.log" 2>&1
done
