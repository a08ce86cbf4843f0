"""Error model of partial incremental refresh."""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp

SPACING = 37.5e-3
FRAME = 200e-6
WRITE_PULSE_STEPS = 10
SETTLE_PULSE_STEPS = (8, 6, 4, 2)
WRITE_STEPS_BETWEEN_FRAMES = 13
TIE = 0.1e-3
LATTICE_DIVISIONS = 200
LN10 = np.log(10.0)


class ModelError(Exception):
    """Parameters or a computation that the model cannot use."""


@dataclass
class Cell:
    """One cell on its level: pump steps, drift per frame and decision noise, in volts."""

    up: float
    down: float
    drift: float = 0.0
    sigma: float = 0.0
    spacing: float = SPACING

    def check(self):
        if not (self.up > 0 and self.down > 0):
            raise ModelError(f"steps must be positive (up {self.up:g} V, down {self.down:g} V)")
        if not np.isfinite(self.drift):
            raise ModelError(f"drift is not a number ({self.drift})")
        if not self.sigma > 0:
            raise ModelError(f"noise must be positive for a slip probability (sigma {self.sigma:g} V)")
        if not self.spacing > max(self.up, self.down):
            raise ModelError("the level spacing must exceed both steps")


def log1mexp(value):
    """log(1 - exp(value)) for value <= 0, accurate at both ends."""
    value = np.asarray(value, dtype=float)
    result = np.empty(value.shape)
    near = value > -np.log(2.0)
    with np.errstate(divide="ignore"):
        result[near] = np.log(-np.expm1(value[near]))
        result[~near] = np.log1p(-np.exp(value[~near]))
    return result


def log_total(log_values):
    """log of the sum of exp(log_values), as logsumexp but without its overhead in a loop."""
    peak = np.max(log_values)
    if not np.isfinite(peak):
        return peak
    return peak + np.log(np.sum(np.exp(log_values - peak)))


def log_interval(lower, upper):
    """log P(lower < Z < upper) for a standard normal Z, from tails that do not cancel."""
    lower, upper = np.broadcast_arrays(np.asarray(lower, dtype=float), np.asarray(upper, dtype=float))
    result = np.empty(lower.shape)
    above = lower > 0
    below = ~above
    with np.errstate(invalid="ignore", divide="ignore"):
        # Above zero, subtract upper tails; elsewhere lower ones
        tail_lower = log_ndtr(-lower[above])
        result[above] = tail_lower + log1mexp(log_ndtr(-upper[above]) - tail_lower)
        cdf_upper = log_ndtr(upper[below])
        result[below] = cdf_upper + log1mexp(log_ndtr(lower[below]) - cdf_upper)
    return result


def log_decisions(position, sigma, spacing=SPACING):
    """Log probabilities of an up and a down decision for a cell at position from its level.

    The quantizer steps toward the nearest level of the noisy position, so
    up wins where position plus noise lies in the lower half of a level's
    span. The neighbouring spans are counted too.
    """
    position = np.asarray(position, dtype=float)
    position = position - spacing * np.round(position / spacing)
    half = spacing / 2
    up_terms = []
    down_terms = []
    for level in (-spacing, 0.0, spacing):
        up_terms.append(log_interval((level - half - position) / sigma, (level - position) / sigma))
        down_terms.append(log_interval((level - position) / sigma, (level + half - position) / sigma))
    log_up = logsumexp(np.stack(up_terms), axis=0)
    log_down = logsumexp(np.stack(down_terms), axis=0)
    total = np.logaddexp(log_up, log_down)
    return log_up - total, log_down - total


def log_code_read(position, sigma, spacing=SPACING):
    """Log probabilities that a measuring slot reads below, at and above the code of this level."""
    position = np.asarray(position, dtype=float)
    half = spacing / 2
    below = log_ndtr((-half - position) / sigma)
    at = log_interval((-half - position) / sigma, (half - position) / sigma)
    above = log_ndtr((position - half) / sigma)
    return below, at, above


# Lattice of positions

