"""Supply-step bench: refresh and a one-code write across steps of the rated supply.

The part is trimmed once at 1.8 V. Its cells are placed at 1.98 V, the supply
falls to 1.62 V in 20 us at the second frame's start, and it rises back in
20 us inside the first measuring slot of a one-code write. Every refresh pulse
is judged against the stable points of the level grid at the supply in force.
"""

import numpy as np

from . import measure
from .circuit import CLOCK_START_US, FRAME_US, SimulationError, Stimulus, fail, run, signoff_environment
from .place import RAMP_COLUMNS, find_ramps, place
from .trim import find
from .write import MONITORS, READ_SPACING_US, read_codes

HIGH_V = 1.98
LOW_V = 1.62
EDGE_US = 20.0
CODES = [0, 11, 20, 31]
OFFSETS_MV = [0.5, -0.5, 0.5, -0.5]
WRITTEN_CELL = 1
WRITTEN_CODE = 12

# Times in us. The first step falls at the start of the second frame. The
# write request comes late in the third frame, so the write's first measuring
# slot opens the fourth frame, and the second step lies inside that slot. The
# write then takes about two writing steps and four settling pulses, and the
# codes are read once a refresh frame has followed it.
DOWN_US = CLOCK_START_US + FRAME_US
WRITE_REQUEST_US = CLOCK_START_US + 3 * FRAME_US - 10.0
UP_US = CLOCK_START_US + 3 * FRAME_US + 10.0
READ_US = 1560.0
STOP_US = READ_US + 4 * READ_SPACING_US + 2.0

SETTLE_S = 2e-6

# The judge sets a store in the main run against stable points from the placement
# frames, so every run takes ngspice's chgtol down to 1e-16 C: at the default, the
# comparator's edge is integrated coarsely enough to move a stable point by 0.6 mV.
CHGTOL = 1e-16


def supply_at(at_us):
    """Supply in force at a time of the main run, or None during an edge."""
    if at_us < DOWN_US:
        return HIGH_V
    if DOWN_US + EDGE_US <= at_us < UP_US:
        return LOW_V
    if at_us >= UP_US + EDGE_US:
        return HIGH_V
    return None


def steady_ramp_levels(table, ramps, cell, supply):
    """Level grid (V) of the first ramp of a cell that lies wholly at one supply."""
    for ramp in ramps:
        if ramp.cell == cell and supply_at(1e6 * ramp.start) == supply and supply_at(1e6 * ramp.stop) == supply:
            return measure.ramp_levels(table, ramp)
    raise measure.MeasurementError(f"cell {cell} has no ramp wholly at {supply} V")


def neighbour_points(stable, levels, code):
    """Stable points (V) of a code and of its neighbours, from one stable point and a ramp's grid.

    Neighbouring levels lie apart by the ramp's own spacing there, comparator
    delay and offset being alike for levels one code apart.
    """
    codes = [c for c in (code - 1, code, code + 1) if 0 <= c <= measure.TOP_CODE]
    return {c: stable + levels[c] - levels[code] for c in codes}


def judge(store, points, sign, step):
    """True if a pulse moves a store away from its nearest level where it should not.

    A store more than one step from its nearest level must move toward it.
    Within one step of the midpoint between two levels either level is right,
    since the quantizer's boundary lies there to within a step.
    """
    ordered = sorted(points.items(), key=lambda item: abs(store - item[1]))
    nearest = ordered[0][1]
    distance = store - nearest
    if abs(distance) <= step or sign * distance < 0:
        return False
    others = [point for _, point in ordered[1:] if (point - nearest) * distance > 0]
    if others and abs(store - 0.5 * (nearest + others[0])) <= step:
        return False
    return True


def judged_pulses(table, vdd, write_start, write_end, stop):
    """Refresh pulses of every cell as (cell, start s, end s, +1 or -1), write-mode pulses left out.

    Only pulses that start before stop count, so that one cut off by the end of
    the run is left out; a pulse that starts before stop and never ends fails.
    """
    end_of_run = float(table["time"][-1])
    judged = []
    for cell in range(4):
        for name, sign in ((f"inc{cell}", 1), (f"dec{cell}", -1)):
            for start, end in measure.pulses(table, name, vdd, cut_at_end=True):
                if start >= stop or (cell == WRITTEN_CELL and write_start <= start <= write_end):
                    continue
                if end >= end_of_run:
                    raise measure.MeasurementError(f"pulse on {name} at {start:.4e} s never ends")
                judged.append((cell, start, end, sign))
    return sorted(judged, key=lambda pulse: pulse[1])


