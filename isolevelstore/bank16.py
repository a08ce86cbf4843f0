"""Sixteen-cell bank: the whole circuit converges on its levels."""

import argparse
import json
import re

import numpy as np

from . import measure
from .circuit import CLOCK_START_US, SLOT_US, SimulationError, Stimulus, fail, run, signoff_environment
from .place import errors_by_cell, find_ramps, place, ramp_columns
from .trim import find
from .waveform import MeasurementError

CELLS = 16
FRAME_US = SLOT_US * CELLS
FRAMES = 5

# Four cells start 4 mV off codes 0, 11, 20 and 31, one in each group of the
# mux, and the other twelve on their levels. Even cells sit low in the range
# and odd cells high, so that every slot switches the group node and the
# comparator input across most of the range.
CODES = [0, 30, 2, 28, 4, 26, 11, 24, 6, 20, 8, 29, 13, 22, 1, 31]
OFFSETS_MV = {0: 4.0, 6: -4.0, 9: 4.0, 15: -4.0}

RELTOL = 1e-4
OUTPUTS = [f"out{cell}" for cell in range(CELLS)]
COLUMNS = ramp_columns(CELLS) + ["supply", "cell"] + [f"group{group}" for group in range(CELLS // 4)] + OUTPUTS

# generous limits for one ngspice run, far above the projected times
PLACEMENT_MINUTES = 240
RUN_MINUTES = 720


def run_seconds(folder):
    """Run time that ngspice logged (rusage) for the run in folder."""
    log = (folder / "run.log").read_text()
    found = re.findall(r"^Total elapsed time \(seconds\) = ([0-9.]+)", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{folder / 'run.log'} has {len(found)} run time lines, not one")
    return float(found[0])


def select_rises(table, cell, vdd):
    time = table["time"]
    return measure.crossings(time, table[f"sel{cell}"], vdd / 2, rising=True)


def sharing(table, ramps, vdd):
    """Charge sharing at the select of every ramp.

    The line is sampled 100 ns before its select rises. The kick is the
    largest move of the line from there to the clock edge of level 0, and the
    error is the comparator input at that edge less the undisturbed line.
    """
    time = table["time"]
    records = []
    for ramp in ramps:
        rises = select_rises(table, ramp.cell, vdd)
        rises = rises[rises < ramp.start]
        if len(rises) == 0:
            raise MeasurementError(f"ramp at {ramp.start:.4e} s has no select edge before it")
        line = table[f"out{ramp.cell}"]
        before = measure.sample(time, line, rises[-1] - 100e-9)
        level0 = ramp.level_edge(0)
        inside = (time >= rises[-1]) & (time <= level0)
        kick = float(np.max(np.abs(line[inside] - before)))
        error = measure.sample(time, table["cell"], level0) - before
        records.append({"cell": ramp.cell, "start_s": ramp.start, "kick_mv": 1e3 * kick, "error_mv": 1e3 * error})
    return records


def probe(environment, slots):
    """A short run of a few slots from the trim's guesses, for the CPU time of the full run."""
    trim = find(environment)
    guesses = [trim.levels[code] + 1e-3 * OFFSETS_MV.get(cell, 0.0) for cell, code in enumerate(CODES)]
    stimulus = Stimulus(stop_us=CLOCK_START_US + SLOT_US * slots, trim=trim.code, refresh_en=1, stores=guesses,
                        reltol=RELTOL, method="gear", cells=CELLS)
    run(environment, "probe", stimulus, COLUMNS, RUN_MINUTES)
    seconds = run_seconds(environment["folder"] / "probe")
    print(f"probe: {stimulus.stop_us:g} us in {seconds:.1f} s of CPU", flush=True)
    print(f"probe_cpu_s = {seconds:.1f}")


def converge(environment, frames):
    """Place the cells, run frames with refresh on, and judge every cell's moves and error."""
    vdd = environment["vdd"]
    offsets = [OFFSETS_MV.get(cell, 0.0) for cell in range(CELLS)]
    trim, starts = place(environment, CODES, offsets, RELTOL, PLACEMENT_MINUTES)

    # Integrate with Gear, as the refresh bench does
    stimulus = Stimulus(stop_us=CLOCK_START_US + frames * FRAME_US, trim=trim.code, refresh_en=1,
                        stores=list(starts), reltol=RELTOL, method="gear", cells=CELLS)
    table = run(environment, "bank16", stimulus, COLUMNS, RUN_MINUTES)
    ramps = find_ramps(table, vdd, CELLS)
    errors = errors_by_cell(table, ramps, CODES)
    for cell in range(CELLS):
        if len(errors[cell]) != frames:
            raise MeasurementError(f"cell {cell} was measured in {len(errors[cell])} frames, not {frames}")
        print(f"cell {cell} (code {CODES[cell]}) errors: "
              + " ".join(f"{1e3 * error:+.3f}" for error in errors[cell]) + " mV", flush=True)

    # Measure the charge sharing before level 0
    shares = sharing(table, ramps, vdd)
    worst = max(shares, key=lambda record: abs(record["error_mv"]))
    print(f"sharing: largest input error {worst['error_mv']:+.4f} mV at level 0, cell {worst['cell']} "
          f"at {1e6 * worst['start_s']:.1f} us", flush=True)

    # Record every decision
    decisions = [{
        "cell": ramp.cell, "start_s": ramp.start, "code": ramp.code, "q": ramp.q,
        "step_up": ramp.step_up, "error_mv": 1e3 * measure.level_error(table, ramp, CODES[ramp.cell]),
    } for ramp in ramps]
    record = {
        "corner": environment["corner"], "codes": CODES, "offsets_mv": offsets, "trim_code": trim.code,
        "levels_v": list(trim.levels), "starts_v": list(starts), "decisions": decisions, "sharing": shares,
    }
    (environment["folder"] / "decisions.json").write_text(json.dumps(record, indent=1))

    # Average the supply power over the frames
    time = table["time"]
    inside = time >= CLOCK_START_US * 1e-6
    power = vdd * np.trapezoid(table["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    cpu = {name: run_seconds(environment["folder"] / name) for name in ("trim", "placement", "bank16")}
    print("cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()), flush=True)

    print(f"trim_code = {trim.code}")
    print(f"wrong_moves = {measure.wrong_moves(errors)}")
    print(f"error_mv = {1e3 * measure.final_error(errors):.4f}")
    print(f"share_kick_mv = {max(record['kick_mv'] for record in shares):.4f}")
    print(f"share_error_mv = {max(abs(record['error_mv']) for record in shares):.4f}")
    print(f"power_uw = {1e6 * power:.4f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames with refresh on (default 5)")
    parser.add_argument("--probe-slots", type=int, default=0, help="run only this many slots, for the CPU time")
    arguments = parser.parse_args()
    try:
        environment = signoff_environment()
        if arguments.probe_slots:
            probe(environment, arguments.probe_slots)
        else:
            converge(environment, arguments.frames)
    except (SimulationError, MeasurementError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