class Lattice:
    """Positions k*pitch within half a level of the level, with the steps rounded onto them."""

    def __init__(self, cell, span=None, divisions=LATTICE_DIVISIONS):
        cell.check()
        self.pitch = min(cell.up, cell.down) / divisions
        half = cell.spacing / 2 if span is None else span
        self.count = int(np.ceil(half / self.pitch)) - 1
        self.index = np.arange(-self.count, self.count + 1)
        self.position = self.index * self.pitch
        self.up = int(round((cell.up + cell.drift) / self.pitch))
        self.down = int(round((-cell.down + cell.drift) / self.pitch))

    def shift(self, log_mass, moves):
        """Move log_mass by a whole number of lattice points; what leaves the lattice is dropped."""
        size = len(log_mass)
        result = np.full(size, -np.inf)
        if moves >= 0:
            if moves < size:
                result[moves:] = log_mass[:size - moves]
        elif -moves < size:
            result[:size + moves] = log_mass[-moves:]
        return result

    def spans(self, moves):
        """Source and target slices of a move by a whole number of lattice points."""
        size = len(self.index)
        if moves >= 0:
            return slice(0, max(size - moves, 0)), slice(min(moves, size), size)
        return slice(min(-moves, size), size), slice(0, max(size + moves, 0))

    def leaving(self, moves):
        """Lattice points from which a move leaves the lattice."""
        target = self.index + moves
        return (target < -self.count) | (target > self.count)


def slip_log10(cell, iterations=20000, check_every=50, tolerance=1e-4, divisions=200, stay=0.25):
    """log10 of the probability per refresh that a cell on its level leaves for a neighbour.

    Power iteration gives the quasi-stationary distribution of the chain
    whose states are the positions within half a level, and the slip is the
    chance of a step across half a level from it. The chain is made lazy (a
    share of the mass stays put each iteration) so that the up-down cycle of
    a cell on its level does not stop it converging.

    The mass spans far more than the range of a float, so it is held as a
    log mass per position times a linear factor. The factors are iterated
    in blocks and folded into the log mass after each block, and every
    convergence check ends a block. A block lasts only as long as no factor
    can overflow, and while the mass still spreads onto empty positions the
    steps are taken in log space.
    """
    if not 0 < stay < 1:
        raise ModelError(f"the share of mass that stays put must lie between 0 and 1 (stay {stay:g})")
    lattice = Lattice(cell, divisions=divisions)
    log_up, log_down = log_decisions(lattice.position, cell.sigma, cell.spacing)
    log_exit = np.logaddexp(np.where(lattice.leaving(lattice.up), log_up, -np.inf),
                            np.where(lattice.leaving(lattice.down), log_down, -np.inf))
    moves = [(*lattice.spans(lattice.up), log_up), (*lattice.spans(lattice.down), log_down)]

    # Start spread over one step either side of the level
    log_mass = np.where(np.abs(lattice.position) <= max(cell.up, cell.down), 0.0, -np.inf)
    log_mass -= logsumexp(log_mass)
    log_stay = np.log(stay)
    log_move = np.log1p(-stay)
    factor = np.empty(len(log_mass))
    following = np.empty(len(log_mass))
    previous = None
    iteration = 0
    while iteration < iterations:
        # Log gain of each move onto a position, against the mass already there
        gains = []
        for source, target, log_step in moves:
            gain = log_mass[source] + log_step[source]
            with np.errstate(invalid="ignore"):
                gains.append(np.where(gain == -np.inf, -np.inf, gain - log_mass[target]))
        peak = max([np.max(gain) for gain in gains if gain.size], default=-np.inf)
        growth = np.logaddexp(log_stay, log_move + np.log(2.0) + peak)

        # Size the block so that no factor passes exp(600), as a step grows the largest by at most exp(growth)
        block = min(check_every - iteration % check_every, iterations - iteration)
        if growth > 0:
            block = min(block, int(600.0 / growth)) if np.isfinite(growth) else 0

        # Step in log space while a gain is beyond a float
        if block == 0:
            moved = np.logaddexp(lattice.shift(log_mass + log_up, lattice.up),
                                 lattice.shift(log_mass + log_down, lattice.down))
            log_mass = np.logaddexp(log_stay + log_mass, log_move + moved)
            iteration += 1
        else:
            weights = [(source, target, (1.0 - stay) * np.exp(gain))
                       for (source, target, _), gain in zip(moves, gains)]
            # Iterate the factors, then fold them into the log mass
            factor[:] = np.isfinite(log_mass)
            for _ in range(block):
                np.multiply(factor, stay, out=following)
                for source, target, weight in weights:
                    following[target] += weight * factor[source]
                factor, following = following, factor
            with np.errstate(divide="ignore"):
                log_mass = log_mass + np.log(factor)
            iteration += block
        log_mass -= log_total(log_mass)

        if iteration % check_every == 0:
            value = log_total(log_mass + log_exit) / LN10
            if previous is not None and abs(value - previous) <= tolerance:
                slip_log10.iterations = iteration
                return float(value)
            previous = value
    raise ModelError(f"slip did not converge in {iterations} iterations")


# Refresh against the transistors

