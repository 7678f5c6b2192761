"""Period, slope-linearity, swing and histogram measurements on a sampled triangle wave."""

import re

import numpy as np


PERIODS = 13
SAMPLES = 65536


class MeasurementError(ValueError):
    """The record cannot give the figure asked for."""


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}


def spice_number(text):
    """A number as SPICE reads it: 1.1u, 0.9U, 2meg, 1e-6, 3.3V (trailing unit letters ignored)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*\s*",
                         str(text), re.I)
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_table(path, columns):
    """Read an ngspice wrdata file of (time, value) column pairs.

    Returns the time vector of the first pair and one value vector for each
    of the named columns, in order. ngspice writes time with nine
    significant digits, so two points closer than that come out alike; a
    repeated time is read once, at its first row. Time that runs back is an
    error.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(columns)} for {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite samples")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        back = data[1:, 0][step < 0][0]
        raise MeasurementError(f"{path}: time runs back at {back:.9g} s")
    data = data[np.concatenate(([True], step > 0))]
    if data.shape[0] < 3:
        raise MeasurementError(f"{path}: too few samples")
    time = data[:, 0]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasurementError("time and value must be equal 1-D vectors of 3 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated linearly."""
    time, value = _check(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level):
    """Periods between successive rising crossings of level."""
    edges = crossings(time, value, level, rising=True)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising crossings")
    return np.diff(edges)


def period_errors_pct(time, value, level, reference):
    """Each period's error against the reference period, in percent (signed)."""
    if reference <= 0:
        raise MeasurementError("reference period must be positive")
    return 100.0 * (periods(time, value, level) - reference) / reference


def _segments(time, value, level):
    """Index ranges of the whole slopes, cut at the peaks and valleys between crossings."""
    rise = crossings(time, value, level, rising=True)
    fall = crossings(time, value, level, rising=False)
    marks = sorted([(t, True) for t in rise] + [(t, False) for t in fall])
    turns = []
    for (start, rising), (stop, _) in zip(marks[:-1], marks[1:]):
        window = np.nonzero((time >= start) & (time <= stop))[0]
        if window.size == 0:
            continue
        pick = np.argmax(value[window]) if rising else np.argmin(value[window])
        turns.append(window[pick])
    return list(zip(turns[:-1], turns[1:]))


def slope_errors_pct(time, value, level, central=0.9):
    """Largest deviation of each whole slope from its best-fit line.

    The fit covers the central share of the slope's own span in voltage.
    Each result is a share of that slope's span, in percent. Only slopes
    bounded by two turning points are measured.
    """
    time, value = _check(time, value)
    results = []
    for first, last in _segments(time, value, level):
        t = time[first:last + 1]
        v = value[first:last + 1]
        low, high = min(v[0], v[-1]), max(v[0], v[-1])
        span = high - low
        if span <= 0:
            raise MeasurementError("flat slope")
        margin = 0.5 * (1.0 - central) * span
        keep = (v >= low + margin) & (v <= high - margin)
        if np.count_nonzero(keep) < 8:
            raise MeasurementError("too few samples on a slope")
        fit = np.polyfit(t[keep], v[keep], 1)
        residual = v[keep] - np.polyval(fit, t[keep])
        results.append(100.0 * np.max(np.abs(residual)) / span)
    if not results:
        raise MeasurementError("no whole slope in the record")
    return np.array(results)


def swings(time, value, level):
    """Peak-to-peak value in each period between rising crossings of level."""
    time, value = _check(time, value)
    edges = crossings(time, value, level, rising=True)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising crossings")
    result = []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (time >= start) & (time <= stop)
        result.append(np.max(value[window]) - np.min(value[window]))
    return np.array(result)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return values[np.argmax(np.abs(values))]


def coherent_record(time, value, level, periods=PERIODS, samples=SAMPLES):
    """Resample exactly the given number of periods onto an even grid.

    The record starts at the first rising crossing of level and ends one
    sample before the crossing that closes the last period, so the samples
    fall at a different phase in every period. Values between the
    simulator's points are interpolated linearly.
    """
    time, value = _check(time, value)
    if periods < 1 or samples < 2 * periods:
        raise MeasurementError("too few periods or samples asked for")
    edges = crossings(time, value, level, rising=True)
    if edges.size < periods + 1:
        raise MeasurementError(
            f"{max(edges.size - 1, 0)} whole periods in the record, {periods} needed")
    start, stop = edges[0], edges[periods]
    grid = start + (stop - start) * np.arange(samples) / samples
    return np.interp(grid, time, value)


def _codes(record, vdd, periods, bits):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16 * periods:
        raise MeasurementError(f"record of {record.size} samples is too short for {periods} periods")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("non-finite sample in the record")
    if not vdd > 0:
        raise MeasurementError("supply must be positive")
    full = 2 ** bits
    return record, np.clip(np.floor(record / vdd * full), 0, full - 1).astype(int), full


def _covered(record, codes, periods):
    """First and last code that both slopes of every period cover fully."""
    bounds = np.round(np.arange(periods + 1) * record.size / periods).astype(int)
    valleys, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        part = record[first:last]
        low, high = np.argmin(part), np.argmax(part)
        if low in (0, part.size - 1) or high in (0, part.size - 1):
            raise MeasurementError("a period of the record has no inner valley and peak")
        valleys.append(codes[first + low])
        peaks.append(codes[first + high])
    return max(valleys) + 1, min(peaks) - 1


def _linearity(codes, full, bottom, top):
    if top - bottom < 2:
        raise MeasurementError("fewer than three codes covered by both slopes")
    kept = np.arange(bottom, top + 1)
    counts = np.bincount(codes, minlength=full)[kept].astype(float)
    dnl = counts / np.mean(counts) - 1.0
    return kept, dnl, np.cumsum(dnl)


def histogram_linearity(record, vdd, periods=PERIODS, bits=10):
    """DNL and INL in LSB from a coherent record quantised by an ideal converter.

    The converter spans 0 to vdd in 2**bits codes. The record must start on a
    rising crossing and hold the given number of whole periods. Codes that
    hold a valley or a peak of any period are only partly covered and are
    dropped, with every code beyond them. Every kept code is expected to get
    the mean count of the kept codes. Returns the kept codes, their DNL and
    the running sum of the DNL as INL.
    """
    record, codes, full = _codes(record, vdd, periods, bits)
    bottom, top = _covered(record, codes, periods)
    return _linearity(codes, full, bottom, top)


def worst_position_inl(record, vdd, steps=16, periods=PERIODS, bits=10):
    """Worst INL of the record moved through one code in equal steps, and each position's INL.

    Where a vertex falls within its code decides which end codes are dropped
    and how much of the vertex's turn lands in a kept code, and a converter's
    offset puts the code grid anywhere. The record is moved up by k/steps of
    an LSB for k = 0 to steps - 1.
    """
    if steps < 1:
        raise MeasurementError("at least one position is needed")
    lsb = vdd / 2 ** bits
    record = np.asarray(record, dtype=float)
    each = np.array([abs(worst(histogram_linearity(record + step * lsb / steps, vdd, periods,
                                                   bits)[2])) for step in range(steps)])
    return float(np.max(each)), each


def inl_curve_difference(first, second, vdd, periods=PERIODS, bits=10):
    """Largest code-by-code difference of two records' INL curves over the codes both keep.

    Each record's DNL and INL are taken again over the common codes alone, so
    that a code kept by one record and dropped by the other does not tilt the
    comparison.
    """
    first, first_codes, full = _codes(first, vdd, periods, bits)
    second, second_codes, _ = _codes(second, vdd, periods, bits)
    first_range = _covered(first, first_codes, periods)
    second_range = _covered(second, second_codes, periods)
    bottom = max(first_range[0], second_range[0])
    top = min(first_range[1], second_range[1])
    kept, _, first_inl = _linearity(first_codes, full, bottom, top)
    _, _, second_inl = _linearity(second_codes, full, bottom, top)
    difference = first_inl - second_inl
    index = int(np.argmax(np.abs(difference)))
    return float(abs(difference[index])), int(kept[index])


def frozen_record(time, value, vdd, reference, after, periods=PERIODS):
    """The whole periods after a given time: their rising crossings, errors and histogram.

    Periods run between rising crossings of 37.5% of vdd, the middle of the
    swing. Returns the periods + 1 crossings, each period's error against the
    reference in percent (signed), the coherent record, and its kept codes,
    DNL and INL.
    """
    middle = 0.375 * vdd
    rising = crossings(time, value, middle, rising=True)
    rising = rising[rising > after]
    if rising.size < periods + 1:
        raise MeasurementError(f"{max(rising.size - 1, 0)} whole periods after {after:.3g} s, "
                               f"{periods} needed")
    rising = rising[:periods + 1]
    errors = 100.0 * (np.diff(rising) - reference) / reference
    around = (time >= rising[0] - 0.1 * reference) & (time <= rising[-1] + 0.1 * reference)
    samples = coherent_record(time[around], value[around], middle, periods=periods)
    codes, dnl, inl = histogram_linearity(samples, vdd, periods=periods)
    return rising, errors, samples, codes, dnl, inl
