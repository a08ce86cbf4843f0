"""Refresh bench: four cells converge on their levels over five frames."""

import json

import numpy as np

from . import blocks, measure, model
from .circuit import CLOCK_START_US, FRAME_US, SimulationError, Stimulus, fail, run, signoff_environment
from .place import RAMP_COLUMNS, place

CODES = [0, 11, 20, 31]
OFFSETS_MV = [4.0, -4.0, 4.0, -4.0]
FRAMES = 5

# The distances from the levels come from comparator edges, which land
# where the time step falls at the default reltol (up to 1 mV at ss).
RELTOL = 1e-4
POWER_UP_FRAMES = 2
# One line goes off in the second frame and on again in the third
SWITCHED_CELL = 1
LINE_OFF_US = 360.0
LINE_ON_US = 500.0
COLUMNS = (RAMP_COLUMNS + ["supply"] + [f"{name}{cell}" for name in ("store", "out", "inc", "dec") for cell in range(4)]
           + [f"{name}{SWITCHED_CELL}" for name in ("line_on", "line_soft", "line_clamp")])


def main():
    try:
        environment = signoff_environment()
        vdd = environment["vdd"]
        trim, starts = place(environment, CODES, OFFSETS_MV, RELTOL)

        # Run five frames with refresh on
        stop = CLOCK_START_US + FRAMES * FRAME_US
        stimulus = Stimulus(stop_us=stop, trim=trim.code, refresh_en=1, stores=list(starts), reltol=RELTOL)
        stimulus.set(LINE_OFF_US, f"line_en{SWITCHED_CELL}", 0)
        stimulus.set(LINE_ON_US, f"line_en{SWITCHED_CELL}", 1)
        table = run(environment, "refresh", stimulus, COLUMNS)
        ramps = measure.find_ramps(table, vdd)
        errors = measure.errors_by_cell(table, ramps, CODES)
        for cell in range(4):
            if len(errors[cell]) != FRAMES:
                raise measure.MeasurementError(f"cell {cell} was measured in {len(errors[cell])} frames, not {FRAMES}")
            print(f"cell {cell} errors: " + " ".join(f"{1e3 * error:+.3f}" for error in errors[cell]) + " mV",
                  flush=True)

        # Read each cell against the stable point that the placement frame found
        # A reading that moves against its store between the placement frame, which reads
        # with refresh off, and the refresh frames no longer starts the cell where it was placed.
        stables = [start - 1e-3 * offset for start, offset in zip(starts, OFFSETS_MV)]
        moves = measure.placement_moves(table, ramps, CODES, stables)
        for cell in range(4):
            print(f"cell {cell} reading moves from the placement frame: "
                  + " ".join(f"{1e3 * move:+.3f}" for move in moves[cell]) + " mV", flush=True)
        print(f"placement_move_mv = {1e3 * max(np.max(np.abs(values)) for values in moves.values()):.4f}")

        # Record every decision for the error model
        decisions = [{
            "cell": ramp.cell, "start_s": ramp.start, "code": ramp.code, "q": ramp.q,
            "step_up": ramp.step_up, "error_mv": 1e3 * measure.level_error(table, ramp, CODES[ramp.cell]),
        } for ramp in ramps]
        record = {
            "corner": environment["corner"], "codes": CODES, "offsets_mv": OFFSETS_MV,
            "trim_code": trim.code, "levels_v": list(trim.levels), "starts_v": list(starts), "decisions": decisions,
        }
        (environment["folder"] / "decisions.json").write_text(json.dumps(record, indent=1))

        # Compare with the model, from short pump and hold runs at this corner
        volts = np.array([trim.levels[code] for code in CODES])
        order = np.argsort(volts)
        steps = blocks.pump_steps(environment, volts[order], name="model_pump")
        holds = blocks.drift(environment, volts[order], name="model_hold")
        cells = [model.Cell(up=1e-3 * steps.at("up", volt), down=1e-3 * steps.at("down", volt),
                            drift=1e-3 * holds.at("rate", volt) * FRAME_US * 1e-6) for volt in volts]
        recorded = [[ramp.step_up for ramp in ramps if ramp.cell == cell] for cell in range(4)]
        # Start the model where the bench placed each cell
        model_starts = [1e-3 * offset for offset in OFFSETS_MV]
        measured = [errors[cell] for cell in range(4)]
        difference, borrowed = model.compare_refresh(model_starts, measured, recorded, cells)
        for cell, parameters in enumerate(cells):
            positions, _ = model.refresh_positions(model_starts[cell], parameters, FRAMES, recorded[cell])
            print(f"cell {cell} model: " + " ".join(f"{1e3 * position:+.3f}" for position in positions) + " mV",
                  flush=True)

        # Average the supply power over the frames
        time = table["time"]
        inside = time >= CLOCK_START_US * 1e-6
        power = vdd * np.trapezoid(table["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

        print(f"trim_code = {trim.code}")
        print(f"wrong_moves = {measure.wrong_moves(errors)}")
        print(f"error_mv = {1e3 * measure.final_error(errors):.4f}")
        print(f"power_uw = {1e6 * power:.4f}")
        print(f"model_error_mv = {1e3 * abs(difference):.4f}")
        print(f"model_recorded_decisions = {borrowed}")
        # Read the other cells against their stores across the switched line's switch-on
        opened, softened, closed = measure.line_switching(table, vdd, SWITCHED_CELL,
                                                               start=1e-6 * CLOCK_START_US)
        others = [cell for cell in range(4) if cell != SWITCHED_CELL]
        shift = measure.reading_shifts(table, ramps, CODES, others, before=softened, after=softened)
        print(f"line {SWITCHED_CELL} opened at {1e6 * opened:.1f} us, came up through its soft path at "
              f"{1e6 * softened:.1f} us and closed at {1e6 * closed:.1f} us")
        print(f"line_switch_on_shift_mv = {1e3 * shift:.4f}")

        # Judge the pins after power-up. Reset leaves every line off, each comes up through
        # its soft path at the end of the next cell's slot in the first frame, and its
        # switch closes a frame later. The switched line is judged by the clamp bench.
        kick = measure.line_kicks(table, vdd, start=1e-6 * (CLOCK_START_US + POWER_UP_FRAMES * FRAME_US),
                                  switching=[(SWITCHED_CELL, opened, closed)])
        print(f"kick_mv = {1e3 * kick:.4f}")
    except (SimulationError, measure.MeasurementError, model.ModelError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