def main():
    try:
        environment = signoff_environment()
        if abs(environment["vdd"] - 1.8) > 1e-6:
            raise SimulationError("the supply-step bench trims at 1.8 V and runs at the typical corner only")

        # Trim once at 1.8 V, then find the stable points of the four codes at both ends
        trim = find(environment)
        high = dict(environment, vdd=HIGH_V)
        low = dict(environment, vdd=LOW_V)
        _, starts = place(high, CODES, OFFSETS_MV, trim=trim, name="placement_high", chgtol=CHGTOL)
        _, stable_low = place(low, CODES, [0.0] * 4, trim=trim, name="placement_low", chgtol=CHGTOL)
        stable = {HIGH_V: starts - 1e-3 * np.array(OFFSETS_MV), LOW_V: stable_low}
        for cell in range(4):
            print(f"cell {cell}: stable at {1e3 * stable[HIGH_V][cell]:.3f} mV on {HIGH_V} V "
                  f"and {1e3 * stable[LOW_V][cell]:.3f} mV on {LOW_V} V", flush=True)

        # Run refresh across both steps, with the write between them
        stimulus = Stimulus(stop_us=STOP_US, trim=trim.code, refresh_en=1, stores=list(starts),
                            supply=[(DOWN_US, HIGH_V), (DOWN_US + EDGE_US, LOW_V),
                                    (UP_US, LOW_V), (UP_US + EDGE_US, HIGH_V)],
                            chgtol=CHGTOL)
        stimulus.set_bus(WRITE_REQUEST_US - 3.0, "wr_addr", 2, WRITTEN_CELL)
        stimulus.set_bus(WRITE_REQUEST_US - 3.0, "wr_code", 5, WRITTEN_CODE)
        stimulus.set(WRITE_REQUEST_US, "wr_en", 1)
        stimulus.set(WRITE_REQUEST_US + 5.0, "wr_en", 0)
        for cell in range(4):
            stimulus.set_bus(READ_US + READ_SPACING_US * cell, "rd_addr", 2, cell)
        columns = RAMP_COLUMNS + MONITORS + [f"{name}{cell}" for name in ("store", "inner", "inc", "dec")
                                             for cell in range(4)]
        table = run(high, "supply_run", stimulus, columns)
        time = table["time"]

        # Each supply's grid of neighbouring levels, from a ramp of each cell wholly at it
        ramps = find_ramps(table, HIGH_V, 4)
        points = {supply: [neighbour_points(stable[supply][cell],
                                            steady_ramp_levels(table, ramps, cell, supply), CODES[cell])
                           for cell in range(4)]
                  for supply in (HIGH_V, LOW_V)}

        # Judge every refresh pulse at the supply in force
        done = measure.crossings(time, table["wr_done"], HIGH_V / 2, rising=True)
        errors = measure.crossings(time, table["wr_error"], HIGH_V / 2, rising=True)
        if len(done) != 1 or len(errors):
            print(f"write ended {len(done)} times with wr_done and {len(errors)} times with wr_error", flush=True)
        write_end = float(done[0]) if len(done) else float(time[-1])
        pulses = judged_pulses(table, HIGH_V, 1e-6 * WRITE_REQUEST_US, write_end, 1e-6 * READ_US)
        if not pulses:
            raise measure.MeasurementError("no refresh pulse to judge")
        moves = [measure.steps(time, table[f"store{cell}"], [(start, end)], SETTLE_S)[0]
                 for cell, start, end, _ in pulses]
        step = float(np.median(np.abs(moves)))
        wrong = 0
        for cell, start, _, sign in pulses:
            supply = supply_at(1e6 * start)
            if supply is None:
                raise measure.MeasurementError(f"cell {cell} was pulsed during a supply edge at {start:.4e} s")
            store = measure.sample(time, table[f"store{cell}"], start - SETTLE_S)
            if judge(store, points[supply][cell], sign, step):
                wrong += 1
                print(f"cell {cell}: pulse at {1e6 * start:.1f} us moved it away from its level, store "
                      f"{1e3 * store:.3f} mV on {supply} V", flush=True)
        print(f"{len(pulses)} refresh pulses judged, median step {1e3 * step:.3f} mV", flush=True)

        # Read back every code
        expected = list(CODES)
        expected[WRITTEN_CELL] = WRITTEN_CODE
        codes = read_codes(table, READ_US, HIGH_V)
        print(f"codes after: {codes}, expected {expected}", flush=True)
        print("write done at " + ", ".join(f"{1e6 * at:.1f} us" for at in done), flush=True)
        mismatches = sum(a != b for a, b in zip(codes, expected)) + (0 if len(done) == 1 and not len(errors) else 1)

        print(f"trim_code = {trim.code}")
        print(f"wrong_moves = {wrong}")
        print(f"code_errors = {mismatches}")
    except (SimulationError, measure.MeasurementError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
