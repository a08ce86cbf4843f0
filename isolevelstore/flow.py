"""Flow bench: the sequencer through the OpenROAD flow."""

import json
import math
import os
import signal
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.sh"
STAGE = Path("sky130hd") / "sequencer" / "base"
TIMEOUT_S = 1500

# Anything beyond this is OpenSTA's infinite slack, which means no path was timed.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_figures(path):
    """Return the report's figures, one name and value a line."""
    if not path.is_file():
        raise FlowError(f"no figures file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}:{number}: {fields[0]} is {fields[1]}")
        figures[fields[0]] = value
    return figures


def read_route_violations(path):
    """Return the violations left by detailed routing, from the stage's metrics."""
    if not path.is_file():
        raise FlowError(f"no routing metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count of detailed-route violations")
    return value


def results(reports, logs):
    """Return the bench's figures from the flow's reports and logs."""
    figures = read_figures(reports / "figures.txt")
    wanted = ["setup_slack_slow", "setup_slack_fast", "hold_slack_slow", "hold_slack_fast",
              "cell_area_um2", "power_typical_w", "power_default_w"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError("the report lacks " + ", ".join(missing))

    slacks = [figures[name] for name in wanted[:4]]
    if any(abs(slack) > LARGEST_SLACK_NS for slack in slacks):
        raise FlowError("a corner has no timed path: " + ", ".join(f"{value:g}" for value in slacks))
    if figures["cell_area_um2"] <= 0 or figures["power_typical_w"] <= 0 or figures["power_default_w"] <= 0:
        raise FlowError("the report gives no cell area or no power")

    return {
        "setup_slack_ns": min(figures["setup_slack_slow"], figures["setup_slack_fast"]),
        "hold_slack_ns": min(figures["hold_slack_slow"], figures["hold_slack_fast"]),
        "route_violations": read_route_violations(logs / "5_2_route.json"),
        "cell_area_um2": figures["cell_area_um2"],
        "power_uw": 1e6 * figures["power_typical_w"],
    }, figures


def run_flow(work):
    """Run the flow script, and stop its whole process group on a time-out."""
    process = subprocess.Popen(["bash", str(SCRIPT), str(work)], start_new_session=True)
    try:
        status = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise FlowError(f"the flow took more than {TIMEOUT_S} s") from None
    if status != 0:
        raise FlowError(f"the flow script failed with status {status}")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else Path("build") / "flow"
    try:
        run_flow(work.resolve())
        bench, figures = results(work / "reports" / STAGE, work / "logs" / STAGE)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"slow corner: setup {figures['setup_slack_slow']:.3f} ns, hold {figures['hold_slack_slow']:.3f} ns")
    print(f"fast corner: setup {figures['setup_slack_fast']:.3f} ns, hold {figures['hold_slack_fast']:.3f} ns")
    print(f"power at the typical corner and 1 MHz with the default activities, every gated clock "
          f"at full rate: {1e6 * figures['power_default_w']:.3f} uW")
    print("power_uw is at the typical corner and 1 MHz, from the activities of a refresh run "
          "of the routed netlist")
    print(f"setup_slack_ns = {bench['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {bench['hold_slack_ns']:.4f}")
    print(f"route_violations = {bench['route_violations']}")
    print(f"cell_area_um2 = {bench['cell_area_um2']:.1f}")
    print(f"power_uw = {bench['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
