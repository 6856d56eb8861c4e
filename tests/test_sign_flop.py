import numpy as np
import pytest

from gincolt.measure import MeasurementError
from sign_flop import CYCLE, lone_delays

VDD = 1.8
RAMP = 20e-12


def pulses(t, rises):
    """Logic waveform that rises over RAMP at each time and falls half a cycle later."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / RAMP, 0, 1) * np.clip((rise + CYCLE / 2 - t) / RAMP, 0, 1))
    return VDD * v


def waveform(delays, ref=()):
    cycles = len(delays)
    t = np.arange(0, (cycles + 1) * CYCLE, 1e-12)
    fb = np.arange(cycles) * CYCLE + 3e-9
    return {"time": t, "v(fb)": pulses(t, fb), "v(xflop.fbd)": pulses(t, fb + np.asarray(delays)),
            "v(ref)": pulses(t, list(ref))}


def test_lone_delays_of_known_edges():
    delays = np.array([731e-12, 729.8e-12, 728.6e-12, 424e-12])
    assert lone_delays(waveform(delays), VDD / 2, 4) == pytest.approx(delays, abs=1e-15)


def test_steps_keep_their_sign_in_both_orders():
    rising = np.array([400e-12, 401.2e-12, 403.5e-12])
    for delays in (rising, rising[::-1]):
        found = lone_delays(waveform(delays), VDD / 2, 3)
        assert np.diff(found) == pytest.approx(np.diff(delays), abs=1e-15)


def test_missing_swapped_or_extra_edges_fail():
    delays = np.array([700e-12, 699e-12])
    good = waveform(delays)
    with pytest.raises(MeasurementError):
        lone_delays(good, VDD / 2, 3)
    with pytest.raises(MeasurementError):
        lone_delays(waveform(delays, ref=[5e-9]), VDD / 2, 2)
    swapped = dict(good, **{"v(fb)": good["v(xflop.fbd)"], "v(xflop.fbd)": good["v(fb)"]})
    with pytest.raises(MeasurementError):
        lone_delays(swapped, VDD / 2, 2)
    with pytest.raises(MeasurementError):
        lone_delays(dict(good, **{"v(xflop.fbd)": np.zeros_like(good["time"])}), VDD / 2, 2)
