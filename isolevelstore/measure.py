"""Waveform measurements of the quantizer, the pump and the hold."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, column

CODE_OFFSET = 8
TOP_CODE = 31
LEVELS = 32
CELLS = 4


def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at a time inside the run."""
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"time {at:.4e} s lies outside the run ({time[0]:.4e} to {time[-1]:.4e} s)")
    return float(np.interp(at, time, value))


@dataclass
class Ramp:
    """One ramp of the shared quantizer, as the sequencer sees it."""

    cell: int
    start: float
    stop: float
    edges: np.ndarray
    falls: np.ndarray
    compare: float | None

    @property
    def count(self):
        """Falling clock edges from the ramp's start to the comparator edge."""
        if self.compare is None:
            return None
        return int(np.count_nonzero(self.falls <= self.compare))

    @property
    def code(self):
        """Code before clipping; None for a timeout."""
        count = self.count
        return None if count is None else count - CODE_OFFSET

    @property
    def q(self):
        """Level of the clock at the comparator edge."""
        if self.compare is None:
            return None
        last_rise = self.edges[self.edges <= self.compare]
        last_fall = self.falls[self.falls <= self.compare]
        return int(len(last_fall) == 0 or last_rise[-1] > last_fall[-1])

    @property
    def step_up(self):
        """The sequencer's direction: the count outside codes 0 to 31, else q."""
        code = self.code
        if code is None or code > TOP_CODE:
            return False
        if code < 0:
            return True
        return self.q == 0

    @property
    def read_code(self):
        """Code as read back, clipped to 0 and 31."""
        code = self.code
        if code is None:
            return TOP_CODE
        return min(max(code, 0), TOP_CODE)

    def level_edge(self, code):
        """Time of the rising clock edge of a level."""
        index = CODE_OFFSET + code
        if not 0 <= index < len(self.edges):
            raise MeasurementError(f"ramp at {self.start:.4e} s has no clock edge for code {code}")
        return float(self.edges[index])


def clock_edges(table, half):
    """Rising and falling edges of the bench clock.

    A run with a digital bench clock carries its edges as the sequencer saw
    them; otherwise they are the crossings of the clk column.
    """
    if "clock_rises" in table:
        return np.asarray(table["clock_rises"], dtype=float), np.asarray(table["clock_falls"], dtype=float)
    time = column(table, "time")
    clock = column(table, "clk")
    return crossings(time, clock, half, rising=True), crossings(time, clock, half, rising=False)


def find_ramps(table, vdd):
    """Every complete ramp of a whole-circuit run, with its cell and edges."""
    time = column(table, "time")
    half = vdd / 2
    reset = column(table, "ramp_reset")
    compare = column(table, "cmp")
    selects = [column(table, f"sel{cell}") for cell in range(CELLS)]

    starts = crossings(time, reset, half, rising=False)
    stops = crossings(time, reset, half, rising=True)
    rises, falls = clock_edges(table, half)
    compares = crossings(time, compare, half, rising=True)

    ramps = []
    for start in starts:
        later = stops[stops > start]
        if len(later) == 0:
            break
        stop = later[0]

        selected = [cell for cell in range(CELLS) if sample(time, selects[cell], start) > half]
        if len(selected) != 1:
            raise MeasurementError(f"ramp at {start:.4e} s has {len(selected)} cells selected")

        before = rises[rises <= start]
        if len(before) == 0:
            raise MeasurementError(f"ramp at {start:.4e} s starts before the first clock edge")
        edge0 = before[-1]

        # Count only edges while the cell is selected: once its select falls, the
        # comparator input is left holding the cell's voltage, and the ramp can
        # still trip it in the clock before its reset.
        deselect = crossings(time, selects[selected[0]], half, rising=False)
        deselect = deselect[deselect > start]
        window = min(stop, deselect[0]) if len(deselect) else stop
        inside = compares[(compares > start) & (compares < window)]
        ramps.append(Ramp(
            cell=selected[0],
            start=float(start),
            stop=float(stop),
            edges=rises[(rises >= edge0) & (rises < stop)],
            falls=falls[(falls > edge0) & (falls < stop)],
            compare=float(inside[0]) if len(inside) else None,
        ))
    return ramps


def ramp_levels(table, ramp):
    """Ramp voltage at the clock edge of each of the 32 levels."""
    time = column(table, "time")
    voltage = column(table, "ramp")
    return np.array([sample(time, voltage, ramp.level_edge(code)) for code in range(LEVELS)])


