import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0, edge="rise"):
    """Mean frequency from the crossings after start."""
    edges = crossings(t, v, level, edge)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} crossings after {start}, three or more needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(t, v, start=0.0):
    """Half the peak-to-peak value after start."""
    t, v = _waveform(t, v)
    window = v[t >= start]
    if window.size < 2:
        raise MeasurementError("no samples after start")
    return 0.5 * (window.max() - window.min())


def edge_offsets(reference, feedback, period):
    """fb minus ref for every ref edge that has a fb edge within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    if period <= 0:
        raise MeasurementError("period must be positive")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 \
        else np.zeros(reference.size, dtype=int)
    before = feedback[np.maximum(index - 1, 0)]
    after = feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    offset = nearest - reference
    keep = np.abs(offset) < 0.5 * period
    return reference[keep], offset[keep]


def settle_error(offsets, window):
    """Largest distance of the last window offsets from their settled value.

    The settled value is the mean of the tail. A tail that still drifts is carried
    one more window along its least-squares line, and the distance that line reaches
    from the mean counts as well, because a slow drift is not settled however small
    the spread about its own mean."""
    offsets = np.asarray(offsets, dtype=float)
    if window < 3 or offsets.ndim != 1 or offsets.size < window:
        raise MeasurementError(f"{offsets.size} offsets, a window of {window} asked")
    tail = offsets[-window:]
    if not np.all(np.isfinite(tail)):
        raise MeasurementError("offsets are not finite")
    mean = tail.mean()
    index = np.arange(window)
    slope = np.polyfit(index, tail, 1)[0]

    # the fitted line crosses the mean at the window's centre
    reach = abs(slope) * (2 * window - 1 - 0.5 * (window - 1))
    spread = np.max(np.abs(tail - mean))
    return float(max(spread, reach))


def average_power(t, current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply between start and stop.

    current is the branch current of the supply source, which ngspice gives as
    negative while the source delivers power."""
    t, current = _waveform(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasurementError("window lies outside the waveform")
    grid = (t >= start) & (t <= stop)
    tw, iw = t[grid], current[grid]
    if tw.size < 2:
        raise MeasurementError("too few samples in the window")
    charge = np.trapezoid(iw, tw)
    return -vdd * charge / (tw[-1] - tw[0])


def cycle_counts(divider_edges, vco_edges):
    """VCO edges in each divider period [edge k, edge k+1)."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    vco_edges = np.asarray(vco_edges, dtype=float)
    if divider_edges.size < 2:
        raise MeasurementError("fewer than two divider edges")
    position = np.searchsorted(vco_edges, divider_edges)
    return np.diff(position)


def count_errors(counts, moduli):
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.shape != moduli.shape or counts.size == 0:
        raise MeasurementError("counts and moduli differ in length")
    return int(np.count_nonzero(counts != moduli))


def band_overlap_pct(bands):
    """Smallest overlap of adjacent bands, as a share of the narrower one.

    bands holds (f_low, f_high) for every band, in any order; bands are sorted
    by their centre before adjacent ones are compared."""
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasurementError("two or more bands of (f_low, f_high) needed")
    if np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasurementError("a band's high end is not above its low end")
    bands = bands[np.argsort(bands.mean(axis=1))]
    worst = np.inf
    for lower, upper in zip(bands[:-1], bands[1:]):
        overlap = lower[1] - upper[0]
        narrower = min(lower[1] - lower[0], upper[1] - upper[0])
        worst = min(worst, 100.0 * overlap / narrower)
    return float(worst)


def gain(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError("two or more distinct points needed")
    return float(np.polyfit(x, y, 1)[0])


def error_pct(measured, expected):
    if expected == 0:
        raise MeasurementError("expected value is zero")
    return float(100.0 * abs(measured - expected) / abs(expected))
