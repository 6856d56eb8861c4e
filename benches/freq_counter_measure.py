import numpy as np

from gincolt.measure import MeasurementError


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} is not finite")
    return values


def decode(levels, vdd, low=0.3, high=0.7):
    """Count held on the output lines, count0 first, or None while a line sits between the thresholds."""
    levels = _finite(levels, "levels")
    if vdd <= 0 or not 0 < low < high < 1:
        raise MeasurementError("thresholds must lie inside the supply")
    ones = levels > high * vdd
    zeros = levels < low * vdd
    if not np.all(ones | zeros):
        return None
    return int(sum(1 << bit for bit in np.nonzero(ones)[0]))


def sample(t, lines, time):
    """Levels of every line at one time, linearly interpolated."""
    t = _finite(t, "time")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time does not increase")
    if not t[0] <= time <= t[-1]:
        raise MeasurementError(f"{time:.4e} s lies outside the waveform")
    levels = []
    for line in lines:
        line = _finite(line, "line")
        if line.shape != t.shape:
            raise MeasurementError("a line does not match the time axis")
        levels.append(np.interp(time, t, line))
    return np.asarray(levels)


def expected_range(pin_edges, rise, fall, aperture):
    """Fewest and most counts that a gate from rise to fall may give.

    A pin edge counts when the gate is high at it. An edge within the aperture of
    either gate edge may go either way, because the flop that takes the gate may
    decide either way there."""
    edges = _finite(pin_edges, "pin edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("pin edges must increase")
    if not rise < fall:
        raise MeasurementError("the gate must rise before it falls")
    if aperture < 0 or 2 * aperture >= fall - rise:
        raise MeasurementError("the aperture must be positive and shorter than half the gate")
    if edges[0] > rise - aperture or edges[-1] < fall + aperture:
        raise MeasurementError("the pin edges do not cover the gate")
    sure = np.count_nonzero((edges >= rise + aperture) & (edges <= fall - aperture))
    either = np.count_nonzero(np.abs(edges - rise) < aperture) + \
        np.count_nonzero(np.abs(edges - fall) < aperture)
    return int(sure), int(sure + either)


def count_errors(counts, ranges):
    """Counts that were unreadable or outside their range."""
    if len(counts) != len(ranges) or not counts:
        raise MeasurementError("one range is needed for every count")
    errors = 0
    for count, (fewest, most) in zip(counts, ranges):
        if fewest > most:
            raise MeasurementError("a range ends below its start")
        if count is None or not fewest <= count <= most:
            errors += 1
    return errors


def last_change(t, lines, level, start, stop):
    """Time from start to the last crossing of level by any line before stop, zero when none moves."""
    t = _finite(t, "time")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("window lies outside the waveform")
    window = (t >= start) & (t <= stop)
    last = start
    for line in lines:
        line = _finite(line, "line")
        if line.shape != t.shape:
            raise MeasurementError("a line does not match the time axis")
        above = line[window] >= level
        moved = np.nonzero(above[1:] != above[:-1])[0]
        if moved.size:
            last = max(last, t[window][moved[-1] + 1])
    return float(last - start)
