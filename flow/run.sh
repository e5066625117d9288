#!/usr/bin/env bash
# The sequencer (rtl/sequencer.sv) through the kit's stock OpenROAD flow, and its sign-off timing.
#
# Runs, from a clean build/flow/ (git-ignored; flow outputs are never committed):
#   1. ORFS ($FLOW_HOME, platform sky130hd) with flow/config.mk and flow/constraint.sdc:
#      synthesis, floorplan, placement, clock tree, global and detailed routing, finish;
#      the flow repairs at the slow and the fast corner (CORNERS in config.mk).
#   2. openroad with flow/sta.tcl on results/.../6_final.odb, once at each corner:
#      OpenRCX extraction (sky130A's max calibre rules at slow, min at fast), then the SDC
#      with propagated clocks and set_timing_derate -early 0.95 -late 1.05 on cells and nets.
# Prints, each on its own line:
#   route_violations = N  the detailed router's final DRC count (detailedroute__route__drc_errors
#                         of 5_2_route) plus the nets that check_antennas finds on 6_final.odb
#   wns_slow_ns = X       worse of setup and hold slack (recovery, removal too), ns, at
#                         ss_n40C_1v60 with max RC and the 5 % derate
#   wns_fast_ns = Y       the same at ff_100C_1v95 with min RC
# Exits non-zero if any step fails or a figure can't be read. Logs: build/flow/*.log.
# Usage, from anywhere: flow/run.sh   (NUM_CORES, default 2; FLOW_HOME and PDK_ROOT from the machine)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
export NUM_CORES=${NUM_CORES:-2} TMPDIR=/tmp SEQ_ROOT=$root

fail() { echo "run.sh: $*" >&2; exit 1; }

rm -rf "$work" && mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    >flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the flow failed (build/flow/flow.log)"; }

results=$work/results/sky130hd/sequencer/base
odb=$results/6_final.odb
[[ -s $odb ]] || fail "no $odb"

# the detailed router's last DRC count, from the flow's own metrics
drc=$(python3 -c '
import json, sys
v = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
assert isinstance(v, int) and v >= 0, v
print(v)' "$work/logs/sky130hd/sequencer/base/5_2_route.json") || fail "no DRC count in 5_2_route.json"

rules=$PDK_ROOT/sky130A/libs.tech/openlane
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A wns
antennas=
for corner in slow fast; do
    case $corner in
        slow) export SEQ_LIB=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib SEQ_RULES=$rules/rules.openrcx.sky130A.max.calibre ;;
        fast) export SEQ_LIB=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib SEQ_RULES=$rules/rules.openrcx.sky130A.min.calibre ;;
    esac
    export SEQ_ODB=$odb SEQ_SDC=$root/flow/constraint.sdc SEQ_CORNER=$corner SEQ_SPEF=$work/6_final_$corner.spef
    openroad -no_init -exit "$root/flow/sta.tcl" >"sta_$corner.log" 2>&1 \
        || { tail -n 20 "sta_$corner.log" >&2; fail "timing at $corner failed (build/flow/sta_$corner.log)"; }
    wns[$corner]=$(sed -n "s/^wns_${corner}_ns = \(-\?[0-9.]\+\)$/\1/p" "sta_$corner.log")
    [[ -n ${wns[$corner]} ]] || fail "no wns_${corner}_ns in sta_$corner.log"
    a=$(sed -n 's/^antenna_nets = \([0-9]\+\)$/\1/p' "sta_$corner.log")
    [[ -n $a ]] || fail "no antenna count in sta_$corner.log"
    antennas=$a
done

echo "route_violations = $((drc + antennas))"
echo "wns_slow_ns = ${wns[slow]}"
echo "wns_fast_ns = ${wns[fast]}"
