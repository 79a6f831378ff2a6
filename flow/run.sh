#!/usr/bin/env bash
# The logic through OpenROAD-flow-scripts on sky130hd, then timed one corner at a time on its extracted wires.
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
flow=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
cores=2

# FLOW
# Every run starts from an empty work folder, since the flow's make would reuse an old stage.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores finish

# TIMING
# The kit's Liberty corners with the wire rules that signoff pairs them with: max RC at slow, min RC at fast.
results=$work/results/sky130hd/dryss_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for pair in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min typical:tt_025C_1v80:nom; do
  IFS=: read -r corner lib rc <<< "$pair"
  echo "timing: $corner corner, $lib with $rc wires"
  TIMING_CORNER=$corner TIMING_LIB=$liberty$lib.lib TIMING_RULES=$rules.$rc.calibre \
  TIMING_ODB=$results/6_final.odb TIMING_SDC=$flow/dryss_logic.sdc TIMING_SPEF=$work/timing/$corner.spef \
  TIMING_ANTENNAS=$work/timing/antennas.rpt \
    openroad -no_init -no_splash -threads $cores -exit "$flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 \
    || { echo "timing at the $corner corner failed, see $work/timing/$corner.log"; exit 1; }
done
