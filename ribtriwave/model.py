"""Period-level model of the calibrated triangle generator.

Every parameter is a block measurement at one corner. The triangle is built
edge by edge: each slope follows the time-to-voltage curve of its ramp, scaled
by the trim, until the comparator's delay after its threshold, where the turn
of the integrator adds its step and residual. The follower then acts on the
sampled vint through its dc transfer and its closed-loop response.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from ribtriwave import measure

CLOCKS_PER_PERIOD = 32
RESTART_CYCLES = 8
GUARD_CYCLES = 1
HOLD_RESET_CYCLES = 32
LOCK_CHANGES = 4
CYCLE_LIMIT = 255 * CLOCKS_PER_PERIOD // (CLOCKS_PER_PERIOD + RESTART_CYCLES + GUARD_CYCLES)
PERIODS = measure.PERIODS


class ModelError(ValueError):
    """The parameters cannot give a calibrated triangle."""


@dataclass
class Comparator:
    low: float          # vL, V
    high: float         # vH, V
    delay_low: float    # from vint crossing vL to cmpo at half supply, s
    delay_high: float
    kick_low: float     # charge drawn from vint at the turn, C
    kick_high: float


@dataclass
class Turn:
    step: float                 # offset of the new slope's line at the edge, V
    offset: np.ndarray          # time from the edge, s
    residual: np.ndarray        # vint less the two lines, V

    def at(self, tau):
        return np.interp(tau, self.offset, self.residual, left=0.0, right=0.0)


@dataclass
class Ramp:
    """Time as a polynomial of vint on each slope, measured at the hold reset level."""
    rise: np.ndarray            # coefficients, highest power first
    fall: np.ndarray
    top: Turn
    bottom: Turn
    release: Turn               # step from the restart level as the window opens
    low: float                  # vint range that the fit covers
    high: float

    def curve(self, rising):
        return self.rise if rising else self.fall

    def slope(self, level, rising):
        derivative = np.polyder(self.rise if rising else self.fall)
        return 1.0 / np.polyval(derivative, level)


@dataclass
class Trim:
    """Net currents into vint against the hold voltage; the reset level is the reference."""
    reset: float
    hold: np.ndarray
    rising: np.ndarray
    falling: np.ndarray
    rising_reset: float
    falling_reset: float

    def __post_init__(self):
        order = np.argsort(self.hold)
        self._rise = PchipInterpolator(self.hold[order], self.rising[order] / self.rising_reset)
        self._fall = PchipInterpolator(self.hold[order], self.falling[order] / self.falling_reset)

    def gain(self, vh, rising):
        """Current at vh against the current at the reset level."""
        if not self.hold.min() <= vh <= self.hold.max():
            raise ModelError(f"hold at {vh:.3f} V is outside the trim table")
        return float(self._rise(vh) if rising else self._fall(vh))


@dataclass
class Hold:
    """Hold steps as straight lines in vh, and the droop of the frozen hold."""
    reset: float
    fine_up: np.ndarray         # polyfit coefficients of the step against vh
    fine_down: np.ndarray
    coarse_up: np.ndarray
    coarse_down: np.ndarray
    droop: np.ndarray           # dvh/dt against vh, V/s

    def share(self, vh, finished, coarse):
        """vh after one share: down when the period had ended, else up."""
        if finished:
            line = self.coarse_down if coarse else self.fine_down
        else:
            line = self.coarse_up if coarse else self.fine_up
        return vh + np.polyval(line, vh)


@dataclass
class Follower:
    level: np.ndarray           # dc transfer: input
    output: np.ndarray          # and output, V
    frequency: np.ndarray       # closed-loop response, Hz
    response: np.ndarray        # complex, normalised to its lowest frequency

    def apply(self, step, wave):
        """Output for a uniformly sampled input, through the dc transfer and the response."""
        static = np.interp(wave, self.level, self.output)
        spectrum = np.fft.rfft(static)
        frequency = np.fft.rfftfreq(static.size, step)
        log_f = np.log10(np.maximum(frequency, self.frequency[0]))
        grid = np.log10(self.frequency)
        gain = np.interp(log_f, grid, np.abs(self.response), right=np.abs(self.response[-1]))
        phase = np.interp(log_f, grid, np.unwrap(np.angle(self.response)),
                          right=np.unwrap(np.angle(self.response))[-1])
        return np.fft.irfft(spectrum * gain * np.exp(1j * phase), static.size)


@dataclass
class Range:
    tref: float
    vinit: float                # restart level
    comparator: Comparator
    ramp: Ramp
    trim: Trim
    capacitance: float          # of vint, from the ramp and the trim currents
    noise: float = 0.0          # relative sigma of each slope's duration (estimate from .noise)


@dataclass
class Generator:
    vdd: float
    fast: Range
    slow: Range
    hold: Hold
    follower: Follower
    seed: int = 1
    notes: list = field(default_factory=list)


# triangle

def edges(generator, part, vh, start, stop, droop=False, jitter=None):
    """Comparator edges from a release at the restart level until time stop.

    Each slope runs on its own time curve, scaled by the trim at the hold
    voltage of its start, until one comparator delay after its threshold.
    Returns (time, level before the turn, rising after the edge) rows and the
    release level.
    """
    ramp = part.ramp
    time = 0.0
    level = start + ramp.release.step
    rows = []
    rising = True
    index = 0
    while time < stop:
        hold = vh + (np.polyval(generator.hold.droop, vh) * time if droop else 0.0)
        scale = 1.0 + (jitter[index] if jitter is not None else 0.0)
        index += 1
        threshold, delay = _threshold(part, rising)
        if (threshold - level) * (1 if rising else -1) <= 0:
            raise ModelError(f"a slope starts at {level:.3f} V, beyond its threshold of "
                             f"{threshold:.3f} V")
        gain = part.trim.gain(hold, rising)
        curve = ramp.curve(rising)
        crossing = (np.polyval(curve, threshold) - np.polyval(curve, level)) * scale / gain
        edge = _after(curve, threshold, delay * gain / scale)
        time += crossing + delay
        rows.append((time, edge, not rising))
        level = _after_turn(part, rising, edge)
        rising = not rising
    return rows, start + ramp.release.step


def _threshold(part, rising):
    """The comparator's threshold that ends a slope, and its delay there."""
    comparator = part.comparator
    if rising:
        return comparator.high, comparator.delay_high
    return comparator.low, comparator.delay_low


