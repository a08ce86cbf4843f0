"""Power-up bench: cells outside the level range are pulsed toward it."""

import numpy as np

from . import measure
from .circuit import CLOCK_START_US, FRAME_US, SimulationError, Stimulus, fail, run, signoff_environment
from .place import RAMP_COLUMNS
from .trim import find

FRAMES = 2
BUFFER_FLOOR_V = 0.20
ABOVE_TOP_MV = 5.0
BELOW_VDD_V = 0.05
SETTLE_S = 2e-6

# The last pulse of a frame runs 4 us into the next slot.
TAIL_US = 8.0

# cells below the range step up, cells above it step down
TOWARD = {0: 1, 1: 1, 2: -1, 3: -1}
COLUMNS = RAMP_COLUMNS + [f"{line}{cell}" for line in ("inc", "dec", "store") for cell in range(4)]


def main():
    try:
        environment = signoff_environment()
        vdd = environment["vdd"]
        trim = find(environment)

        # Start at 0 V, at the buffer floor, just above level 31 plus half a level, and near vdd
        spacing = (trim.levels[-1] - trim.levels[0]) / (len(trim.levels) - 1)
        stores = [0.0, BUFFER_FLOOR_V, trim.levels[-1] + spacing / 2 + 1e-3 * ABOVE_TOP_MV, vdd - BELOW_VDD_V]
        print("stores: " + " ".join(f"{volts:.4f}" for volts in stores) + " V", flush=True)

        stimulus = Stimulus(stop_us=CLOCK_START_US + FRAMES * FRAME_US + TAIL_US, trim=trim.code, refresh_en=1,
                            stores=stores)
        table = run(environment, "powerup", stimulus, COLUMNS)

        directions = measure.pulse_directions(table, vdd, TOWARD, CLOCK_START_US * 1e-6, FRAME_US * 1e-6)
        for cell, frames in directions.items():
            print(f"cell {cell}: " + "; ".join(f"frame {index} {frames.get(index, [])}" for index in range(FRAMES)),
                  flush=True)

        # Measure how far the cell near vdd moves in each of its pulses
        time = table["time"]
        moves = []
        for line in ("inc3", "dec3"):
            windows = measure.pulses(table, line, vdd)
            moves += list(measure.steps(time, table["store3"], windows, SETTLE_S))
        if not moves:
            raise measure.MeasurementError("the cell near vdd was never pulsed")
        print(f"trim_code = {trim.code}")
        print(f"vdd_cell_move_mv = {1e3 * np.mean(moves):.4f}")
        print(f"wrong_directions = {measure.wrong_directions(directions, TOWARD, FRAMES)}")
    except (SimulationError, measure.MeasurementError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
