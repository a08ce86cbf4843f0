"""Power-up from discharged stores."""

import resource
from dataclasses import dataclass

import numpy as np

from . import measure
from .circuit import CLOCK_START_US, FRAME_US, SLOT_US, SimulationError, Stimulus, fail, run, signoff_environment
from .trim import find

FRAMES = 4
RAMP_US = 50.0
SETTLE_S = 2e-6
RELTOL = 1e-4
CELLS = measure.CELLS

# After the supply ramp the pulses moved the stores by under 0.2 mV until about 550 us at
# tt and 650 us at ss, so the ramped run lasts six frames, and its last two pump in full.
RAMPED_FRAMES = 6

# least move of a pulse that counts as a full step, as in the step row
FULL_STEP_V = 0.5e-3

# The last pulse of a frame runs 4 us into the next slot
TAIL_US = 8.0

# Reset leaves every line off, and a line's switch closes only in the second frame, so
# the current is averaged over the last two frames.
CURRENT_FRAMES = 2

# cells on their levels, for the current against which the discharged stores are read
CODES = [0, 11, 20, 31]

# A write of code 0 to cell 0 from 0 V starts at the end of the first frame, and each of its
# steps is a measuring slot and a writing pulse of 80 clocks. Its first measuring slot is
# measured again, because cell 0's line came up in the first frame. Eight steps stay below
# the 13 that a write runs before it yields to a refresh frame.
WRITE_REQUEST_US = 20.0
WRITE_STEP_US = 130.0
WRITE_STEPS = 8
WRITING_PULSE_S = 80e-6
# The sequencer ends a write with wr_error after this many writing pulses
WRITE_LIMIT = 400

COLUMNS = ["supply"] + [f"{name}{cell}" for name in ("inc", "dec", "store") for cell in range(CELLS)]


def children_cpu():
    """CPU seconds of the simulations run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def frames(environment, name, trim, stores, count, supply=()):
    """Run count frames of refresh from the given stores, and return the table and its CPU seconds."""
    # Integrate with Gear at the refresh bench's tolerance, since a store may rise by tens of uV a frame
    stimulus = Stimulus(stop_us=CLOCK_START_US + count * FRAME_US + TAIL_US, trim=trim.code, refresh_en=1,
                        stores=list(stores), reltol=RELTOL, method="gear", supply=list(supply))
    started = children_cpu()
    table = run(environment, name, stimulus, COLUMNS)
    seconds = children_cpu() - started
    print(f"{name}: {seconds:.0f} s of CPU", flush=True)
    return table, seconds


@dataclass
class Pulses:
    """A cell's pump pulses, one a frame, with its store SETTLE_S before and after each."""

    starts: np.ndarray
    before: np.ndarray
    after: np.ndarray
    signs: list

    @property
    def rises(self):
        """Rise of the store from one pulse to the next, a whole frame each."""
        return np.diff(self.before)

    @property
    def moves(self):
        return self.after - self.before

    def first_full(self):
        """Index of the first pulse from which every pulse moves the store a full step its way, or None."""
        full = np.array(self.signs) * self.moves >= FULL_STEP_V
        if not full[-1]:
            return None
        short = np.nonzero(~full)[0]
        return int(short[-1]) + 1 if len(short) else 0


def pump_windows(table, cell, vdd):
    """Start, end and sign of every pump pulse of a cell, in time order."""
    windows = [(start, end, 1) for start, end in measure.pulses(table, f"inc{cell}", vdd)]
    windows += [(start, end, -1) for start, end in measure.pulses(table, f"dec{cell}", vdd)]
    return sorted(windows)


def around(table, cell, windows):
    """The cell's store SETTLE_S before and after each pulse window."""
    time = table["time"]
    store = table[f"store{cell}"]
    return Pulses(starts=np.array([start for start, _, _ in windows]),
                  before=np.array([measure.sample(time, store, start - SETTLE_S) for start, _, _ in windows]),
                  after=np.array([measure.sample(time, store, end + SETTLE_S) for _, end, _ in windows]),
                  signs=[sign for _, _, sign in windows])


