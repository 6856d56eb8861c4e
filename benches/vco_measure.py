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