def refresh_positions(start, cell, frames, recorded=None, tie=TIE):
    """Noiseless positions of one cell over frames, and how many decisions came from recorded.

    Where the cell lies within tie of its level, the decision is taken from
    the transistor run's recorded decision of that frame (True for up),
    because there the noiseless direction is a matter of chance.
    """
    positions = [float(start)]
    borrowed = 0
    for frame in range(frames - 1):
        position = positions[-1]
        if abs(position) < tie:
            if recorded is None or frame >= len(recorded):
                raise ModelError(f"frame {frame + 1} is a tie and has no recorded decision")
            step_up = bool(recorded[frame])
            borrowed += 1
        else:
            step_up = position < 0
        positions.append(position + (cell.up if step_up else -cell.down) + cell.drift)
    return np.array(positions), borrowed


def last_frames_mean(positions, frames=2):
    """Mean position over the last frames."""
    positions = np.asarray(positions, dtype=float)
    if len(positions) < frames:
        raise ModelError(f"{len(positions)} frames, fewer than the {frames} to average")
    return float(np.mean(positions[-frames:]))


def compare_refresh(starts, measured, recorded, cells, frames=2):
    """Largest difference of the mean position over the last frames, model less transistors.

    starts holds each cell's start from its level, where the bench placed it.
    measured and recorded hold, for each cell, its distance from its level in
    every frame of the transistor run and the direction it took there.
    Returns the signed difference of largest size and the number of
    decisions taken from the recording.
    """
    if not (len(starts) == len(measured) == len(recorded) == len(cells)) or not cells:
        raise ModelError("starts, measured positions, recorded decisions and cells must cover the same cells")
    differences = []
    borrowed = 0
    for start, positions, decisions, cell in zip(starts, measured, recorded, cells):
        positions = np.asarray(positions, dtype=float)
        if len(decisions) < len(positions) - 1:
            raise ModelError(f"{len(decisions)} recorded decisions for {len(positions)} frames")
        modelled, ties = refresh_positions(start, cell, len(positions), decisions)
        differences.append(last_frames_mean(modelled, frames) - last_frames_mean(positions, frames))
        borrowed += ties
    worst = max(differences, key=abs)
    return float(worst), borrowed


# Write sequence

WRITE_STEPS = 400
LINEAR_FLOOR = 1e-250

# Four writes a batch keep a batch's masses in the cache, and more run slower
BATCH = 4


def support(values):
    """Values with the first and one past the last position where they are not zero."""
    where = np.flatnonzero(values)
    return (values, int(where[0]), int(where[-1]) + 1) if where.size else (values, 0, 0)


class Spread:
    """Masses of several writes on the lattice, zero outside positions low to high."""

    def __init__(self, chains, size, scratch=None):
        self.values = np.zeros((chains, size))
        self.low, self.high = size, 0
        self.scratch = np.empty((chains, size)) if scratch is None else scratch

    def clear(self):
        self.values[:, self.low:self.high] = 0.0
        self.low, self.high = self.values.shape[1], 0

    def keep(self, chains):
        self.values = self.values[chains]

    def widen(self, low, high):
        self.low, self.high = min(self.low, low), max(self.high, high)

    def add(self, other, factor, moves):
        """Add the mass of other times factor, moved by a number of lattice points."""
        values, low, high = factor
        size = self.values.shape[1]
        low = max(low, other.low, -moves)
        high = min(high, other.high, size - moves)
        if low < high:
            product = self.scratch[:len(self.values), :high - low]
            np.multiply(other.values[:, low:high], values[low:high], out=product)
            target = self.values[:, low + moves:high + moves]
            np.add(target, product, out=target)
            self.widen(low + moves, high + moves)

    def gather(self, other):
        """Add the mass of other in place."""
        if other.low < other.high:
            self.values[:, other.low:other.high] += other.values[:, other.low:other.high]
            self.widen(other.low, other.high)

    def total(self):
        return self.values[:, self.low:self.high].sum(axis=1)

    def trim(self, low, high):
        """Drop the mass outside positions low to high, and return its total."""
        below = slice(self.low, max(self.low, low))
        above = slice(min(self.high, high), self.high)
        outside = self.values[:, below].sum(axis=1) + self.values[:, above].sum(axis=1)
        self.values[:, below] = 0.0
        self.values[:, above] = 0.0
        self.low, self.high = max(self.low, low), min(self.high, high)
        if self.low >= self.high:
            self.low, self.high = self.values.shape[1], 0
        return outside


