#!/usr/bin/env bash
# SAR logic through the kit's stock OpenROAD flow at 120 MHz: DESIGN=sar_logic
# into build/flow, DESIGN=sar_logic_dual into build/flow_dual
set -euo pipefail
cd "$(dirname "$0")/.."
design=${DESIGN:-sar_logic}
case $design in
    sar_logic) run=build/flow ;;
    sar_logic_dual) run=build/flow_dual ;;
    *) echo "flow: no design $design" >&2; exit 1 ;;
esac
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
python=${PYTHON:-python3}
sources="$PWD/rtl/sar_sequencer.sv $PWD/rtl/sar_register.sv $PWD/rtl/$design.sv"
outputs=$("$python" scripts/flow_figures.py ports "$design" outputs)
comparators=$("$python" scripts/flow_figures.py ports "$design" comparators)

rm -rf "$run"
mkdir -p "$run/reports"
cp "constraints/$design.sdc" "$run/$design.sdc"

# Routing tracks on the cells' grid, 0.48 um in x and 0.42 um in y, and a
# lighter layer adjustment ('signoff help closing', ihp-sg13g2)
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
done > "$run/make_tracks.tcl"
echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0" >> "$run/make_tracks.tcl"
echo "set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5" > "$run/fastroute.tcl"

# make -C runs in $FLOW_HOME, so every path in the configuration is absolute
cat > "$run/config.mk" << EOF
export DESIGN_NAME = $design
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $sources
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $PWD/$run/$design.sdc
export SAR_LOGIC_SDC = $PWD/$run/$design.sdc

# Both Liberty corners are repaired; synthesis maps at the slow one
export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $lib/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $lib/sg13g2_stdcell_slow_1p08V_125C.lib

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The Liberty's fanout limit of 8 binds the clock tree too. buf_8 in place of
# the default buf_4, with the denser core above, cut the tree's latency at the
# slow corner from 0.44 to 0.36 ns, which the DAC controls' 0.8 ns clock to
# output needs. buf_16 alone gained 16 ps more for a quarter more power.
# scripts/flow_post_cts.tcl then removes the tree's root, which leaves 0.17 ns.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $PWD/scripts/flow_post_cts.tcl

# No port buffers of the flow's own. Timing-driven placement's repair already
# drives every HI, LO and TRK port through a buf_4 or buf_8 for its load in the
# SDC, and a port buffer after the register cost 0.13 ns at the slow corner when
# the outputs were loaded with 20 fF.
export DONT_BUFFER_PORTS = 1

export MAKE_TRACKS = $PWD/$run/make_tracks.tcl
export FASTROUTE_TCL = $PWD/$run/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
EOF

# ORFS runs its steps one after another and must not inherit a parallel make
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" DESIGN_CONFIG="$PWD/$run/config.mk" WORK_HOME="$PWD/$run" NUM_CORES=2 finish \
    > "$run/flow.log" 2>&1 || { tail -n 40 "$run/flow.log" >&2; echo "flow: ORFS failed, see $run/flow.log" >&2; exit 1; }

# Report step: the routed block at each Liberty corner, one corner a session
results=$run/results/ihp-sg13g2/$design/base
for corner in slow typ fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        typ) liberty=sg13g2_stdcell_typ_1p20V_25C.lib ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_CORNER=$corner FLOW_LIBERTY=$lib/$liberty FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
        FLOW_SDC=$run/$design.sdc FLOW_REPORT=$run/reports/sta_$corner.txt FLOW_POWER=$([ $corner = typ ] && echo 1 || echo 0) \
        FLOW_DESIGN=$design FLOW_OUTPUTS="$outputs" FLOW_COMPARATORS="$comparators" \
        openroad -exit -no_splash -no_init scripts/flow_report.tcl > "$run/reports/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$run/reports/sta_$corner.log" >&2; echo "flow: the $corner report failed" >&2; exit 1; }
done
"$python" scripts/flow_figures.py route "$run/logs/ihp-sg13g2/$design/base/5_2_route.json" \
    "$run/reports/ihp-sg13g2/$design/base/5_route_drc.rpt" "$run/reports/route.txt"

# Each corner's delays for the converter's deck, and the logic's power
"$python" scripts/flow_figures.py derive "$run/reports" "$run" "$design"
