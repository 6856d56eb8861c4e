import numpy as np

from gincolt.measure import MeasurementError

import pump_measure

def _finite(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"{name}: {least} or more values needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: values are not finite")
    return values


def trap_corrected(frequency, step):
    """Frequency of an LC oscillator corrected for trap integration at a fixed step.

    Trap turns an angle w*h a step into 2*atan(w*h/2), so a run reads low by
    about (w*h)**2/12; the inverse is exact for a linear tank."""
    if frequency <= 0 or step <= 0:
        raise MeasurementError("frequency and step must be positive")
    measured = 2 * np.pi * frequency * step
    if measured >= np.pi:
        raise MeasurementError("fewer than two steps a cycle")
    return float(2 * np.tan(measured / 2) / (2 * np.pi * step))


def regulated_code(amplitude, high):
    """Tail code at which the trim from full current stops: the highest whose amplitude lies below high."""
    amplitude = _finite(amplitude, "amplitudes", least=2)
    if np.any(np.diff(amplitude) <= 0):
        raise MeasurementError("the amplitude must rise with the tail code")
    below = np.nonzero(amplitude < high)[0]
    return int(below[-1]) if below.size else 0


# dtc

def dtc_basis(codes, binary_bits=7, segments=7):
    """Columns: offset, each binary bit, each thermometer segment, and a bow in code**2 and code**3."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 1 or np.any(codes < 0) or np.any(codes >= (segments + 1) << binary_bits):
        raise MeasurementError("codes out of range")
    upper = codes >> binary_bits
    x = codes / float(((segments + 1) << binary_bits) - 1)
    columns = [np.ones(codes.size)]
    columns += [((codes >> bit) & 1).astype(float) for bit in range(binary_bits)]
    columns += [(upper >= segment).astype(float) for segment in range(1, segments + 1)]
    columns += [x ** 2, x ** 3]
    return np.column_stack(columns)


def dtc_staircase_codes(binary_bits=7, segments=7):
    """Every sixteenth code with the low bits rotating, and both sides of every segment boundary."""
    top = (segments + 1) << binary_bits
    codes = {16 * k + (7 * k) % 16 for k in range(top // 16)}
    for segment in range(1, segments + 1):
        codes.update({(segment << binary_bits) - 1, segment << binary_bits})
    codes.update({0, 1, 2, 4, top - 1})
    return np.array(sorted(codes))


def _fit(codes, delays, binary_bits, segments, late=None):
    """Weights over codes, and the curve of every code without the late column's offset."""
    basis = dtc_basis(codes, binary_bits, segments)
    # a segment above every code of the fit has no weight to fit
    reached = [(segment << binary_bits) <= codes.max() for segment in range(1, segments + 1)]
    used = np.array([True] * (1 + binary_bits) + reached + [True, True])
    basis = basis[:, used]
    if late is not None:
        basis = np.column_stack([basis, late.astype(float)])
    if codes.size < 2 * basis.shape[1]:
        raise MeasurementError(f"{codes.size} codes cannot fit {basis.shape[1]} weights")
    weights, _, rank, _ = np.linalg.lstsq(basis, delays, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the staircase does not set every bit of the code")
    every = np.arange((segments + 1) << binary_bits)
    curve = dtc_basis(every, binary_bits, segments)[:, used] @ weights[:used.sum()]
    return curve, delays - basis @ weights


def dtc_curve(codes, delays, top=None, binary_bits=7, segments=7):
    """Delay of every code from a staircase over some of them, relative to code 0.

    The delay is fitted as a sum of bit and segment weights plus a smooth bow, which
    the switched-load structure gives. With top, the fit takes the codes up to top alone,
    the ones the coder issues. The codes above it keep the shape of a fit over the whole
    staircase, whose own offset for them (they are fired at another time) is fitted out,
    joined at top. Returns the curve and the rms residual of the fit."""
    codes = np.asarray(codes, dtype=int)
    delays = _finite(delays, "dtc delays")
    if codes.shape != delays.shape:
        raise MeasurementError("codes and delays differ in length")
    every = (segments + 1) << binary_bits
    if top is None:
        top = every - 1
    if not 0 < top < every or top not in codes:
        raise MeasurementError(f"the staircase does not hold the top code {top}")
    issued = codes <= top
    curve, residual = _fit(codes[issued], delays[issued], binary_bits, segments)
    if top < every - 1:
        whole, _ = _fit(codes, delays, binary_bits, segments, late=~issued)
        curve[top + 1:] = whole[top + 1:] - whole[top] + curve[top]
    return curve - curve[0], float(np.sqrt(np.mean(residual ** 2)))


# sign flop

def thresholds_per_trim(trims, thresholds, delays):
    """Threshold of every trim from a few measured ones and the fb delay of every trim.

    The trim only delays fb inside the flop, so the threshold falls one for one with
    that delay; the line through the measured trims also takes in any gain error."""
    trims = np.asarray(trims, dtype=int)
    thresholds = _finite(thresholds, "thresholds", least=2)
    delays = _finite(delays, "trim delays", least=2)
    if trims.shape != thresholds.shape or np.unique(trims).size != trims.size:
        raise MeasurementError("one threshold for each of two or more distinct trims")
    if trims.min() < 0 or trims.max() >= delays.size:
        raise MeasurementError("a trim lies outside the delay sweep")
    slope, intercept = np.polyfit(delays[trims], thresholds, 1)
    if not -1.5 < slope < -0.5:
        raise MeasurementError(f"threshold moves {slope:.3g} times the fb delay, about -1 expected")
    return slope * delays + intercept


# pfd

def reset_delay(t, up, dn, level, start):
    """Mean width of the overlap of up and dn pulses that start after start."""
    both = np.minimum(_finite(up, "up", least=2), _finite(dn, "dn", least=2))
    return float(np.mean(pump_measure.pulse_widths(t, both, level, start)))


def window_edges(offsets, wide):
    """Smallest |fb - ref| at which wide is asserted, the nearer of the late and the early side."""
    offsets = _finite(offsets, "offsets", least=4)
    wide = np.asarray(wide)
    if wide.shape != offsets.shape or not np.all(np.isin(wide, (0, 1))):
        raise MeasurementError("one decision of 0 or 1 for each offset")
    return min(pump_measure.window_edge(np.abs(offsets[side]), wide[side] == 1)
               for side in (offsets > 0, offsets < 0))


def window_charges(t, vctrl, vint, c2, c1, starts, stops):
    """Net charge into the filter over each window, the change of its stored charge C2*vctrl + C1*vint."""
    starts = _finite(starts, "window starts")
    stops = _finite(stops, "window stops")
    if starts.shape != stops.shape or np.any(stops <= starts):
        raise MeasurementError("each window must end after it starts")
    if c1 <= 0 or c2 <= 0:
        raise MeasurementError("capacitances must be positive")

    def stored(times):
        return c2 * pump_measure.sample(t, vctrl, times) + c1 * pump_measure.sample(t, vint, times)

    return stored(stops) - stored(starts)


def charge_gain(offsets, charges):
    """Charge a cycle per second of edge offset (A), and the offset of zero charge, from a straight line.

    A later fb edge must bring more up charge, so a line that does not rise is an error."""
    offsets = _finite(offsets, "offsets", least=3)
    charges = _finite(charges, "charges", least=3)
    if offsets.shape != charges.shape or np.ptp(offsets) == 0:
        raise MeasurementError("three or more distinct offsets with one charge each needed")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"net charge does not rise with the fb delay (slope {slope:.3g})")
    return float(slope), float(-intercept / slope)


