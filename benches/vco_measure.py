import re

import numpy as np

from gincolt.measure import MeasurementError


def slopes(vctrl, f):
    """Local gain between adjacent control points, in units of f per volt."""
    vctrl = np.asarray(vctrl, dtype=float)
    f = np.asarray(f, dtype=float)
    if vctrl.shape != f.shape or vctrl.size < 2:
        raise MeasurementError("two or more points of equal length needed")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("control voltages must increase")
    return np.diff(f) / np.diff(vctrl)


def crossing_voltage(vctrl, f, target):
    """Control voltage at which a monotonic tuning curve reaches target, or None."""
    vctrl = np.asarray(vctrl, dtype=float)
    f = np.asarray(f, dtype=float)
    if np.any(slopes(vctrl, f) <= 0):
        raise MeasurementError("tuning curve is not monotonic")
    if not f[0] <= target <= f[-1]:
        return None
    return float(np.interp(target, f, vctrl))


def amplitude_law(n, bias_current, rp):
    """Peak tank amplitude of eq. (7), n(1 + 2/pi)(2 IB) Rp, per half circuit."""
    if not 0 < n < 1 or bias_current <= 0 or rp <= 0:
        raise MeasurementError("n must lie in (0, 1), current and Rp must be positive")
    return n * (1 + 2 / np.pi) * 2 * bias_current * rp


def startup_factor(gm1, gm3, ratio):
    """Gain of eq. (1) over the plain GS-Colpitts, 0.5[1 + (gm3/gm1)(1 + C1/C2)]."""
    if gm1 <= 0 or gm3 < 0 or ratio <= 0:
        raise MeasurementError("gm1 and C1/C2 must be positive")
    return 0.5 * (1 + gm3 / gm1 * (1 + ratio))


def startup_gain(n, gm1, gm3, ratio, rp):
    """Small-signal loop gain bound n(1 - n)(gm1 + (1 + C1/C2) gm3) Rp."""
    if not 0 < n < 1 or gm1 <= 0 or gm3 < 0 or ratio <= 0 or rp <= 0:
        raise MeasurementError("operating point out of range")
    return n * (1 - n) * (gm1 + (1 + ratio) * gm3) * rp


def half_circuit_resistance(z_diff):
    """Parallel resistance from a tank node to the centre tap, from the differential impedance."""
    z_diff = complex(z_diff)
    if z_diff == 0 or not np.isfinite(abs(z_diff)):
        raise MeasurementError("impedance is zero or not finite")
    conductance = (1 / z_diff).real
    if conductance <= 0:
        raise MeasurementError("tank conductance is not positive")
    return 1 / (2 * conductance)


def core_conductance(z_on, z_off):
    """Differential conductance the running core adds to the tank (negative when it can start)."""
    for z in (z_on, z_off):
        if complex(z) == 0 or not np.isfinite(abs(complex(z))):
            raise MeasurementError("impedance is zero or not finite")
    return (1 / complex(z_on) - 1 / complex(z_off)).real


DEVICE_LINE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\b", re.I | re.M)