class WriteSequence:
    """The reads and moves of a write on a lattice that reaches two levels past the start."""

    def __init__(self, cell, codes_away=2, divisions=40):
        cell.check()
        self.cell = cell
        self.codes_away = codes_away
        self.lattice = Lattice(cell, span=(codes_away + 2) * cell.spacing, divisions=divisions)
        self.pulses = [self.moves(steps) for steps in SETTLE_PULSE_STEPS]
        self.approach = self.moves(WRITE_PULSE_STEPS)

        # Log probabilities of each read and refresh decision at every position
        position = self.lattice.position
        half = cell.spacing / 2
        self.read_below, _, self.read_above = log_code_read(position, cell.sigma, cell.spacing)
        self.at_up = log_interval((-half - position) / cell.sigma, -position / cell.sigma)
        self.at_down = log_interval(-position / cell.sigma, (half - position) / cell.sigma)
        self.log_up, self.log_down = log_decisions(position, cell.sigma, cell.spacing)
        self.inside = np.abs(position) < half

    def moves(self, steps):
        """Lattice moves of a pulse of steps, up (True) and down (False), with the drift of a frame."""
        cell, pitch = self.cell, self.lattice.pitch
        return {True: int(round((steps * cell.up + cell.drift) / pitch)),
                False: int(round((-steps * cell.down + cell.drift) / pitch))}

    def starts(self, phases):
        """Lattice index of each write's start, below the target and then above it, by phase."""
        pulse_length = WRITE_PULSE_STEPS * max(self.cell.up, self.cell.down)
        starts = []
        for sign in (-1, 1):
            for phase in range(phases):
                start = sign * (self.codes_away * self.cell.spacing + pulse_length * phase / phases)
                starts.append(self.lattice.count + int(round(start / self.lattice.pitch)))
        return starts

    def losses(self, phases=16, settle_frames=100, batch=BATCH):
        """Probability of each write ending on a neighbour, in linear space, a batch of writes at once."""
        starts = self.starts(phases)
        return np.concatenate([self.batch_losses(starts[first:first + batch], settle_frames)
                               for first in range(0, len(starts), batch)])

    def batch_losses(self, starts, settle_frames):
        """Probability of each write from starts ending on a neighbour."""
        lattice = self.lattice
        size = len(lattice.position)
        chains = len(starts)
        stages = len(SETTLE_PULSE_STEPS)
        at_up, at_down = support(np.exp(self.at_up)), support(np.exp(self.at_down))
        read_below, read_above = support(np.exp(self.read_below)), support(np.exp(self.read_above))
        step_up, step_down = support(np.exp(self.log_up)), support(np.exp(self.log_down))
        inside = np.flatnonzero(self.inside)
        inside = (int(inside[0]), int(inside[-1]) + 1)

        def refresh_step(mass, into):
            into.clear()
            into.add(mass, step_up, lattice.up)
            into.add(mass, step_down, lattice.down)
            return into, mass

        # Mass still writing, by the settling pulse that its next target read starts
        scratch = np.empty((chains, size))
        writing = [Spread(chains, size, scratch) for _ in range(stages)]
        after = [Spread(chains, size, scratch) for _ in range(stages)]
        total = Spread(chains, size, scratch)
        finished = Spread(chains, size, scratch)
        writing[0].values[np.arange(chains), starts] = 1.0
        writing[0].widen(min(starts), max(starts) + 1)
        ended = Spread(chains, size, scratch)
        unfinished = np.zeros(chains)
        active = np.arange(chains)

        for step in range(1, WRITE_STEPS + 1):
            for mass in after:
                mass.clear()
            for stage, mass in enumerate(writing):
                if step == 1:
                    finished.add(mass, at_up, 0)
                    finished.add(mass, at_down, 0)
                else:
                    into = finished if stage == stages - 1 else after[stage + 1]
                    into.add(mass, at_up, self.pulses[stage][True])
                    into.add(mass, at_down, self.pulses[stage][False])
            total.clear()
            for mass in writing:
                total.gather(mass)
            after[0].add(total, read_below, self.approach[True])
            after[0].add(total, read_above, self.approach[False])
            writing, after = after, writing
            if step % WRITE_STEPS_BETWEEN_FRAMES == 0:
                for stage in range(stages):
                    writing[stage], after[stage] = refresh_step(writing[stage], after[stage])

            # What is still writing counts as lost, so a write stops once it is far below any figure printed
            remaining = sum(mass.total() for mass in writing)
            with np.errstate(divide="ignore"):
                stopped = (np.log(remaining) < -300) | (step == WRITE_STEPS)
            if stopped.any():
                unfinished[active[stopped]] = remaining[stopped]
                ended.values[active[stopped]] = finished.values[stopped]
                ended.widen(finished.low, finished.high)
                active = active[~stopped]
                for mass in writing + after + [total, finished]:
                    mass.keep(~stopped)
                if not active.size:
                    break

        # Refresh after the write, the cell lost once it leaves its level
        lost = unfinished + ended.trim(*inside)
        mass, moved = ended, Spread(chains, size, scratch)
        for _ in range(settle_frames):
            mass, moved = refresh_step(mass, moved)
            lost += mass.trim(*inside)
        return lost

    def log_losses(self, phases=16, settle_frames=100):
        """Log probability of each write ending on a neighbour, one write at a time, in log space."""
        lattice = self.lattice
        at_up, at_down = self.at_up, self.at_down
        empty = np.full(len(lattice.position), -np.inf)

        def refresh_step(mass):
            return np.logaddexp(lattice.shift(mass + self.log_up, lattice.up),
                                lattice.shift(mass + self.log_down, lattice.down))

        losses = []
        for start in self.starts(phases):
            # Mass still writing, by the settling pulse that its next target read starts
            writing = [empty.copy() for _ in SETTLE_PULSE_STEPS]
            writing[0][start] = 0.0
            finished = empty.copy()

            for step in range(1, WRITE_STEPS + 1):
                after = [empty.copy() for _ in SETTLE_PULSE_STEPS]
                for stage, mass in enumerate(writing):
                    if step == 1:
                        finished = np.logaddexp(finished, np.logaddexp(mass + at_up, mass + at_down))
                    else:
                        length = self.pulses[stage]
                        for read, up in ((at_up, True), (at_down, False)):
                            moved = lattice.shift(mass + read, length[up])
                            if stage == len(SETTLE_PULSE_STEPS) - 1:
                                finished = np.logaddexp(finished, moved)
                            else:
                                after[stage + 1] = np.logaddexp(after[stage + 1], moved)
                    after[0] = np.logaddexp(after[0], lattice.shift(mass + self.read_below, self.approach[True]))
                    after[0] = np.logaddexp(after[0], lattice.shift(mass + self.read_above, self.approach[False]))
                writing = after
                if step % WRITE_STEPS_BETWEEN_FRAMES == 0:
                    writing = [refresh_step(mass) for mass in writing]
                if logsumexp([logsumexp(mass) for mass in writing]) < -300:
                    break
            unfinished = logsumexp([logsumexp(mass) for mass in writing])

            # Refresh after the write, the cell lost once it leaves its level
            lost = [unfinished, logsumexp(np.where(self.inside, -np.inf, finished))]
            mass = np.where(self.inside, finished, -np.inf)
            for _ in range(settle_frames):
                mass = refresh_step(mass)
                lost.append(logsumexp(np.where(self.inside, -np.inf, mass)))
                mass = np.where(self.inside, mass, -np.inf)
            losses.append(logsumexp(lost))
        return np.array(losses)


