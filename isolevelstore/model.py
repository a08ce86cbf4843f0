"""Error model of partial incremental refresh."""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp

SPACING = 37.5e-3
FRAME = 200e-6
WRITE_PULSE_STEPS = 10
SETTLE_PULSE_STEPS = (10, 5, 2.5)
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
    with np.errstate(divide="ignore"):
        return np.where(value > -np.log(2.0), np.log(-np.expm1(value)), np.log1p(-np.exp(value)))


def log_interval(lower, upper):
    """log P(lower < Z < upper) for a standard normal Z, from tails that do not cancel."""
    lower, upper = np.broadcast_arrays(np.asarray(lower, dtype=float), np.asarray(upper, dtype=float))
    with np.errstate(invalid="ignore", divide="ignore"):
        # Above zero, subtract upper tails; elsewhere lower ones
        tail_lower = log_ndtr(-lower)
        tail_upper = log_ndtr(-upper)
        from_tails = tail_lower + log1mexp(tail_upper - tail_lower)
        cdf_lower = log_ndtr(lower)
        cdf_upper = log_ndtr(upper)
        from_cdf = cdf_upper + log1mexp(cdf_lower - cdf_upper)
    return np.where(lower > 0, from_tails, from_cdf)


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

    def leaving(self, moves):
        """Lattice points from which a move leaves the lattice."""
        target = self.index + moves
        return (target < -self.count) | (target > self.count)


def slip_log10(cell, iterations=20000, check_every=50, tolerance=1e-4, divisions=200, stay=0.25):
    """log10 of the probability per refresh that a cell on its level leaves for a neighbour.

    Power iteration in log space gives the quasi-stationary distribution of
    the chain whose states are the positions within half a level, and the
    slip is the chance of a step across half a level from it. The chain is
    made lazy (a share of the mass stays put each iteration) so that the
    up-down cycle of a cell on its level does not stop it converging.
    """
    lattice = Lattice(cell, divisions=divisions)
    log_up, log_down = log_decisions(lattice.position, cell.sigma, cell.spacing)
    log_exit = np.logaddexp(np.where(lattice.leaving(lattice.up), log_up, -np.inf),
                            np.where(lattice.leaving(lattice.down), log_down, -np.inf))

    # Start spread over one step either side of the level
    log_mass = np.where(np.abs(lattice.position) <= max(cell.up, cell.down), 0.0, -np.inf)
    log_mass -= logsumexp(log_mass)
    log_stay = np.log(stay)
    log_move = np.log1p(-stay)
    previous = None
    for iteration in range(1, iterations + 1):
        moved = np.logaddexp(lattice.shift(log_mass + log_up, lattice.up),
                             lattice.shift(log_mass + log_down, lattice.down))
        log_mass = np.logaddexp(log_stay + log_mass, log_move + moved)
        log_mass -= logsumexp(log_mass)
        if iteration % check_every == 0:
            value = logsumexp(log_mass + log_exit) / LN10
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

def write_loss_log10(cell, codes_away=2, phases=16, settle_frames=100, divisions=40):
    """log10 of the fraction of writes that end on a neighbouring level.

    The write starts codes_away levels below (and, separately, above) the
    target, at phases evenly spread over one writing pulse. Each write step
    is a noisy measuring slot and a pulse of ten steps toward the code read.
    From the first slot that reads the target, three pulses of ten, five and
    two and a half steps follow, each toward the level as the slot before it
    says (q), and the write ends after the last. A first slot that reads the
    target ends the write with no pulse, and a slot that reads another code
    goes back to whole pulses toward it. An ordinary refresh frame, one step
    toward the nearest level, comes after every 13 write steps. The refresh
    that follows the write runs settle_frames frames, and a write counts as
    lost when the cell lies half a level or more from the target at any
    point after it ended.
    """
    cell.check()
    lattice = Lattice(cell, span=(codes_away + 2) * cell.spacing, divisions=divisions)

    def moves(steps):
        return {True: int(round((steps * cell.up + cell.drift) / lattice.pitch)),
                False: int(round((-steps * cell.down + cell.drift) / lattice.pitch))}

    pulses = [moves(steps) for steps in SETTLE_PULSE_STEPS]
    approach = pulses[0]
    half = cell.spacing / 2
    read_below, _, read_above = log_code_read(lattice.position, cell.sigma, cell.spacing)
    at_up = log_interval((-half - lattice.position) / cell.sigma, -lattice.position / cell.sigma)
    at_down = log_interval(-lattice.position / cell.sigma, (half - lattice.position) / cell.sigma)
    log_up, log_down = log_decisions(lattice.position, cell.sigma, cell.spacing)
    inside = np.abs(lattice.position) < half
    pulse_length = WRITE_PULSE_STEPS * max(cell.up, cell.down)
    empty = np.full(len(lattice.position), -np.inf)

    def refresh_step(mass):
        return np.logaddexp(lattice.shift(mass + log_up, lattice.up), lattice.shift(mass + log_down, lattice.down))

    losses = []
    for sign in (-1, 1):
        for phase in range(phases):
            start = sign * (codes_away * cell.spacing + pulse_length * phase / phases)
            # Mass still writing, by the settling pulse that its next target read starts
            writing = [empty.copy() for _ in SETTLE_PULSE_STEPS]
            writing[0][lattice.count + int(round(start / lattice.pitch))] = 0.0
            finished = empty.copy()

            for step in range(1, 401):
                after = [empty.copy() for _ in SETTLE_PULSE_STEPS]
                for stage, mass in enumerate(writing):
                    if step == 1:
                        finished = np.logaddexp(finished, np.logaddexp(mass + at_up, mass + at_down))
                    else:
                        length = pulses[stage]
                        for read, up in ((at_up, True), (at_down, False)):
                            moved = lattice.shift(mass + read, length[up])
                            if stage == len(SETTLE_PULSE_STEPS) - 1:
                                finished = np.logaddexp(finished, moved)
                            else:
                                after[stage + 1] = np.logaddexp(after[stage + 1], moved)
                    after[0] = np.logaddexp(after[0], lattice.shift(mass + read_below, approach[True]))
                    after[0] = np.logaddexp(after[0], lattice.shift(mass + read_above, approach[False]))
                writing = after
                if step % WRITE_STEPS_BETWEEN_FRAMES == 0:
                    writing = [refresh_step(mass) for mass in writing]
                # What is still writing counts as lost, so stop once it is far below any figure printed
                if logsumexp([logsumexp(mass) for mass in writing]) < -300:
                    break
            unfinished = logsumexp([logsumexp(mass) for mass in writing])

            # Refresh after the write, the cell lost once it leaves its level
            lost = [unfinished, logsumexp(np.where(inside, -np.inf, finished))]
            mass = np.where(inside, finished, -np.inf)
            for _ in range(settle_frames):
                mass = refresh_step(mass)
                lost.append(logsumexp(np.where(inside, -np.inf, mass)))
                mass = np.where(inside, mass, -np.inf)
            losses.append(logsumexp(lost))
    return float((logsumexp(losses) - np.log(len(losses))) / LN10)
