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

# Time the routed design at both corners
echo "flow: report"
figures="$work/reports/sky130hd/sequencer/base/figures.txt"
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_figures \
    < /dev/null >> "$log" 2>&1 || [ ! -s "$figures" ]; then
  tail -n 40 "$log"
  echo "flow: the report failed, see $log" >&2
  exit 1
fi
grep -E "^(slow|fast|typical) corner|^standard cells" "$work/logs/sky130hd/sequencer/base/7_figures.log"
echo "flow: done in $work"
