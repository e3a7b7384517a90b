#!/usr/bin/env bash
# run from the project root: bash scripts/flow.sh
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# place and route from scratch
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1 \
  || fail "the flow failed, see $work/flow.log"
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "$results/$file is missing"
done

# antenna check of the routed block
cat > "$work/antenna.tcl" <<TCL
read_db $results/6_final.odb
check_antennas -report_file $work/antenna.rpt
exit
TCL
openroad -exit -no_init "$work/antenna.tcl" > "$work/antenna.log" 2>&1 || fail "antenna check failed, see $work/antenna.log"
antenna=$(python3 scripts/flow_reports.py antenna "$work/antenna.log") || fail "no antenna count"

# the router writes one 'violation type' entry for each remaining violation
drc=$(python3 scripts/flow_reports.py drc "$reports/5_route_drc.rpt") || fail "no route violation count"

# worst setup and hold at each corner alone, derates from the SDC
slack() {
  local corner=$1 lib=$2
  cat > "$work/sta_$corner.tcl" <<TCL
read_liberty $lib_dir/$lib
read_verilog $results/6_final.v
link_design sequencer
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
exit
TCL
  sta -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/sta_$corner.log"
  python3 scripts/flow_reports.py slack "$work/sta_$corner.log" || fail "no slack at the $corner corner"
}
slow=$(slack slow sky130_fd_sc_hd__ss_n40C_1v60.lib)
fast=$(slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib)

echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
