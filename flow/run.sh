#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2 SYNTH_SCRIPT="$work/synth.tcl")

# Start from an empty work folder
rm -rf "$work"/{logs,objects,reports,results,home,tmp,runtime,flow.log}
mkdir -p "$work"/{home,tmp,runtime}
chmod 700 "$work/runtime"

# Run ABC as a new process for each call, through a wrapper. Yosys otherwise keeps one
# ABC process and talks to it through pipes, and under signoff's load the two
# deadlocked, each waiting for the other, at the first ABC pass.
sed -e "s|^\( *\)abc -dff |\1abc -exe $root/flow/abc.sh -dff |" \
    -e "s|log_cmd abc {\*}\$abc_args|log_cmd abc -exe $root/flow/abc.sh {*}\$abc_args|" \
    "$FLOW_HOME/scripts/synth.tcl" > "$work/synth.tcl"
if [ "$(grep -c -- "-exe $root/flow/abc.sh" "$work/synth.tcl")" != 2 ]; then
  echo "flow: the stock synthesis script no longer has the two ABC calls to redirect" >&2
  exit 1
fi

# Keep the tools' settings and scratch files in the work folder
export HOME="$work/home" TMPDIR="$work/tmp" XDG_RUNTIME_DIR="$work/runtime"

# Run the flow from synthesis to the final report, with its stage names as progress
# The flow's lvs target is never run, because it fails as installed.
log="$work/flow.log"
echo "flow: ORFS in $work, log in $log"
if ! "${orfs[@]}" < /dev/null 2>&1 | tee "$log" | sed -un 's/^Running \(.*\)\.tcl, stage \(.*\)/flow: \2 (\1)/p'; then
  tail -n 40 "$log"
  echo "flow: ORFS failed, see $log" >&2
  exit 1
fi

# Simulate normal refresh on the routed netlist, for the activities of the power estimate
# The kit's functional cell models give each flip-flop a delay of 1 ns and every
# gate none, so the clock tree's buffers cause no race in the simulation.
echo "flow: activity"
results="$work/results/sky130hd/sequencer/base"
reports="$work/reports/sky130hd/sequencer/base"
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
rm -f "$reports/refresh.vcd"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity -o "$work/activity.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" \
    "$root/rtl/bench/stand_in.sv" "$root/flow/activity.sv" >> "$log" 2>&1; then
  tail -n 20 "$log"
  echo "flow: the routed netlist did not compile for simulation, see $log" >&2
  exit 1
fi
vvp -n "$work/activity.vvp" +vcd="$reports/refresh.vcd" < /dev/null > "$work/activity.log" 2>&1 || true
cat "$work/activity.log" >> "$log"
grep "^activity:" "$work/activity.log"
if ! grep -q "^activity: .* frames and .* pump pulses recorded" "$work/activity.log" \
    || grep -q -e "did not run" -e "not on" "$work/activity.log" || [ ! -s "$reports/refresh.vcd" ]; then
  echo "flow: the refresh simulation of the routed netlist failed, see $work/activity.log" >&2
  exit 1
fi

# Time the routed design at both corners and estimate its power
echo "flow: report"
figures="$reports/figures.txt"
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_figures \
    < /dev/null >> "$log" 2>&1 || [ ! -s "$figures" ]; then
  tail -n 40 "$log"
  echo "flow: the report failed, see $log" >&2
  exit 1
fi
grep -E "^(slow|fast|typical) corner|^standard cells|^power|^vcd|^clock gate" \
  "$work/logs/sky130hd/sequencer/base/7_figures.log"
echo "flow: done in $work"
