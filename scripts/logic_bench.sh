#!/usr/bin/env bash
# run from the project root: bash scripts/logic_bench.sh
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=build/logic
netlist=build/sequencer/sequencer.v
mkdir -p "$work"

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

# compile and run one bench, then read its single figure
run_bench() {
  local label=$1 top=$2 name=$3
  shift 3
  local log=$work/$label.log
  iverilog -g2012 -s "$top" -o "$work/$label.vvp" "$@" > "$log" 2>&1 \
    || fail "$label does not compile, see $log"
  vvp -n "$work/$label.vvp" >> "$log" 2>&1 || fail "$label failed to run, see $log"
  local lines
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  [ "$lines" = 1 ] || fail "$label printed $lines lines '$name = N', see $log"
  local value
  value=$(sed -nE "s/^$name = ([0-9]+)$/\1/p" "$log")
  echo "logic_bench: $label $name $value" >&2
  result=$value
}

gates=(-DFUNCTIONAL "-DUNIT_DELAY=#1" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$netlist")

# model
run_bench rtl_bench tb_sequencer failures rtl/sequencer.sv rtl/tb_sequencer.sv
failures=$result
run_bench rtl_reset tb_sequencer_reset unknowns rtl/sequencer.sv rtl/tb_sequencer_reset.sv
unknowns=$result

# gate-level netlist with the kit's functional models
TMPDIR=/tmp yosys -q -l "$work/synth.log" -c scripts/synth_sequencer.tcl > /dev/null 2>&1 \
  || fail "synthesis failed, see $work/synth.log"
run_bench gate_bench tb_sequencer failures "${gates[@]}" rtl/tb_sequencer.sv
failures=$((failures + result))
run_bench gate_reset tb_sequencer_reset unknowns "${gates[@]}" rtl/tb_sequencer_reset.sv
unknowns=$((unknowns + result))

echo "failures = $failures"
echo "unknowns = $unknowns"
