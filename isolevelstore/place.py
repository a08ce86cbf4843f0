"""Placing cells on the levels of the run's own corner."""

import dataclasses

import numpy as np

from . import measure
from .circuit import CLOCK_START_US, SLOT_US, Stimulus, run
from .trim import find
from .waveform import MeasurementError, column


def ramp_columns(cells):
    """Waveform columns that find_ramps reads."""
    return ["ramp_reset", "cmp", *(f"sel{cell}" for cell in range(cells)), "ramp"]


RAMP_COLUMNS = ramp_columns(measure.CELLS)


def find_ramps(table, vdd, cells):
    """Every complete ramp of a run with a multiple of four cells, with its cell.

    measure.find_ramps reads four selects, so the selects are first folded
    onto four columns, cell modulo four. A ramp's cell is then the one of its
    column whose select is high at the ramp's start.
    """
    time = column(table, "time")
    selects = {cell: column(table, f"sel{cell}") for cell in range(cells)}
    folded = dict(table)
    for lane in range(measure.CELLS):
        folded[f"sel{lane}"] = np.maximum.reduce([selects[cell] for cell in range(lane, cells, measure.CELLS)])

    ramps = []
    for ramp in measure.find_ramps(folded, vdd):
        lane = range(ramp.cell, cells, measure.CELLS)
        selected = [cell for cell in lane if measure.sample(time, selects[cell], ramp.start) > vdd / 2]
        if len(selected) != 1:
            raise MeasurementError(f"ramp at {ramp.start:.4e} s has {len(selected)} cells selected")
        ramps.append(dataclasses.replace(ramp, cell=selected[0]))
    return ramps


def errors_by_cell(table, ramps, codes):
    """Each cell's error from its level in every ramp, in frame order."""
    errors = {cell: [] for cell in range(len(codes))}
    for ramp in ramps:
        errors[ramp.cell].append(measure.level_error(table, ramp, codes[ramp.cell]))
    return {cell: np.array(values) for cell, values in errors.items()}


def place(environment, codes, offsets_mv, reltol=1e-3, minutes=100, trim=None, name="placement", chgtol=None):
    """Trim, and store voltages that put each cell offsets_mv from its level's stable point.

    The trim search's free ramp gives a first guess at each level. A frame
    with refresh off then measures each guess against its level, so the
    stable points include the buffer, mux and comparator of this corner.
    A trim found elsewhere can be given, as for a part trimmed once.
    """
    cells = len(codes)
    if trim is None:
        trim = find(environment)
    guesses = [trim.levels[code] + 1e-3 * offset for code, offset in zip(codes, offsets_mv)]

    stimulus = Stimulus(stop_us=CLOCK_START_US + SLOT_US * cells + 1, trim=trim.code, refresh_en=0, stores=guesses,
                        reltol=reltol, cells=cells, chgtol=chgtol)
    table = run(environment, name, stimulus, ramp_columns(cells), minutes)
    ramps = find_ramps(table, environment["vdd"], cells)
    errors = errors_by_cell(table, ramps, codes)

    starts = []
    for cell, code in enumerate(codes):
        if len(errors[cell]) == 0:
            raise measure.MeasurementError(f"cell {cell} was not measured in the placement frame")
        stable = guesses[cell] - errors[cell][0]
        starts.append(stable + 1e-3 * offsets_mv[cell])
        print(f"cell {cell}: code {code}, stable store voltage {stable:.5f} V", flush=True)
    return trim, np.array(starts)
