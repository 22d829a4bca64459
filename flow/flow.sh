#!/bin/sh
# The `flow` command bench (signoff/elmtap.toml): the kit's stock OpenROAD flow (ORFS at
# $FLOW_HOME, platform ihp-sg13g2) on the SAR logic, in $SIGNOFF_DIR/flow, then its timing at the
# slow and fast corners with a 5 % derate (flow/flow_sta.tcl). Prints route_violations,
# setup_slack_ns and hold_slack_ns. Exits non-zero when a step fails or a figure is missing.
#
# The netlist is synthesised here from rtl/ with flow/synth.tcl (the one the benches simulate)
# and handed to the flow as SYNTH_NETLIST_FILES; the flow floorplans, places, builds the clock
# tree, repairs and routes it against flow/sar_logic.sdc, up to its final report (6_final.odb and
# the extracted 6_final.spef). No GDS, no fill, no LVS (the flow's `make lvs` fails as installed).
set -eu
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
ROOT=$(pwd)
run=$SIGNOFF_DIR/flow
rm -rf "$run"
mkdir -p "$run/synth"
platform=$FLOW_HOME/platforms/ihp-sg13g2

LOGIC_OUT=$run/synth yosys -q -l "$run/synth/synth.log" -c flow/synth.tcl

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a global
# routing adjustment of 0.3: the platform's own tracks miss the grid (signoff help closing).
cat > "$run/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$run/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL
# After the tree: the SDC again with the tree's latencies, then the timing repair (the flow's own
# repair after CTS is skipped, SKIP_CTS_REPAIR_TIMING).
cat > "$run/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(ELMTAP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
TCL

cat > "$run/config.mk" <<MK
export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2
export SYNTH_NETLIST_FILES = $run/synth/sar_logic.v
export SDC_FILE = $ROOT/flow/sar_logic.sdc
export ELMTAP_SDC = $ROOT/flow/sar_logic.sdc
# repaired at the slow and the fast corner, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# the Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $run/post_cts.tcl
export MAKE_TRACKS = $run/make_tracks.tcl
export FASTROUTE_TCL = $run/fastroute.tcl
export SKIP_REPORT_METRICS = 1
# two cores, as CI gives each run
export NUM_CORES = 2
MK

cd "$run"
# the final report writes 6_final.odb and 6_final.spef; the GDS stream is not needed here
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" WORK_HOME="$run" \
    "$run/logs/ihp-sg13g2/sar_logic/base/6_report.log" > "$run/flow.log" 2>&1 \
    || { tail -40 "$run/flow.log" >&2; echo "the stock flow failed (log: $run/flow.log)" >&2; exit 1; }
cd "$ROOT"

results=$run/results/ihp-sg13g2/sar_logic/base
drc=$run/reports/ihp-sg13g2/sar_logic/base/5_route_drc.rpt
for f in "$results/6_final.odb" "$results/6_final.spef" "$drc"; do
    test -f "$f" || { echo "the flow left no $f" >&2; exit 1; }
done
# the detailed router's last count, from its log
violations=$(grep -h "Number of violations" "$run/logs/ihp-sg13g2/sar_logic/base/5_2_route.log" | tail -1 \
    | sed -n 's/.*Number of violations = *\([0-9][0-9]*\).*/\1/p')
test -n "$violations" || { echo "no violation count in the router's log" >&2; exit 1; }
echo "route_violations = $violations"

reports=$run/timing
mkdir -p "$reports"
FLOW_RESULTS=$results FLOW_REPORTS=$reports SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ELMTAP_SDC=$ROOT/flow/sar_logic.sdc \
    openroad -exit -no_init -threads 2 flow/flow_sta.tcl > "$run/sta.log" 2>&1 \
    || { tail -20 "$run/sta.log" >&2; echo "timing failed (log: $run/sta.log)" >&2; exit 1; }
grep -q "^timing reports written" "$run/sta.log" || { echo "timing did not finish" >&2; exit 1; }
# a SPEF line that names no net or pin of the design leaves that net's wires out of the timing
if grep -q "STA-16[0-9][0-9]" "$run/sta.log"; then
    grep "STA-16[0-9][0-9]" "$run/sta.log" | head -5 >&2
    echo "parasitics not annotated on every net (log: $run/sta.log)" >&2; exit 1
fi
python3 flow/slack.py "$reports"
