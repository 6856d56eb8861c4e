import os
import re
from pathlib import Path

import numpy as np

from gincolt.measure import MeasurementError, crossings


def sample(t, v, times):
    """v at each of times, linearly interpolated; every time must lie inside the waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if t.size < 2 or t.shape != v.shape:
        raise MeasurementError("time and value must be equal arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise MeasurementError("waveform is not finite or its time does not increase")
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def static_cycles(t, ref, fb, vctrl, vint, level, c2, c1, period, lead, cycles):
    """Edge offset (fb minus ref) and net charge into the filter of each of the first cycles of a run.

    A cycle runs from lead before its ref edge to lead before the next, and its charge is the change of
    the filter's stored charge C2*vctrl + C1*vint over that time."""
    if c1 <= 0 or c2 <= 0 or period <= 0 or not 0 < lead < period or cycles < 1:
        raise MeasurementError("capacitances, period, lead and cycles must be positive, lead inside the period")
    offsets, ref_edges = cycle_offsets(t, ref, fb, level, cycles, period)
    times = np.append(ref_edges, ref_edges[-1] + period) - lead
    charge = c2 * sample(t, vctrl, times) + c1 * sample(t, vint, times)
    return offsets, np.diff(charge)


def charge_per_cycle(t, vctrl, vint, c2, c1, times):
    """Mean net charge a cycle into the filter, from its stored charge C2*vctrl + C1*vint at times one period apart."""
    times = np.asarray(times, dtype=float)
    if times.size < 3:
        raise MeasurementError("three or more sample times needed")
    if c1 <= 0 or c2 <= 0:
        raise MeasurementError("capacitances must be positive")
    charge = c2 * sample(t, vctrl, times) + c1 * sample(t, vint, times)
    return float(np.polyfit(np.arange(times.size), charge, 1)[0])


def zero_charge_offset(offsets, charges, reach):
    """The edge offset (fb minus ref) at which the net charge a cycle is zero, from a straight-line fit.

    A later fb edge must give more up charge, so a fit that falls with the offset is an error, and so is
    a zero more than reach beyond the offsets that were run."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2 or np.ptp(offsets) == 0:
        raise MeasurementError("two or more distinct offsets with one charge each needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets and charges must be finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"net charge does not rise with the fb delay (slope {slope:.3g})")
    zero = -intercept / slope
    if not offsets.min() - reach <= zero <= offsets.max() + reach:
        raise MeasurementError(f"zero-charge offset {zero:.3g} lies far outside the offsets run")
    return float(zero)


def tone_amplitude(t, v, frequency, start, cycles):
    """Peak amplitude of the component of v at frequency over an integer number of its cycles from start.

    The drift between the window's two ends is taken out first. A fitted line would not do, because it
    correlates with the tone itself."""
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("a positive frequency and a whole number of cycles needed")
    period = 1.0 / frequency
    grid = start + np.arange(int(cycles) * 256) * (period / 256)
    span = cycles * period
    values = sample(t, v, np.append(grid, start + span))
    phase = grid - start
    values = values[:-1] - (values[-1] - values[0]) * phase / span
    component = 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * phase))
    return float(abs(component))


def spur_dbc(kvco_hz_per_v, ripple_v, f_ref):
    """Sideband of a sine ripple of peak ripple_v on the control voltage (narrow-band FM)."""
    if kvco_hz_per_v <= 0 or ripple_v <= 0 or f_ref <= 0:
        raise MeasurementError("gain, ripple and reference frequency must be positive")
    return float(20.0 * np.log10(kvco_hz_per_v * ripple_v / (2.0 * f_ref)))


def pulse_widths(t, v, level, start=0.0):
    """Widths of the high pulses of v that start after start."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no complete pulse after start")
    return np.asarray(widths)


def worst_mismatch_pct(up, dn):
    """Largest |up - dn| over the mean of the two, in percent, at any point of a sweep."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise MeasurementError("up and down sweeps differ in length or are empty")
    mean = 0.5 * (up + dn)
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise MeasurementError("pump currents must be positive")
    return float(np.max(100.0 * np.abs(up - dn) / mean))


def control_voltage(window, environ=None):
    """The control voltage that signoff asks for in SIGNOFF_VCTRL, or None where the row has no such point."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_VCTRL")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_VCTRL is not a voltage: {text!r}") from error
    if not window[0] <= value <= window[1]:
        raise MeasurementError(f"SIGNOFF_VCTRL {value} V lies outside the control window {window}")
    return value


def window_edge(offsets, asserted):
    """Midpoint between the largest offset that left wide low and the smallest that asserted it."""
    offsets = np.asarray(offsets, dtype=float)
    asserted = np.asarray(asserted, dtype=bool)
    if offsets.shape != asserted.shape or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("one finite offset for each wide reading needed")
    if asserted.all() or not asserted.any():
        raise MeasurementError("the offsets do not reach both sides of the window")
    low = offsets[~asserted].max()
    high = offsets[asserted].min()
    if low >= high:
        raise MeasurementError(f"wide is low at {low:.3g} s but high at {high:.3g} s")
    return float(0.5 * (low + high))