def _ending_turn(part, rising):
    """The integrator's turn and the comparator's kickback that end a slope."""
    if rising:
        return part.ramp.top, part.comparator.kick_high
    return part.ramp.bottom, part.comparator.kick_low


def _after_turn(part, rising, level):
    """vint just after the turn that ends a slope at level."""
    turn, kick = _ending_turn(part, rising)
    return level + turn.step - kick / part.capacitance


def _after(curve, level, duration):
    """Level reached a given time after passing level on a slope's time curve."""
    target = np.polyval(curve, level) + duration
    shifted = np.array(curve, dtype=float)
    shifted[-1] -= target
    roots = np.roots(shifted)
    real = roots[np.abs(roots.imag) < 1e-9].real
    if real.size == 0:
        raise ModelError("the slope's time curve cannot be inverted")
    return float(real[np.argmin(np.abs(real - level))])


def window_time(generator, part, vh):
    """Time from the release to the comparator's first rise: one whole period in calibration."""
    rows, _ = edges(generator, part, vh, part.vinit, 1e-12)
    rows, _ = edges(generator, part, vh, part.vinit, rows[0][0] + 1e-12)
    return rows[1][0]


def window_decision(generator, part, vh):
    """dec of one calibration window, and the comparator's rising edges in it."""
    rows, _ = edges(generator, part, vh, part.vinit, part.tref)
    state = True
    rises = 0
    for time, _, rising in rows:
        if time > part.tref:
            break
        state = rising
        rises += rising
    return state, rises


def calibrate(generator, part):
    """The sequencer's loop from the hold reset: shares until lock, as tw_seq counts them.

    Returns the hold voltage after each share, the decisions and the number
    of windows to lock.
    """
    hold = generator.hold
    vh = hold.reset
    coarse = True
    last = None
    changes = 0
    history, decisions = [], []
    for window in range(1, CYCLE_LIMIT + 1):
        finished, rises = window_decision(generator, part, vh)
        if rises >= 2:
            raise ModelError(f"false lock: {rises} comparator edges in window {window}")
        vh = hold.share(vh, finished, coarse)
        history.append(vh)
        decisions.append(finished)
        if last is not None and finished != last:
            if coarse:
                coarse = False
            else:
                changes += 1
        last = finished
        if changes >= LOCK_CHANGES:
            return np.array(history), np.array(decisions), window
    raise ModelError(f"no lock in {CYCLE_LIMIT} windows")


def lock_periods(windows):
    clocks = GUARD_CYCLES + HOLD_RESET_CYCLES + windows * (
        CLOCKS_PER_PERIOD + GUARD_CYCLES + RESTART_CYCLES)
    return clocks / CLOCKS_PER_PERIOD


def trajectory(generator, part, vh, periods, step, noise=True):
    """vint after lock on a uniform grid, from the release of the last restart.

    With noise, each slope's duration carries a seeded random share of the
    estimated current-source noise.
    """
    count = 2 * periods + 8
    jitter = None
    if noise and part.noise > 0:
        rng = np.random.default_rng(generator.seed)
        jitter = part.noise * rng.standard_normal(count + 4)
    stop = (periods + 2.5) * part.tref
    rows, level = edges(generator, part, vh, part.vinit, stop, droop=True, jitter=jitter)
    time = np.arange(0.0, stop, step)
    wave = np.empty_like(time)

    # each slope between its edges, on its own time curve
    ramp = part.ramp
    start_time, start_level, rising = 0.0, level, True
    for edge_time, edge_level, next_rising in rows:
        span = (time >= start_time) & (time < edge_time)
        wave[span] = _segment(ramp.curve(rising), start_level, edge_level, start_time,
                              edge_time, time[span])
        start_time = edge_time
        start_level = _after_turn(part, rising, edge_level)
        rising = next_rising
    span = time >= start_time
    wave[span] = start_level

    # turn residuals and the release
    wave += ramp.release.at(time)
    for edge_time, _, next_rising in rows:
        wave += _ending_turn(part, not next_rising)[0].at(time - edge_time)
    return time, wave