def level_error(table, ramp, code):
    """Distance of the ramp's cell from the stable point of a level.

    This is the ramp voltage at the comparator edge less the ramp voltage at
    the level's own clock edge, so comparator delay and offset cancel.
    """
    if ramp.compare is None:
        raise MeasurementError(f"cell {ramp.cell} never tripped the comparator in the ramp at {ramp.start:.4e} s")
    time = column(table, "time")
    voltage = column(table, "ramp")
    return sample(time, voltage, ramp.compare) - sample(time, voltage, ramp.level_edge(code))


def errors_by_cell(table, ramps, codes):
    """Each cell's error from its level in every ramp, in frame order."""
    errors = {cell: [] for cell in range(CELLS)}
    for ramp in ramps:
        errors[ramp.cell].append(level_error(table, ramp, codes[ramp.cell]))
    return {cell: np.array(values) for cell, values in errors.items()}


def wrong_moves(errors):
    """Frames in which a cell more than one step from its level did not move toward it.

    A cell's step is the median size of its moves between frames, so a
    cell that never moves counts every frame it spends off its level, and
    one large move does not excuse a stall.
    """
    wrong = 0
    for values in errors.values():
        values = np.asarray(values, dtype=float)
        if len(values) < 2:
            raise MeasurementError("a cell needs at least two frames to judge its moves")
        moves = np.diff(values)
        step = np.median(np.abs(moves))
        for error, move in zip(values[:-1], moves):
            if abs(error) > step and move * np.sign(error) >= 0:
                wrong += 1
    return wrong


def final_error(errors):
    """Largest distance of any cell from its level in the last frame."""
    if not errors or any(len(values) == 0 for values in errors.values()):
        raise MeasurementError("a cell has no frame to judge")
    return max(abs(values[-1]) for values in errors.values())


