import numpy as np

from gincolt.measure import MeasurementError, crossings


def edge_delays(t, v_in, v_out, level, window):
    """Delay from every rising crossing of v_in to the first rising crossing of v_out after it.

    Every input edge must find an output edge within window, else the curve is not trusted."""
    starts = crossings(t, v_in, level, "rise")
    stops = crossings(t, v_out, level, "rise")
    if starts.size == 0 or stops.size == 0:
        raise MeasurementError("no rising edges on the input or the output")
    index = np.searchsorted(stops, starts)
    if np.any(index >= stops.size):
        raise MeasurementError("an input edge has no output edge after it")
    delays = stops[index] - starts
    if np.any(delays > window):
        raise MeasurementError(f"an output edge came more than {window:g} s after its input edge")
    if np.unique(index).size != index.size:
        raise MeasurementError("two input edges share one output edge")
    return starts, delays


def _curve(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise MeasurementError("a curve of three or more finite delays is needed")
    return delays


def span(delays):
    delays = _curve(delays)
    return float(delays[-1] - delays[0])


def step_max(delays):
    """Largest distance between the delays of adjacent codes, in either direction."""
    return float(np.max(np.abs(np.diff(_curve(delays)))))


def reversals(values):
    """Steps between adjacent codes that go against the curve's own direction, end to end."""
    values = _curve(values)
    direction = np.sign(values[-1] - values[0])
    if direction == 0:
        raise MeasurementError("the curve has no direction")
    return int(np.count_nonzero(np.sign(np.diff(values)) == -direction))


def codes_used(delays, period):
    """Codes 0 up to one period, counted in the slope measured over those codes."""
    delays = _curve(delays)
    if period <= 0:
        raise MeasurementError("period must be positive")
    codes = np.arange(delays.size)
    lsb = span(delays) / (delays.size - 1)
    last = delays.size - 1
    for _ in range(3):
        if lsb <= 0:
            raise MeasurementError("the curve does not rise")
        last = int(min(delays.size - 1, np.ceil(period / lsb)))
        if last < 2:
            raise MeasurementError("fewer than three codes in one period")
        lsb = float(np.polyfit(codes[:last + 1], delays[:last + 1], 1)[0])
    return last + 1


def line_deviation(delays):
    """Deviation of the delays from their least-squares line, and the line's slope."""
    delays = _curve(delays)
    codes = np.arange(delays.size)
    slope, offset = np.polyfit(codes, delays, 1)
    return delays - (slope * codes + offset), float(slope)


def fundamental(deviation):
    """Amplitude of the first harmonic when the codes are swept once, evenly in time."""
    deviation = _curve(deviation)
    phase = np.exp(-2j * np.pi * np.arange(deviation.size) / deviation.size)
    return float(2.0 * np.abs(np.sum(deviation * phase)) / deviation.size)


def sequence_difference(codes, delays, staircase):
    """Largest distance, either sign, between each code's delay along a sequence and its delay on the staircase.

    The staircase holds one delay per code from 0 up, each measured after the code below it."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    staircase = _curve(staircase)
    if codes.ndim != 1 or codes.size == 0 or codes.shape != delays.shape:
        raise MeasurementError("one delay is needed for each code of the sequence")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("the sequence's delays are not all finite")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= staircase.size:
        raise MeasurementError("a code of the sequence is not on the staircase")
    return float(np.max(np.abs(delays - staircase[codes])))


def levels_at(t, v, times, level):
    """Logic value of v at each of times, 1 above level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("a finite waveform is needed")
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("sampling times lie outside the waveform")
    return (np.interp(times, t, v) > level).astype(int)


def decision_threshold(offsets, early):
    """The fb-ref offset at which early goes from 1 (fb first) to 0.

    It is the midpoint between the latest offset still called early and the
    earliest one called late, which also holds when a few decisions near the
    threshold disagree."""
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early)
    if offsets.shape != early.shape or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("offsets and decisions differ in length or are not finite")
    if not np.all(np.isin(early, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    if np.all(early == 1) or np.all(early == 0):
        raise MeasurementError("the decision does not change over the offsets swept")
    return float(0.5 * (offsets[early == 1].max() + offsets[early == 0].min()))


def wrong_decisions(relative_offsets, early, margin):
    """Decisions against the sign of offsets at least margin from the threshold."""
    relative_offsets = np.asarray(relative_offsets, dtype=float)
    early = np.asarray(early)
    if relative_offsets.shape != early.shape or relative_offsets.size == 0:
        raise MeasurementError("offsets and decisions differ in length")
    if not np.all(np.isin(early, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    should_be_early = relative_offsets <= -margin
    should_be_late = relative_offsets >= margin
    return int(np.count_nonzero(should_be_early & (early == 0)) +
               np.count_nonzero(should_be_late & (early == 1)))
