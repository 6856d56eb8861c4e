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



def _cycles(t, v, starts, stops):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("a finite waveform is needed")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    if starts.ndim != 1 or starts.size == 0 or starts.shape != stops.shape:
        raise MeasurementError("one start and one stop are needed for every cycle")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops)) and np.all(stops > starts)):
        raise MeasurementError("every cycle must end after it starts")
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise MeasurementError("a cycle lies outside the waveform")
    return t, v, starts, stops


def release_times(t, clear, starts, stops, level):
    """Last time in each cycle that the clear falls below level, from the cycle's reference edge."""
    t, clear, starts, stops = _cycles(t, clear, starts, stops)
    falls = crossings(t, clear, level, "fall")
    releases = []
    for start, stop in zip(starts, stops):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size == 0:
            raise MeasurementError(f"the clear is not released in the cycle from {start:.4g} s")
        releases.append(inside[-1] - start)
    return np.array(releases)


def fall_starts(t, clear, starts, stops, fraction, least):
    """Last time in each cycle that the clear falls below fraction of its own highest level there.

    The clear's pull-up can stop a threshold below vdd, so its fall is placed against the level
    that it reached in the cycle, which must be least or more."""
    t, clear, starts, stops = _cycles(t, clear, starts, stops)
    if not 0 < fraction < 1 or not least > 0:
        raise MeasurementError("the fraction must lie between 0 and 1 and the least level be positive")
    falls = []
    for start, stop in zip(starts, stops):
        first, last = np.searchsorted(t, [start, stop], side="left")
        last = min(last + 1, t.size)
        times, values = t[first:last], clear[first:last]
        top = float(np.max(values))
        if top < least:
            raise MeasurementError(f"the clear is not set in the cycle from {start:.4g} s")
        inside = crossings(times, values, fraction * top, "fall")
        inside = inside[(inside > start) & (inside < stop)]
        if inside.size == 0:
            raise MeasurementError(f"the clear does not fall in the cycle from {start:.4g} s")
        falls.append(inside[-1] - start)
    return np.array(falls)


def line_settling(t, v, starts, stops, until, rail, band):
    """Time in each cycle, from its reference edge, after which a code line stays within band of its rail.

    until is the time in each cycle, from its reference edge, where the clear starts to fall.
    The line's rail is the supply it is nearer then. A line within band there settles when it
    last entered the band before it, and a line still moving then settles when it first enters
    the band after it. A cycle whose line never left the band before until gives nan."""
    t, v, starts, stops = _cycles(t, v, starts, stops)
    until = np.asarray(until, dtype=float)
    if until.shape != starts.shape or not np.all(np.isfinite(until)):
        raise MeasurementError("one time is needed for each cycle")
    ends = starts + until
    if not (np.all(until > 0) and np.all(ends < stops)):
        raise MeasurementError("a time lies outside its cycle")
    if not rail > 0 or not 0 < band < rail / 4:
        raise MeasurementError("the rail must be positive and the band a small part of it")
    settles = []
    for start, end, stop in zip(starts, ends, stops):
        at_end = np.interp(end, t, v)
        level = rail if at_end > rail / 2 else 0.0
        first, last = np.searchsorted(t, [start, stop], side="left")
        last = min(last + 1, t.size)
        times, values = t[first:last], v[first:last]
        outside = np.abs(values - level) > band
        # the clear's fall and the ramp after it kick every line, and that is not the code settling
        if abs(at_end - level) > band:
            later = np.nonzero((times > end) & ~outside)[0]
            if later.size == 0:
                raise MeasurementError(f"a code line does not settle in the cycle from {start:.4g} s")
            index = later[0]
        else:
            before = np.nonzero((times < end) & outside)[0]
            if before.size == 0:
                settles.append(np.nan)
                continue
            index = before[-1] + 1
        t0, t1 = times[index - 1], times[index]
        e0, e1 = abs(values[index - 1] - level), abs(values[index] - level)
        entry = t1 if e0 == e1 else t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
        settles.append(entry - start)
    return np.array(settles)


def cycle_margin(later, earlier):
    """Least of later minus earlier over the cycles where earlier is known (nan where it is not)."""
    later = np.asarray(later, dtype=float)
    earlier = np.asarray(earlier, dtype=float)
    if later.ndim != 1 or later.shape != earlier.shape or later.size == 0:
        raise MeasurementError("one value of each is needed for every cycle")
    if not np.all(np.isfinite(later)):
        raise MeasurementError("every cycle needs a finite later time")
    known = np.isfinite(earlier)
    if not np.any(known):
        raise MeasurementError("no cycle has an earlier time to compare")
    return float(np.min(later[known] - earlier[known]))


def coder_top(codes, delays, period, margin, shift=22, fraction_bits=16, top=1023):
    """Highest code that the coder issues with a gain word trained on this curve, raised by margin.

    The slope is the line through the codes up to one period and the next code, iterated with
    that range. Returns the code and the slope."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 3 or not np.all(np.isfinite(delays)):
        raise MeasurementError("three or more codes with finite delays are needed")
    if not np.issubdtype(codes.dtype, np.integer) or codes[0] != 0 or np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes must rise from 0")
    if not period > 0 or not 0 <= margin < 0.5:
        raise MeasurementError("the period must be positive and the margin small")
    slope = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    for _ in range(3):
        if not slope > 0:
            raise MeasurementError("the curve does not rise")
        last = min(int(np.searchsorted(codes, period / slope)), codes.size - 1)
        last = max(last, 2)
        slope = float(np.polyfit(codes[:last + 1], delays[:last + 1], 1)[0])
    if not slope > 0:
        raise MeasurementError("the curve does not rise")
    gain = round(2 ** (shift - fraction_bits) * period / slope * (1 + margin))
    return min(((2 ** fraction_bits - 1) * gain) >> shift, top), slope