def window_mismatch_pct(vctrl, up, dn, window):
    """Worst up and down mismatch of a sweep, in percent, over the points that lie inside window.

    The sweep must reach both ends of the window, so that a short sweep can't pass."""
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if vctrl.shape != up.shape or vctrl.shape != dn.shape or vctrl.size == 0 or not np.all(np.isfinite(vctrl)):
        raise MeasurementError("control voltage, up and down sweeps must be finite and of one length")
    inside = (vctrl >= window[0] - 1e-6) & (vctrl <= window[1] + 1e-6)
    if not inside.any() or vctrl[inside].min() > window[0] + 1e-6 or vctrl[inside].max() < window[1] - 1e-6:
        raise MeasurementError(f"the sweep does not cover the window {window}")
    return worst_mismatch_pct(up[inside], dn[inside])


def largest_gain(points, frequencies):
    """Largest local slope of a tuning curve, between neighbouring control voltages.

    A curve that falls anywhere is an error, since the oscillator's frequency rises with vctrl."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.shape != frequencies.shape or points.size < 2 or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("one finite frequency for each of two or more control voltages needed")
    steps = np.diff(points)
    if np.any(steps <= 0):
        raise MeasurementError("control voltages must rise")
    slopes = np.diff(frequencies) / steps
    if np.any(slopes <= 0):
        raise MeasurementError("the tuning curve does not rise with vctrl")
    return float(slopes.max())


def loop_margins(frequencies, loop):
    """DC gain (dB, at the lowest frequency), unity-gain frequency and phase margin (deg) of a return ratio.

    loop is the complex loop gain, positive at low frequency where the feedback is negative. The margin
    is 180 deg plus its phase where its magnitude first falls through one."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequencies.shape != loop.shape or frequencies.size < 3:
        raise MeasurementError("one loop gain for each of three or more frequencies needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(loop))) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies must be finite and rise, and the loop gain finite")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no gain to judge")
    if abs(phase[0]) > 30:
        raise MeasurementError(f"loop phase {phase[0]:.1f} deg at the lowest frequency, the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain does not fall to one within the sweep")
    k = below[0]
    logs = np.log10(frequencies[k - 1:k + 1])
    gains = np.log10(magnitude[k - 1:k + 1])
    fraction = gains[0] / (gains[0] - gains[1])
    crossover = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    margin = 180.0 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(20.0 * np.log10(magnitude[0])), float(crossover), float(margin)


def recovery_time(t, error, event, tolerance, hold):
    """Time from event until error stays within tolerance of its final value, the mean of its last hold seconds.

    The run must be settled, with the whole of its last hold seconds within half the tolerance of that value."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.size < 2 or t.shape != error.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise MeasurementError("time and error must be finite arrays of one length")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time does not increase")
    if tolerance <= 0 or hold <= 0 or not t[0] <= event < t[-1] - hold:
        raise MeasurementError("tolerance and hold must be positive, and the event must precede the final hold")
    tail = t >= t[-1] - hold
    final = float(np.mean(error[tail]))
    if np.max(np.abs(error[tail] - final)) > 0.5 * tolerance:
        raise MeasurementError(f"not settled at the end of the run (spread {np.ptp(error[tail]):.3g})")
    after = t >= event
    outside = np.nonzero(after & (np.abs(error - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return float(t[last + 1] - event)


def open_loop_pump(netlist):
    """The corner's charge_pump with its replica loop broken for injection.

    Every gate on the replica node moves to a node of its own, and a source between the two carries the
    AC signal, so the loop's DC operating point is unchanged. The transconductor's gates are the only
    load on that side, and the replica's 3 pF on the other, so the voltage ratio is the return ratio."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist}: the corner's netlist can't be read") from error
    found = re.search(r"^\.subckt\s+charge_pump\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if found is None:
        raise MeasurementError(f"{netlist}: no charge_pump subcircuit")
    lines = []
    moved = 0
    for line in found.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 5 and "fet" in fields[5] and fields[2] == "rmid":
            fields[2] = "rsense"
            line = " ".join(fields)
            moved += 1
        elif fields and fields[0].lower() == ".subckt":
            line = line.replace("charge_pump", "charge_pump_open", 1)
        elif fields and fields[0].lower() == ".ends":
            line = "vinject rsense rmid dc 0 ac 1\n.ends charge_pump_open"
        lines.append(line)
    if moved != 2:
        raise MeasurementError(f"{moved} gates on the replica node, the two input pairs' expected")
    return "\n".join(lines) + "\n"


def cycle_offsets(t, ref, fb, level, cycles, period):
    """fb minus ref at each of the first cycles' rising crossings of level, and the ref crossings.

    Unlike gincolt.measure.edge_offsets, an fb edge that pairs with no ref edge is an error, since the
    cycles are read by their index."""
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size < cycles or fb_edges.size < cycles:
        raise MeasurementError(f"{ref_edges.size} ref and {fb_edges.size} fb edges, {cycles} needed")
    offsets = fb_edges[:cycles] - ref_edges[:cycles]
    if np.any(np.abs(offsets) >= 0.5 * period):
        raise MeasurementError("a fb edge lies half a period or more from its ref edge")
    return offsets, ref_edges[:cycles]


def pump_charges(t, current, starts, stops):
    """Charge of current from each start to its stop, by the trapezoidal rule on the samples."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.shape != stops.shape or starts.size == 0 or np.any(stops <= starts):
        raise MeasurementError("each window must have a start before its stop")
    ends = sample(t, current, np.concatenate([starts, stops]))
    charges = []
    for start, stop, first, last in zip(starts, stops, ends[:starts.size], ends[starts.size:]):
        inside = (t > start) & (t < stop)
        times = np.concatenate([[start], t[inside], [stop]])
        values = np.concatenate([[first], current[inside], [last]])
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    return np.array(charges)