def subcircuit_devices(netlist_text, name):
    """MOSFETs of one subcircuit as (instance, drain, gate, source, body, kind), names in lower case."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    ports = match.group(1).lower().split()
    devices = [tuple(field.lower() for field in found[:5]) + (found[5].lower(),)
               for found in DEVICE_LINE.findall(match.group(2))]
    if not devices:
        raise MeasurementError(f"no MOSFET in {name}")
    return ports, devices


def device_stress(drain, gate, source, body, vth, kind):
    """Largest |Vgs|, |Vgd|, |Vds| over the waveform, and |Vgb| while the device has no channel."""
    drain, gate, source, body, vth = (np.asarray(x, dtype=float) for x in (drain, gate, source, body, vth))
    if len({x.shape for x in (drain, gate, source, body, vth)}) != 1 or drain.size == 0:
        raise MeasurementError("terminal waveforms must be non-empty and of equal length")
    if not all(np.all(np.isfinite(x)) for x in (drain, gate, source, body, vth)):
        raise MeasurementError("terminal waveforms must be finite")
    if kind == "n":
        channel = gate - np.minimum(drain, source) > vth
    elif kind == "p":
        channel = np.maximum(drain, source) - gate > np.abs(vth)
    else:
        raise MeasurementError(f"unknown device kind {kind!r}")
    gate_body = np.abs(gate - body)[~channel]
    return {
        "vgs": float(np.max(np.abs(gate - source))),
        "vgd": float(np.max(np.abs(gate - drain))),
        "vds": float(np.max(np.abs(drain - source))),
        "vgb": float(gate_body.max()) if gate_body.size else 0.0,
    }


def worst_stress(stresses):
    """Largest value of each stress over named devices, with the device that sets it."""
    if not stresses:
        raise MeasurementError("no device stresses")
    worst = {}
    for name, values in stresses.items():
        for key, value in values.items():
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, name)
    return worst


def saturation_margin(drain, gate, vth):
    """Least margin vth - Vgd of an nfet over the waveform; negative once it enters triode."""
    drain, gate, vth = (np.asarray(x, dtype=float) for x in (drain, gate, vth))
    if drain.shape != gate.shape or drain.shape != vth.shape or drain.size == 0:
        raise MeasurementError("waveforms must be non-empty and of equal length")
    return float(np.min(vth - (gate - drain)))


def logic_level(v, vdd):
    """A settled logic output read against half the supply."""
    v = np.asarray(v, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)) or vdd <= 0:
        raise MeasurementError("no logic waveform")
    return bool(v.mean() > vdd / 2)


def start_code(high_at):
    """Tail code the start-up rule leaves: from 3 down by one while high is asserted."""
    code = 3
    while code > 0 and high_at(code):
        code -= 1
    return code


def start_guess(amplitude, ratios, threshold):
    """Code that the start-up rule will likely leave, from the swing at amp = 3 scaled by the
    swing ratio of each code (ratios[3] = 1) against the upper threshold of amp_detect."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (4,) or not np.all(np.isfinite(ratios)) or np.any(np.diff(ratios) <= 0):
        raise MeasurementError("four swing ratios rising with the code needed")
    if not amplitude > 0 or not threshold > 0:
        raise MeasurementError("swing and threshold must be positive")
    for code in (3, 2, 1):
        if amplitude * ratios[code] / ratios[3] <= threshold:
            return code
    return 0


def rule_code(high):
    """Code the start-up rule leaves, from amp_high at the codes run so far, or None while
    the runs cannot tell. amp_high must not fall as the code rises."""
    if any(code not in range(4) for code in high):
        raise MeasurementError(f"tail codes {sorted(high)} out of range")
    asserted = [code for code in high if high[code]]
    clear = [code for code in high if not high[code]]
    if asserted and clear and min(asserted) < max(clear):
        raise MeasurementError(f"amp_high falls as the tail code rises: {dict(sorted(high.items()))}")
    if clear and (max(clear) == 3 or max(clear) + 1 in asserted):
        return max(clear)
    if 0 in high and 1 in asserted:
        return 0
    return None


def next_code(high, guess):
    """Next code to run in the search for the start-up rule's code, or None once it is known.

    The search starts at guess and walks one code at a time towards the rule's code, so
    that every point ends with a run at its code and at the code above it."""
    if not high:
        if guess not in range(4):
            raise MeasurementError(f"tail code {guess} out of range")
        return guess
    if rule_code(high) is not None:
        return None
    asserted = [code for code in high if high[code]]
    return min(asserted) - 1 if asserted else max(high) + 1


def lock_step(code, high, low):
    """Code after one count window in lock: down on high, up on low, held at its ends."""
    if code not in range(4):
        raise MeasurementError(f"tail code {code} out of range")
    if high and low:
        raise MeasurementError("high and low asserted together")
    if high:
        return max(code - 1, 0)
    if low:
        return min(code + 1, 3)
    return code


def envelope_at(t, v, centre, time):
    """Amplitude of v about centre over the last two periods that end before time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - centre
    if t.shape != v.shape or t.size < 4:
        raise MeasurementError("waveform too short")
    rising = np.where((v[:-1] < 0) & (v[1:] >= 0) & (t[1:] <= time))[0]
    if rising.size < 3:
        raise MeasurementError(f"fewer than two periods before {time:.4g} s")
    window = slice(rising[-3], rising[-1] + 1)
    return float((v[window].max() - v[window].min()) / 2)


def first_crossing(t, v, level, edge):
    """Time of the first crossing of level by v on a rising or falling edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasurementError("waveform too short")
    if edge == "rise":
        index = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.where((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    if index.size == 0:
        raise MeasurementError(f"no {edge} through {level}")
    k = index[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