def cell_pulses(table, cell, vdd, count):
    """Every pump pulse of a cell in a run of count frames."""
    windows = pump_windows(table, cell, vdd)
    if len(windows) != count:
        raise measure.MeasurementError(f"cell {cell} had {len(windows)} pump pulses in {count} frames")
    return around(table, cell, windows)


def writing_pulses(table, vdd):
    """Cell 0's writing pulses, told from its 8-clock refresh pulses by their length."""
    windows = [window for window in pump_windows(table, 0, vdd) if window[1] - window[0] > WRITING_PULSE_S / 2]
    if len(windows) != WRITE_STEPS:
        raise measure.MeasurementError(f"the write gave {len(windows)} writing pulses, not {WRITE_STEPS}")
    return around(table, 0, windows)


def frame_currents(table, count):
    """Mean supply current (A) of each frame."""
    time = table["time"]
    currents = []
    for index in range(count):
        start = 1e-6 * (CLOCK_START_US + index * FRAME_US)
        inside = (time >= start) & (time <= start + FRAME_US * 1e-6)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasurementError(f"frame {index} has fewer than three points")
        currents.append(np.trapezoid(table["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(currents)


def level_time(pulses, rise, level):
    """Time (s) from the run's start at which a store rising by rise a frame from its last pulse reaches level."""
    return pulses.starts[-1] - SETTLE_S + (level - pulses.before[-1]) / rise * FRAME_US * 1e-6


def report(table, vdd, name, count):
    """Print each cell's pulses and the frames' currents, and return the cells' pulses and the currents."""
    records = []
    for cell in range(CELLS):
        pulses = cell_pulses(table, cell, vdd, count)
        print(f"{name} cell {cell}: before its pulses " + " ".join(f"{1e3 * volts:.3f}" for volts in pulses.before)
              + " mV, pulses " + " ".join(f"{1e3 * move:+.3f}" for move in pulses.moves)
              + " mV, rises " + " ".join(f"{1e3 * rise:+.3f}" for rise in pulses.rises) + " mV", flush=True)
        records.append(pulses)
    currents = frame_currents(table, count)
    print(f"{name}: supply current by frame " + " ".join(f"{1e6 * current:.3f}" for current in currents) + " uA",
          flush=True)
    return records, currents


def print_pace(name, cell, pulses, level, prefix):
    """Print a cell's rise in its last whole frame and the time at which it reaches level at that pace."""
    rise = float(pulses.rises[-1])
    print(f"{prefix}rise_mv = {1e3 * rise:.4f}")
    if rise > 0:
        print(f"{prefix}level0_ms = {1e3 * level_time(pulses, rise, level):.2f}")
    else:
        print(f"{name} cell {cell}: does not rise, so it never reaches level 0 at this pace", flush=True)


def main():
    try:
        environment = signoff_environment()
        vdd = environment["vdd"]
        trim = find(environment)
        level = float(trim.levels[0])
        cpu = {"trim": children_cpu()}

        # Ramp the supply from 0 V with every store at 0 V
        ramped, cpu["ramped"] = frames(environment, "ramped", trim, [0.0] * CELLS, RAMPED_FRAMES,
                                       [(0.0, 0.0), (RAMP_US, vdd)])
        after_ramp = [measure.sample(ramped["time"], ramped[f"store{cell}"], 1e-6 * RAMP_US) for cell in range(CELLS)]
        print("ramped: stores at the ramp's end " + " ".join(f"{1e3 * store:.3f}" for store in after_ramp)
              + " mV, with cell 0's first pulse running then", flush=True)
        ramped_pulses, ramped_currents = report(ramped, vdd, "ramped", RAMPED_FRAMES)

        # Hold the supply steady with every store at 0 V
        steady, cpu["steady"] = frames(environment, "steady", trim, [0.0] * CELLS, FRAMES)
        steady_pulses, steady_currents = report(steady, vdd, "steady", FRAMES)

        # Write code 0 to cell 0 from 0 V on a steady supply
        stimulus = Stimulus(stop_us=CLOCK_START_US + FRAME_US + SLOT_US + WRITE_STEPS * WRITE_STEP_US + TAIL_US,
                            trim=trim.code, refresh_en=1, stores=[0.0] * CELLS, reltol=RELTOL, method="gear")
        stimulus.set(WRITE_REQUEST_US, "wr_en", 1)
        stimulus.set(WRITE_REQUEST_US + 5.0, "wr_en", 0)
        started = children_cpu()
        write = writing_pulses(run(environment, "write", stimulus, COLUMNS), vdd)
        cpu["write"] = children_cpu() - started
        print("write: cell 0 before its writing pulses " + " ".join(f"{1e3 * volts:.3f}" for volts in write.before)
              + " mV, pulses " + " ".join(f"{1e3 * move:+.3f}" for move in write.moves)
              + " mV, rises " + " ".join(f"{1e3 * rise:+.3f}" for rise in write.rises) + " mV", flush=True)

        # Start the cells on their levels
        levels, cpu["levels"] = frames(environment, "levels", trim, [trim.levels[code] for code in CODES], FRAMES)
        levels_currents = frame_currents(levels, FRAMES)
        print("levels: supply current by frame " + " ".join(f"{1e6 * current:.3f}" for current in levels_currents)
              + " uA", flush=True)
        print("cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()), flush=True)

        print(f"trim_code = {trim.code}")
        print(f"level0_mv = {1e3 * level:.3f}")

        # Pace the ramped stores from the pulses that pump in full
        ready = []
        for cell, (pulses, store) in enumerate(zip(ramped_pulses, after_ramp)):
            print(f"ramp_store_mv = {1e3 * store:.4f}")
            first = pulses.first_full()
            if first is None:
                print(f"ramped cell {cell}: its last pulse moved it by less than a full step", flush=True)
            else:
                ready.append(pulses.starts[first])
                print(f"settled_store_mv = {1e3 * pulses.before[first]:.4f}")
            print_pace("ramped", cell, pulses, level, "")
        if len(ready) == CELLS:
            print(f"pump_ready_us = {1e6 * max(ready):.1f}")
        print(f"down_pulses = {sum(pulses.signs.count(-1) for pulses in ramped_pulses)}")

        # Pace the steady stores by their last frame, since they slow down from 0 V
        for cell, pulses in enumerate(steady_pulses):
            print_pace("steady", cell, pulses, level, "steady_")
        print(f"steady_down_pulses = {sum(pulses.signs.count(-1) for pulses in steady_pulses)}")

        # Pace the write by its last step
        write_rise = float(write.rises[-1])
        print(f"write_rise_mv = {1e3 * write_rise:.4f}")
        print(f"write_down_pulses = {write.signs.count(-1)}")
        if write_rise > 0:
            pulses = len(write.rises) + (level - write.before[-1]) / write_rise
            print(f"write_level0_pulses = {pulses:.0f}")
            print(f"write: level 0 after about {pulses:.0f} writing pulses at the last step's pace, "
                  f"where the write gives up after {WRITE_LIMIT}", flush=True)
        else:
            print("write: cell 0 does not rise, so the write would end in wr_error", flush=True)

        # Compare the supply currents of the last frames
        for name, currents in (("below", ramped_currents), ("steady_below", steady_currents),
                               ("levels", levels_currents)):
            current = float(np.mean(currents[-CURRENT_FRAMES:]))
            print(f"{name}_current_ua = {1e6 * current:.4f}")
            print(f"{name}_power_uw = {1e6 * vdd * current:.4f}")
        print(f"cpu_s = {sum(cpu.values()):.0f}")
    except (SimulationError, measure.MeasurementError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
