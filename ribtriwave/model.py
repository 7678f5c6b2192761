"""Period-level model of the calibrated triangle generator.

Every parameter is a block measurement at one corner. The triangle is built
edge by edge: each slope follows the time-to-voltage curve of its ramp and the
charge that the comparator's input draws on the way, scaled by the trim, until
the comparator's delay after its threshold, where the turn of the integrator
adds its step and residual. The follower then acts on the sampled vint through
its dc transfer and its closed-loop response.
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
class Input:
    """Charge drawn through the comparator's input against vint, with one threshold active."""
    level: np.ndarray           # increasing, V
    charge: np.ndarray          # C

    def at(self, level):
        level = np.asarray(level, dtype=float)
        if np.min(level) < self.level[0] or np.max(level) > self.level[-1]:
            raise ModelError(f"vint from {np.min(level):.3f} to {np.max(level):.3f} V is outside "
                             f"the comparator's input record")
        return np.interp(level, self.level, self.charge)

    def capacitance(self, level):
        return float(np.interp(level, self.level, np.gradient(self.charge, self.level)))


@dataclass
class Kick:
    """Charge drawn from vint as the comparator switches, against time from its trip."""
    offset: np.ndarray          # s
    charge: np.ndarray          # C, from the trip

    @property
    def total(self):
        return float(self.charge[-1])

    def at(self, tau):
        return np.interp(tau, self.offset, self.charge, left=0.0, right=self.charge[-1])


@dataclass
class Comparator:
    low: float          # vL, V
    high: float         # vH, V
    delay_low: float    # from vint crossing vL to cmpo at half supply, s
    delay_high: float
    kick_low: Kick
    kick_high: Kick
    rising: Input = None        # input while vH is the threshold
    falling: Input = None       # and while vL is
    slope: float = None         # ramp of the delays, V/s
    steep_slope: float = None   # a steeper ramp
    steep_delay_low: float = None
    steep_delay_high: float = None

    def delay(self, rising, slope):
        """Delay at the threshold that ends a slope, for vint moving at slope there.

        The comparator decides sooner on a steeper ramp, because its overdrive
        grows faster. The delay follows the power law through the two ramps.
        Where an input offset makes either delay negative (the 100 us range,
        hot, at vH), it is an offset time that goes as 1/slope plus a fixed
        time, through the same two ramps.
        """
        delay = self.delay_high if rising else self.delay_low
        if self.slope is None:
            return delay
        steep = self.steep_delay_high if rising else self.steep_delay_low
        if delay > 0 and steep > 0:
            power = np.log(steep / delay) / np.log(self.steep_slope / self.slope)
            return delay * (abs(slope) / self.slope) ** power
        offset = (delay - steep) / (1.0 / self.slope - 1.0 / self.steep_slope)
        return delay + offset * (1.0 / abs(slope) - 1.0 / self.slope)

    def charge(self, level, rising):
        """Input charge at level on a slope, held beyond the trip that ends the slope."""
        if rising:
            return 0.0 if self.rising is None else self.rising.at(
                np.minimum(level, self.rising.level[-1]))
        return 0.0 if self.falling is None else self.falling.at(
            np.maximum(level, self.falling.level[0]))


@dataclass
class Turn:
    step: float                 # offset of the new slope's line at the edge, V
    offset: np.ndarray          # time from the edge, s
    residual: np.ndarray        # vint less the two lines, V

    def at(self, tau):
        return np.interp(tau, self.offset, self.residual, left=0.0, right=0.0)


@dataclass
class Ramp:
    """Time as a polynomial of vint on each slope, measured at the hold reset level.

    The ramp run has no comparator on vint; its input charge is added per slope.
    """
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
    Returns (time, level before the turn, rising after the edge, comparator
    delay) rows and the release level.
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
        threshold = _threshold(part, rising)
        if (threshold - level) * (1 if rising else -1) <= 0:
            raise ModelError(f"a slope starts at {level:.3f} V, beyond its threshold of "
                             f"{threshold:.3f} V")
        gain = part.trim.gain(hold, rising)
        crossing = (slope_time(part, threshold, rising) - slope_time(part, level, rising)) * (
            scale / gain)
        delay = part.comparator.delay(rising, _approach(part, threshold, rising) * gain / scale)
        edge = _after(ramp.curve(rising), threshold, delay * gain / scale)
        time += crossing + delay
        rows.append((time, edge, not rising, delay))
        level = _after_turn(part, rising, edge)
        rising = not rising
    return rows, start + ramp.release.step


def slope_time(part, level, rising):
    """Time on a slope at the reset level: the ramp's curve and the comparator's input charge."""
    current = part.trim.rising_reset if rising else -part.trim.falling_reset
    return np.polyval(part.ramp.curve(rising), level) + part.comparator.charge(level, rising) / current


def _threshold(part, rising):
    """The comparator's threshold that ends a slope."""
    return part.comparator.high if rising else part.comparator.low


def _approach(part, threshold, rising, travel=0.02):
    """Slope of vint over its last travel before a threshold, at the reset level."""
    start = threshold - travel if rising else threshold + travel
    return (threshold - start) / (slope_time(part, threshold, rising)
                                  - slope_time(part, start, rising))