def _segment(curve, start_level, stop_level, start_time, stop_time, time):
    """Levels on one slope, the time curve stretched to fit its measured ends."""
    levels = np.linspace(start_level, stop_level, 2001)
    curve_time = np.polyval(curve, levels)
    curve_time = start_time + (curve_time - curve_time[0]) * (
        (stop_time - start_time) / (curve_time[-1] - curve_time[0]))
    return np.interp(time, curve_time, levels)


def output(generator, part, vh, periods=PERIODS, noise=True):
    """Follower output after lock and the time grid."""
    # a fine grid, because each vertex's level on it sets which end codes count
    step = part.tref / 20000
    time, wave = trajectory(generator, part, vh, periods, step, noise)
    return time, generator.follower.apply(step, wave)


def figures(generator, part, noise=True):
    """Calibration, the frozen periods after lock and their histogram, one range."""
    history, decisions, windows = calibrate(generator, part)
    vh = history[-1]
    time, out = output(generator, part, vh, noise=noise)
    _, errors, samples, codes, dnl, inl = measure.frozen_record(time, out, generator.vdd,
                                                                part.tref, 0.0)
    return {
        "worst_position_inl": measure.worst_position_inl(samples, generator.vdd)[0],
        "samples": samples,
        "vh": vh, "history": history, "decisions": decisions, "windows": windows,
        "lock_periods": lock_periods(windows), "errors": errors, "codes": codes, "dnl": dnl,
        "inl": inl, "time": time, "out": out,
    }


# parameters from block records

def _line(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise ModelError("too few samples to fit a line")
    return np.polyfit(time[keep], wave[keep], 1)


def _turn(time, wave, centre, guard, reach, before=None):
    """Step and residual of vint at one edge, against straight lines either side."""
    after = _line(time, wave, centre + guard, centre + reach)
    if before is None:
        before = _line(time, wave, centre - reach, centre - guard)
    offset = np.linspace(-guard, 2 * guard, 600)
    local = np.interp(centre + offset, time, wave)
    lines = np.where(offset < 0, np.polyval(before, centre + offset),
                     np.polyval(after, centre + offset))
    return np.polyval(after, centre) - np.polyval(before, centre), offset, local - lines


def fit_ramp(time, wave, release, vinit, marks, span, order=3):
    """Time curves of both slopes, the turns at the given cmpo edges and the release.

    marks alternates falling and rising edges of cmpo, starting with the
    first fall after the release. Each time curve is one polynomial of the
    given order in vint, with its own constant for each slope of the record.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(marks) < 4 or len(marks) % 2:
        raise ModelError("the ramp record needs two whole triangles")
    guard = 0.04 * span
    reach = 0.15 * span
    bounds = [release] + list(marks)
    curves = []
    for rising in (True, False):
        rows, targets, pieces = [], [], []
        for number, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
            if (number % 2 == 0) != rising:
                continue
            keep = (time > start + guard) & (time < stop - guard)
            if np.count_nonzero(keep) < 16:
                raise ModelError("too few samples on a slope of the ramp record")
            pieces.append((wave[keep], time[keep]))
        levels = np.concatenate([p[0] for p in pieces])
        powers = np.vander(levels, order + 1)[:, :-1]
        constants = np.zeros((levels.size, len(pieces)))
        first = 0
        for column, (piece, piece_time) in enumerate(pieces):
            constants[first:first + piece.size, column] = 1.0
            first += piece.size
            targets.append(piece_time)
        rows = np.hstack([powers, constants])
        solution, *_ = np.linalg.lstsq(rows, np.concatenate(targets), rcond=None)
        curves.append(np.append(solution[:order], 0.0))
        if not np.all(np.diff(np.polyval(curves[-1], np.sort(levels))) * (1 if rising else -1) > 0):
            raise ModelError("a slope of the ramp record is not monotonic")
    tops = [_turn(time, wave, centre, guard, reach) for centre in marks[0::2]]
    bottoms = [_turn(time, wave, centre, guard, reach) for centre in marks[1::2]]
    flat = np.array([0.0, vinit])
    release_turn = _turn(time, wave, release, guard, reach, before=flat)

    def average(turns):
        return Turn(float(np.mean([t[0] for t in turns])), turns[0][1],
                    np.mean([t[2] for t in turns], axis=0))

    top_of_fit = float(np.max(wave[(time > release) & (time < marks[-1])]))
    return Ramp(rise=curves[0], fall=curves[1], top=average(tops), bottom=average(bottoms),
                release=Turn(float(release_turn[0]), release_turn[1], release_turn[2]),
                low=float(vinit), high=top_of_fit)
