import numpy as np
import pytest

from gincolt.measure import MeasurementError
from sign_flop import CYCLE, SAMPLE_DELAY, sweep_edges

VDD = 1.8
RAMP = 20e-12


def pulses(t, rises):
    """Logic waveform that rises over RAMP at each time and falls half a cycle later."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / RAMP, 0, 1) * np.clip((rise + CYCLE / 2 - t) / RAMP, 0, 1))
    return VDD * v


def waveform(delays, offsets, early, ref_in_lone=False):
    lone = len(delays)
    cycles = lone + len(offsets)
    t = np.arange(0, (cycles + 1) * CYCLE, 1e-12)
    slots = np.arange(cycles) * CYCLE + 5e-9
    fb = slots + np.concatenate([np.full(lone, -2e-9), offsets])
    inner = fb + np.concatenate([delays, np.full(len(offsets), 500e-12)])
    ref = list(slots[lone:])
    if ref_in_lone:
        ref = ref[:-1] + [slots[0]]
    levels = np.zeros_like(t)
    for time, level in zip(slots[lone:], early):
        levels[(t >= time + SAMPLE_DELAY - 1e-9) & (t < time + SAMPLE_DELAY + 1e-9)] = level * VDD
    return {"time": t, "v(fb)": pulses(t, fb), "v(xflop.fbd)": pulses(t, inner),
            "v(ref)": pulses(t, ref), "v(early)": levels}


def test_lone_delays_and_coarse_offsets():
    delays = np.array([731e-12, 729.8e-12, 728.6e-12, 424e-12])
    offsets = np.array([-8e-12, -4e-12, 0.0, 4e-12])
    found, measured, early = sweep_edges(waveform(delays, offsets, [1, 1, 0, 0]), VDD / 2, 4, 4)
    assert found == pytest.approx(delays, abs=1e-15)
    assert measured == pytest.approx(offsets, abs=1e-15)
    assert list(early) == [1, 1, 0, 0]


def test_steps_keep_their_sign_in_both_orders():
    rising = np.array([400e-12, 401.2e-12, 403.5e-12])
    for delays in (rising, rising[::-1]):
        found, _, _ = sweep_edges(waveform(delays, [0.0, 4e-12], [1, 0]), VDD / 2, 3, 2)
        assert np.diff(found) == pytest.approx(np.diff(delays), abs=1e-15)


def test_missing_or_misplaced_edges_fail():
    delays = np.array([700e-12, 699e-12])
    good = waveform(delays, [0.0, 4e-12], [1, 0])
    with pytest.raises(MeasurementError):
        sweep_edges(good, VDD / 2, 3, 2)
    with pytest.raises(MeasurementError):
        sweep_edges(waveform(delays, [0.0, 4e-12], [1, 0], ref_in_lone=True), VDD / 2, 2, 2)
    swapped = dict(good, **{"v(fb)": good["v(xflop.fbd)"], "v(xflop.fbd)": good["v(fb)"]})
    with pytest.raises(MeasurementError):
        sweep_edges(swapped, VDD / 2, 2, 2)
    with pytest.raises(MeasurementError):
        sweep_edges(dict(good, **{"v(ref)": np.zeros_like(good["time"])}), VDD / 2, 2, 2)