def path_resistance(voltage_change, current_change):
    """Resistance from a change of voltage over the change of current it drove."""
    for name, value in (("voltage change", voltage_change), ("current change", current_change)):
        if isinstance(value, bool) or not np.isfinite(value):
            raise MeasurementError(f"{name} must be finite")
    if current_change == 0 or voltage_change / current_change <= 0:
        raise MeasurementError("the current must rise with the voltage across the path")
    return float(voltage_change / current_change)


# filter

def filter_parts(frequency, admittance):
    """R1, C1 and C2 of C2 in parallel with R1 in series with C1, from the admittance at vctrl."""
    frequency = _finite(frequency, "frequency", least=3)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise MeasurementError("one finite admittance for each frequency")
    s = 2j * np.pi * frequency
    # Y (1 + s R1 C1) = s (C1 + C2) + s^2 R1 C1 C2 is linear in a = R1 C1, b = C1 + C2, c = R1 C1 C2
    rows = np.column_stack([s * admittance, -s, -s ** 2])
    # each equation is weighted by |Y| and each column scaled to one, since the terms span 20 decades
    weight = 1 / np.abs(admittance)
    rows = rows * weight[:, None]
    lhs = np.vstack([rows.real, rows.imag])
    rhs = np.concatenate([-(admittance * weight).real, -(admittance * weight).imag])
    scale = np.max(np.abs(lhs), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("the admittance holds no information")
    solution, *_ = np.linalg.lstsq(lhs / scale, rhs, rcond=None)
    a, b, c = solution / scale
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasurementError("the admittance does not fit a second-order filter")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise MeasurementError("the admittance gives no series capacitor")
    return float(a / c1), float(c1), float(c2)


# vco load on vctrl

def window_means(times, values, edges):
    """Mean of a sampled waveform over each window between successive edges, by trapezoids."""
    times = _finite(times, "times", least=2)
    values = _finite(values, "values", least=2)
    edges = _finite(edges, "window edges", least=2)
    if times.shape != values.shape or np.any(np.diff(times) < 0) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("times must rise with one value each, and windows must follow one another")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise MeasurementError("a window lies outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))])
    at_edges = np.interp(edges, times, area)
    return np.diff(at_edges) / np.diff(edges)


def step_fit(times, values, start, before, tau=None):
    """Fit of a step response: (level before, at-once change, settled change, time constant).

    values before start give the level before, and those after it are fitted with
    level + settled - (settled - at_once) exp(-(t - start)/tau). A tau given is taken as it is."""
    times = _finite(times, "times", least=6)
    values = _finite(values, "values", least=6)
    if times.shape != values.shape:
        raise MeasurementError("one value for each time")
    earlier = (times < start) & (times >= start - before)
    later = times > start
    if earlier.sum() < 2 or later.sum() < 4:
        raise MeasurementError("two or more values before the step and four after it needed")
    level = float(np.mean(values[earlier]))
    elapsed = times[later] - start
    change = values[later] - level

    def solve(tau):
        decay = np.exp(-elapsed / tau)
        basis = np.column_stack([np.ones_like(elapsed), -decay])
        (settled, lagging), *_ = np.linalg.lstsq(basis, change, rcond=None)
        return float(np.sum((basis @ (settled, lagging) - change) ** 2)), settled, lagging

    if tau is not None:
        if not tau > 0:
            raise MeasurementError("the time constant must be positive")
        _, settled, lagging = solve(tau)
        return level, float(settled - lagging), float(settled), float(tau)

    grid = np.geomspace(elapsed[elapsed > 0].min(), 20 * elapsed.max(), 241)
    costs = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise MeasurementError("the step response has no time constant inside the record")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if solve(np.exp(first))[0] < solve(np.exp(second))[0]:
            high = second
        else:
            low = first
    tau = float(np.exp(0.5 * (low + high)))
    _, settled, lagging = solve(tau)
    if settled == 0:
        raise MeasurementError("the step moved nothing")
    return level, float(settled - lagging), float(settled), tau


def _sweep(frequency, values, name):
    frequency = _finite(frequency, "frequency", least=3)
    values = np.asarray(values, dtype=complex)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise MeasurementError(f"one finite {name} for each frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rise")
    return frequency, values


# noise

def edge_jitter(noise_density, frequency, slew):
    """rms timing noise of an edge: the output noise voltage at the switching point over its slew."""
    frequency = _finite(frequency, "frequency", least=2)
    noise_density = _finite(noise_density, "noise density", least=2)
    if noise_density.shape != frequency.shape or np.any(noise_density < 0) or slew <= 0:
        raise MeasurementError("densities must be non-negative with a positive slew")
    return float(np.sqrt(np.trapezoid(noise_density, frequency)) / slew)


def timing_density(jitter_rms, fref):
    """One-sided density (s^2/Hz) of a white timing error of jitter_rms on every edge at fref."""
    if jitter_rms < 0 or fref <= 0:
        raise MeasurementError("jitter must be non-negative and fref positive")
    return 2 * jitter_rms ** 2 / fref


def phase_steps(kicked, reference, kick_times, period, settle):
    """Phase step (rad) caused by each kick, from the crossing times of a kicked and an unkicked run.

    Both runs share their step, so their difference is the kicks' alone. The step of kick k is the
    change of the timing difference from just before it to settle later, before kick k + 1."""
    kicked = _finite(kicked, "kicked crossings", least=2)
    reference = _finite(reference, "reference crossings", least=2)
    kick_times = _finite(kick_times, "kick times")
    count = min(kicked.size, reference.size)
    if count < 4 or abs(kicked[0] - reference[0]) > 0.25 * period:
        raise MeasurementError("the runs' crossings do not pair up")
    times = reference[:count]
    lag = kicked[:count] - times
    steps = []
    for k, kick in enumerate(kick_times):
        before = times < kick
        after = times > kick + settle
        if k + 1 < kick_times.size:
            after &= times < kick_times[k + 1]
        if not before.any() or not after.any():
            raise MeasurementError(f"kick {k} has no crossing before it or after it")
        # a later crossing is a phase lag
        steps.append(-2 * np.pi * (np.mean(lag[after]) - lag[before][-1]) / period)
    return np.asarray(steps)


def oscillator_phase_noise(offsets, sensitivity, white, slow):
    """Single-sideband phase noise L(f) (1/Hz) of an oscillator from its phase sensitivity and noise.

    sensitivity holds the phase step a coulomb (rad/C) at points spread evenly over the cycle; white
    the density (A^2/Hz) of the differential tank current at each point, and slow the part of that
    current which varies slower than the cycle, as a signed amplitude (A/rtHz, one row a point, one
    column an offset). White noise adds as the mean of the squares over the cycle, slow noise as the
    square of the mean, so that a symmetric coupling cancels."""
    offsets = _finite(offsets, "offsets")
    sensitivity = _finite(sensitivity, "sensitivity", least=4)
    white = _finite(white, "white noise", least=4)
    slow = np.asarray(slow, dtype=float)
    if white.shape != sensitivity.shape or slow.shape != (sensitivity.size, offsets.size):
        raise MeasurementError("one noise value for each point of the cycle and each offset")
    if np.any(white < 0) or not np.all(np.isfinite(slow)) or np.any(offsets <= 0):
        raise MeasurementError("noise must be finite, white noise non-negative, offsets positive")
    fast = np.mean(sensitivity ** 2 * white)
    upconverted = np.mean(sensitivity[:, None] * slow, axis=0) ** 2
    phase = (fast + upconverted) / (2 * np.pi * offsets) ** 2
    return phase / 2
