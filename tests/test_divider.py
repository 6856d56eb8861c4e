import numpy as np
import pytest

from gincolt.measure import MeasurementError
from divider_measure import input_capacitance, latency, modulus_errors, phasor


def test_latency_follows_the_chain_back():
    period = 0.5e-9
    inputs = np.arange(40) * period
    clocks = inputs + 0.1e-9
    outputs = clocks[5::18] + 0.3e-9
    delays = latency([inputs, clocks, outputs])
    assert delays == pytest.approx(np.full(outputs.size, 0.4e-9))


def test_latency_is_not_the_nearest_input_edge():
    # the output lands 0.2 ns after a later input edge, the cause is one period before
    period = 0.5e-9
    inputs = np.arange(20) * period
    middle = inputs + 0.45e-9
    outputs = middle[[3, 9]] + 0.25e-9
    assert latency([inputs, middle, outputs]) == pytest.approx([0.7e-9, 0.7e-9])


def test_latency_skips_edges_without_a_cause():
    delays = latency([[1.0, 2.0], [0.5, 1.5, 2.5]])
    assert delays == pytest.approx([0.5, 0.5])


def test_latency_rejects_garbled_chains():
    with pytest.raises(MeasurementError):
        latency([[1.0, 2.0]])
    with pytest.raises(MeasurementError):
        latency([[], [1.0]])
    with pytest.raises(MeasurementError):
        latency([[2.0, 1.0], [3.0]])
    with pytest.raises(MeasurementError):
        latency([[5.0], [1.0, 2.0]])


def test_phasor_of_a_known_sine():
    frequency = 2e9
    t = np.linspace(0, 10e-9, 20001)
    v = 0.3 * np.cos(2 * np.pi * frequency * t - 0.4) + 1.8
    value = phasor(t, v, frequency, 1e-9, 9e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.4, abs=1e-3)


def test_input_capacitance_sign_and_size():
    frequency = 1.9e9
    omega = 2 * np.pi * frequency
    t = np.linspace(0, 5e-9, 20001)
    v = 0.5 * np.sin(omega * t) + 1.8
    current = 10e-15 * 0.5 * omega * np.cos(omega * t)
    assert input_capacitance(t, v, current, frequency, 0.5e-9, 4.5e-9) == pytest.approx(10e-15, rel=1e-3)
    assert input_capacitance(t, v, -current, frequency, 0.5e-9, 4.5e-9) == pytest.approx(-10e-15, rel=1e-3)


def test_phasor_rejects_bad_windows():
    t = np.linspace(0, 1e-9, 101)
    v = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        phasor(t, v, 2e9, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        phasor(t, v, 2e9, 0.0, 0.2e-9)
    with pytest.raises(MeasurementError):
        phasor(t, v[:-1], 2e9, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        input_capacitance(t, v, v, 2e9, 0.0, 1e-9)


def test_modulus_errors_counts_wrong_and_missing_periods():
    assert modulus_errors([18, 19, 20], [18, 19, 20]) == 0
    assert modulus_errors([18, 20, 20], [18, 19, 20]) == 1
    assert modulus_errors([19, 18], [18, 19]) == 2
    assert modulus_errors([18, 19], [18, 19, 20]) == 1
    assert modulus_errors([18, 19, 20, 18], [18, 19, 20]) == 1
    with pytest.raises(MeasurementError):
        modulus_errors([18], [])
    with pytest.raises(MeasurementError):
        modulus_errors([[18]], [18])