def pulses(table, name, vdd, cut_at_end=False):
    """Start and end times of every pulse on a control line.

    A pulse still high at the run's end fails, unless cut_at_end gives it the
    run's end as its end.
    """
    time = column(table, "time")
    value = column(table, name)
    rises = crossings(time, value, vdd / 2, rising=True)
    falls = crossings(time, value, vdd / 2, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((float(rise), float(later[0])))
        elif cut_at_end:
            windows.append((float(rise), float(time[-1])))
        else:
            raise MeasurementError(f"pulse on {name} at {rise:.4e} s never ends")
    return windows


def steps(time, value, windows, settle):
    """Change of value over each pulse window, sampled settle before and after."""
    changes = []
    for start, end in windows:
        before = sample(time, value, start - settle)
        after = sample(time, value, end + settle)
        changes.append(after - before)
    return np.array(changes)


def step_ratio(up, down):
    """Up step over the magnitude of the down step."""
    if up <= 0 or down >= 0:
        raise MeasurementError(f"steps of the wrong sign: up {up:.4e} V, down {down:.4e} V")
    return up / -down


def droop_mv_s(time, value, start, stop):
    """Slope of a held voltage over a window, in mV/s, by least squares."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points between {start:.4e} and {stop:.4e} s")
    slope = np.polyfit(time[inside] - start, np.asarray(value, dtype=float)[inside], 1)[0]
    return slope * 1e3


def read_bits(table, names, at, vdd):
    """Integer on a bus of logic outputs at a time, most significant bit first."""
    time = column(table, "time")
    code = 0
    for name in names:
        level = sample(time, column(table, name), at)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasurementError(f"{name} is at {level:.3f} V at {at:.4e} s, neither 0 nor 1")
        code = 2 * code + int(level > vdd / 2)
    return code


def pulse_directions(table, vdd, cells, start, frame):
    """Each cell's pump pulses frame by frame: +1 for an inc pulse, -1 for a dec pulse.

    A pulse belongs to the frame in which it starts; frames are counted from
    start and last frame seconds.
    """
    directions = {}
    for cell in cells:
        moves = [(rise, 1) for rise, _ in pulses(table, f"inc{cell}", vdd)]
        moves += [(rise, -1) for rise, _ in pulses(table, f"dec{cell}", vdd)]
        frames = {}
        for rise, sign in sorted(moves):
            frames.setdefault(int((rise - start) // frame), []).append(sign)
        directions[cell] = frames
    return directions


def wrong_directions(directions, toward, frames):
    """Frames in which a cell was not pulsed exactly once toward the level range.

    toward gives +1 for a cell below level 0 and -1 for one above level 31.
    A frame with no pulse, two pulses or a pulse away from the range counts.
    """
    wrong = 0
    for cell, sign in toward.items():
        if cell not in directions:
            raise MeasurementError(f"cell {cell} has no pulse record")
        for index in range(frames):
            if directions[cell].get(index, []) != [sign]:
                wrong += 1
    return wrong


def line_kicks(table, vdd, start, window=10e-6, settle=20e-6, before=50e-9, switching=()):
    """Largest move (V) of any pin within window after a select or ramp-reset edge.

    Each move is taken from the pin's value just before the edge. A pin's own
    pump pulses move it on purpose, so for that pin a window ends where its
    next pulse starts, and an edge from a pulse's start until settle after its
    end is left out. A pin whose line the radio switches is left out from each
    (cell, start, stop) of switching, until settle after its stop.
    """
    time = column(table, "time")
    controls = ["ramp_reset", *(f"sel{cell}" for cell in range(CELLS))]
    edges = np.sort(np.concatenate([crossings(time, column(table, name), vdd / 2, rising=rising)
                                    for name in controls for rising in (True, False)]))
    edges = edges[(edges >= start + before) & (edges + window <= time[-1])]
    if len(edges) == 0:
        raise MeasurementError("no select or ramp-reset edge in the run")

    largest = 0.0
    for cell in range(CELLS):
        pin = column(table, f"out{cell}")
        own = pulses(table, f"inc{cell}", vdd, cut_at_end=True) + pulses(table, f"dec{cell}", vdd, cut_at_end=True)
        own += [(begin, end) for switched, begin, end in switching if switched == cell]
        for edge in edges:
            if any(rise <= edge <= fall + settle for rise, fall in own):
                continue
            stop = min([edge + window] + [rise for rise, _ in own if rise > edge])
            reference = sample(time, pin, edge - before)
            inside = (time >= edge) & (time <= stop)
            if np.any(inside):
                largest = max(largest, float(np.max(np.abs(pin[inside] - reference))))
    return largest


def line_switching(table, vdd, cell, start=0.0):
    """Times at which a line opens and clamps, closes its soft path, and closes its switch.

    The line is the one that the radio switches off and on again once after start:
    line_clamp rises, then line_soft rises, then line_on rises.
    """
    time = column(table, "time")
    half = vdd / 2
    clamps = crossings(time, column(table, f"line_clamp{cell}"), half, rising=True)
    clamps = clamps[clamps > start]
    if len(clamps) != 1:
        raise MeasurementError(f"line {cell} was clamped {len(clamps)} times, expected once")
    softs = crossings(time, column(table, f"line_soft{cell}"), half, rising=True)
    softs = softs[softs > clamps[0]]
    if len(softs) == 0:
        raise MeasurementError(f"line {cell} never closed its soft path after it opened")
    closes = crossings(time, column(table, f"line_on{cell}"), half, rising=True)
    closes = closes[closes > softs[0]]
    if len(closes) == 0:
        raise MeasurementError(f"line {cell} never closed its switch after its soft path")
    return float(clamps[0]), float(softs[0]), float(closes[0])


def reading_offset(table, ramp, code):
    """A ramp's reading less its cell's store at the comparator edge (V)."""
    return level_error(table, ramp, code) - sample(column(table, "time"), column(table, f"store{ramp.cell}"), ramp.compare)


def placement_moves(table, ramps, codes, stables):
    """Each cell's reading against its store in every ramp, from where the stable point puts it (V).

    A store at its stable point reads zero, so a reading that follows its store
    keeps reading minus store equal to minus the stable point.
    """
    moves = {cell: [] for cell in range(len(codes))}
    for ramp in ramps:
        if ramp.compare is None:
            raise MeasurementError(f"cell {ramp.cell} never tripped the comparator in the ramp at {ramp.start:.4e} s")
        moves[ramp.cell].append(reading_offset(table, ramp, codes[ramp.cell]) + stables[ramp.cell])
    return {cell: np.array(values) for cell, values in moves.items()}


def reading_shifts(table, ramps, codes, cells, before, after):
    """Largest move (V) of a reading against its store, from the last ramp before a time to ramps after another.

    A reading moves with its store, by the pump's steps and the droop, so the
    reading less the store at the comparator edge stays put unless something
    else moves the reading.
    """
    largest = 0.0
    for cell in cells:
        own = [ramp for ramp in ramps if ramp.cell == cell and ramp.compare is not None]
        earlier = [ramp for ramp in own if ramp.compare < before]
        later = [ramp for ramp in own if ramp.start > after]
        if not earlier or not later:
            raise MeasurementError(f"cell {cell} has no reading before {before:.4e} s or after {after:.4e} s")
        reference = reading_offset(table, earlier[-1], codes[cell])
        largest = max(largest, max(abs(reading_offset(table, ramp, codes[cell]) - reference) for ramp in later))
    return largest