def write_loss_log10(cell, codes_away=2, phases=16, settle_frames=100, divisions=40):
    """log10 of the fraction of writes that end on a neighbouring level.

    The write starts codes_away levels below (and, separately, above) the
    target, at phases evenly spread over one writing pulse. Each write step
    is a noisy measuring slot and a pulse of ten steps toward the code read.
    From the first slot that reads the target, four pulses of eight, six,
    four and two steps follow, each toward the level as the slot before it
    says (q), and the write ends after the last. Eight steps of 2 mV stay
    inside half the smallest trimmed level spacing, so no settling pulse
    leaves the code. A slot that reads another code goes back to whole
    pulses toward it. A first slot that reads the target ends the write with
    no pulse. The sequencer waits for a second slot to read it too, which
    the model leaves out, because from two codes away a first slot reads the
    target with a probability far below any figure printed. An ordinary refresh frame, one step toward the nearest level,
    comes after every 13 write steps. The refresh that follows the write
    runs settle_frames frames, and a write counts as lost when the cell lies
    half a level or more from the target at any point after it ended.

    The mass only adds, so it is carried in linear space. A float that
    underflows loses less than 1e-307 of it, which could only matter for a
    loss far below any figure printed, but a loss below LINEAR_FLOOR is
    worked out again in log space.
    """
    sequence = WriteSequence(cell, codes_away, divisions)
    loss = float(np.mean(sequence.losses(phases, settle_frames)))
    if loss >= LINEAR_FLOOR:
        return float(np.log10(loss))
    log_losses = sequence.log_losses(phases, settle_frames)
    return float((logsumexp(log_losses) - np.log(len(log_losses))) / LN10)
