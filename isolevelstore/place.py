"""Placing cells on the levels of the run's own corner."""

import numpy as np

from . import measure
from .circuit import CLOCK_START_US, FRAME_US, Stimulus, run
from .trim import find

RAMP_COLUMNS = ["ramp_reset", "clk", "cmp", "sel0", "sel1", "sel2", "sel3", "ramp"]


def place(environment, codes, offsets_mv, reltol=1e-3):
    """Trim, and store voltages that put each cell offsets_mv from its level's stable point.

    The trim search's free ramp gives a first guess at each level. A frame
    with refresh off then measures each guess against its level, so the
    stable points include the buffer, mux and comparator of this corner.
    """
    trim = find(environment)
    guesses = [trim.levels[code] + 1e-3 * offset for code, offset in zip(codes, offsets_mv)]

    stimulus = Stimulus(stop_us=CLOCK_START_US + FRAME_US + 1, trim=trim.code, refresh_en=0, stores=guesses,
                        reltol=reltol)
    table = run(environment, "placement", stimulus, RAMP_COLUMNS)
    ramps = measure.find_ramps(table, environment["vdd"])
    errors = measure.errors_by_cell(table, ramps, codes)

    starts = []
    for cell, code in enumerate(codes):
        if len(errors[cell]) == 0:
            raise measure.MeasurementError(f"cell {cell} was not measured in the placement frame")
        stable = guesses[cell] - errors[cell][0]
        starts.append(stable + 1e-3 * offsets_mv[cell])
        print(f"cell {cell}: code {code}, stable store voltage {stable:.5f} V", flush=True)
    return trim, np.array(starts)
