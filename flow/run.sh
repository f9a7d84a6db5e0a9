#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
export PATH=/usr/local/bin:/usr/bin:$PATH
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$root/build/flow
results=$work/orfs/results/ihp-sg13g2/pll_logic/base
activity=$work/activity

# ORFS skips stages whose results look newer than their inputs, so every run starts empty
rm -rf "$work/orfs" "$activity"
mkdir -p "$activity"

# synthesis to a routed block
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES="${FLOW_THREADS:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

# activity in LOCKED
python3 -m fabclk.logic_bench --out "$activity" --stimulus "$activity/stimulus.txt"
iverilog -g2012 -s pll_logic_replay -o "$activity/replay.vvp" flow/replay.sv "$results/6_final.v" \
  "$platform/verilog/sg13g2_stdcell.v" > "$activity/iverilog.log" 2>&1 \
  || { grep -v "sorry: ifnone" "$activity/iverilog.log" | tail -n 20; exit 1; }
vvp -n "$activity/replay.vvp" +stimulus="$activity/stimulus.txt" +vcd="$activity/locked.vcd" \
  > "$activity/replay.log" 2>&1 || { tail -n 20 "$activity/replay.log"; exit 1; }

# power at typical
TYPICAL_LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib RESULTS=$results VCD=$activity/locked.vcd \
  openroad -no_init -exit flow/power.tcl > "$activity/power.log" 2>&1 \
  || { tail -n 20 "$activity/power.log"; exit 1; }

python3 flow/report.py "$work"