def _ending_turn(part, rising):
    """The integrator's turn and the comparator's kickback that end a slope."""
    if rising:
        return part.ramp.top, part.comparator.kick_high
    return part.ramp.bottom, part.comparator.kick_low


def _after_turn(part, rising, level):
    """vint just after the turn that ends a slope at level."""
    turn, kick = _ending_turn(part, rising)
    return level + turn.step - kick.total / part.capacitance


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
    for time, _, rising, _ in rows:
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
    for edge_time, edge_level, next_rising, _ in rows:
        span = (time >= start_time) & (time < edge_time)
        wave[span] = _segment(part, rising, start_level, edge_level, start_time, edge_time,
                              time[span])
        start_time = edge_time
        start_level = _after_turn(part, rising, edge_level)
        rising = next_rising
    span = time >= start_time
    wave[span] = start_level

    # turn residuals, the release, and each kick as it flows against its step at the edge
    wave += ramp.release.at(time)
    for edge_time, _, next_rising, delay in rows:
        turn, kick = _ending_turn(part, not next_rising)
        trip = edge_time - delay
        wave += turn.at(time - edge_time)
        wave -= (kick.at(time - trip) - kick.total * (time >= edge_time)) / part.capacitance
    return time, wave


def _segment(part, rising, start_level, stop_level, start_time, stop_time, time):
    """Levels on one slope, the time curve stretched to fit its measured ends."""
    levels = np.linspace(start_level, stop_level, 2001)
    curve_time = slope_time(part, levels, rising)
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

def _on_curve(time, wave, curve, start, stop):
    """vint against time on a slope's time curve, placed on the record between start and stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise ModelError("too few samples to place a slope's time curve")
    offset = np.mean(time[keep] - np.polyval(curve, wave[keep]))
    levels = np.linspace(wave[keep].min() - 0.2, wave[keep].max() + 0.2, 4001)
    times = np.polyval(curve, levels) + offset
    order = np.argsort(times)
    return lambda at: np.interp(at, times[order], levels[order])


def _turn(time, wave, centre, guard, reach, before, after):
    """Step and residual of vint at one edge, against the slopes' time curves either side.

    before and after are the time curves of the ending and the new slope, or
    a fixed level for the ending side.
    """
    if np.isscalar(before):
        level = float(before)
        ending = lambda at: np.full(np.shape(at), level)
    else:
        ending = _on_curve(time, wave, before, centre - reach, centre - guard)
    new = _on_curve(time, wave, after, centre + guard, centre + reach)
    offset = np.linspace(-guard, 2 * guard, 600)
    local = np.interp(centre + offset, time, wave)
    lines = np.where(offset < 0, ending(centre + offset), new(centre + offset))
    return float(new(centre) - ending(centre)), offset, local - lines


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
    rise, fall = curves
    tops = [_turn(time, wave, centre, guard, reach, rise, fall) for centre in marks[0::2]]
    bottoms = [_turn(time, wave, centre, guard, reach, fall, rise) for centre in marks[1::2]]
    release_turn = _turn(time, wave, release, guard, reach, vinit, rise)

    def average(turns):
        return Turn(float(np.mean([t[0] for t in turns])), turns[0][1],
                    np.mean([t[2] for t in turns], axis=0))

    top_of_fit = float(np.max(wave[(time > release) & (time < marks[-1])]))
    return Ramp(rise=curves[0], fall=curves[1], top=average(tops), bottom=average(bottoms),
                release=Turn(float(release_turn[0]), release_turn[1], release_turn[2]),
                low=float(vinit), high=top_of_fit)


def fit_input(time, vint, current, starts, trips, windows, step=1e-3):
    """The comparator's input charge with each threshold active, and the kick of each trip.

    vint falls through vL at trips[0] and then rises through vH at trips[1];
    starts gives where each ramp has settled. The kick is the charge drawn
    over the window after a trip, less what the input draws in its new state
    over the same travel of vint, against time from the trip. Returns the
    inputs with vL and with vH active and the kicks at vL and at vH.
    """
    time = np.asarray(time, dtype=float)
    vint = np.asarray(vint, dtype=float)
    current = np.asarray(current, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))

    def state(start, stop, sign):
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 16:
            raise ModelError("too few points on a ramp of the comparator record")
        level = np.append(vint[keep], np.interp(stop, time, vint))[::sign]
        drawn = np.append(charge[keep], np.interp(stop, time, charge))[::sign]
        if np.any(np.diff(level) < 0):
            raise ModelError("vint turns back on a ramp of the comparator record")

        # nine printed digits repeat a slowly moving vint: each level is read once
        once = np.concatenate(([True], np.diff(level) > 0))
        level, drawn = level[once], drawn[once]
        grid = np.append(np.arange(level[0], level[-1] - 0.5 * step, step), level[-1])
        drawn = np.interp(grid, level, drawn)
        return Input(grid, drawn - drawn[0])

    def kick(trip, window, new):
        offset = np.linspace(0.0, window, 400)
        drawn = np.interp(trip + offset, time, charge) - np.interp(trip, time, charge)
        travel = new.at(np.interp(trip + offset, time, vint)) - new.at(np.interp(trip, time, vint))
        return Kick(offset, drawn - travel)

    falling = state(starts[0], trips[0], -1)
    rising = state(starts[1], trips[1], 1)
    return falling, rising, kick(trips[0], windows[0], rising), kick(trips[1], windows[1], falling)
