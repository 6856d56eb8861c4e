import numpy as np
import pytest

from gincolt.measure import MeasurementError
from vco_measure import (amplitude_law, core_conductance, crossing_voltage, half_circuit_resistance, slopes,
                         startup_factor, startup_gain)


def test_slopes_of_a_known_curve():
    vctrl = np.array([0.4, 0.5, 0.7])
    f = np.array([1.80, 1.806, 1.822])
    assert slopes(vctrl, f) == pytest.approx([0.06, 0.08])


def test_slopes_reject_garbled_input():
    with pytest.raises(MeasurementError):
        slopes([0.4, 0.4], [1.8, 1.81])
    with pytest.raises(MeasurementError):
        slopes([0.4], [1.8])
    with pytest.raises(MeasurementError):
        slopes([0.4, 0.5, 0.6], [1.8, 1.81])


def test_crossing_voltage_interpolates_and_misses():
    vctrl = [0.4, 0.8, 1.2]
    f = [1.80, 1.84, 1.86]
    assert crossing_voltage(vctrl, f, 1.82) == pytest.approx(0.6)
    assert crossing_voltage(vctrl, f, 1.85) == pytest.approx(1.0)
    assert crossing_voltage(vctrl, f, 1.79) is None
    assert crossing_voltage(vctrl, f, 1.87) is None


def test_crossing_voltage_needs_a_rising_curve():
    with pytest.raises(MeasurementError):
        crossing_voltage([0.4, 0.8, 1.2], [1.86, 1.84, 1.80], 1.82)


def test_amplitude_law_of_the_paper():
    # n = 0.5, 2IB = 8 mA, Rp = 154 Ohm
    assert amplitude_law(0.5, 4e-3, 154.0) == pytest.approx(0.5 * (1 + 2 / np.pi) * 8e-3 * 154.0)
    assert amplitude_law(0.5, 4e-3, 154.0) == pytest.approx(1.0082, abs=1e-4)
    with pytest.raises(MeasurementError):
        amplitude_law(1.5, 4e-3, 154.0)
    with pytest.raises(MeasurementError):
        amplitude_law(0.5, -4e-3, 154.0)


def test_startup_factor_and_gain():
    # equal gm and C1/C2 = 1 give 1.5, no boosting gives the plain 0.5
    assert startup_factor(10e-3, 10e-3, 1.0) == pytest.approx(1.5)
    assert startup_factor(10e-3, 0.0, 1.0) == pytest.approx(0.5)
    assert startup_factor(20e-3, 10e-3, 0.5) == pytest.approx(0.875)
    assert startup_gain(0.5, 60e-3, 10e-3, 1.0, 100.0) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        startup_factor(0.0, 10e-3, 1.0)
    with pytest.raises(MeasurementError):
        startup_gain(0.5, 60e-3, 10e-3, 1.0, 0.0)


def test_half_circuit_resistance_of_a_parallel_tank():
    # 310 Ohm differential in parallel with a reactance: 155 Ohm to the centre tap
    y = 1 / 310.0 + 1j * 0.01
    assert half_circuit_resistance(1 / y) == pytest.approx(155.0)
    with pytest.raises(MeasurementError):
        half_circuit_resistance(0)
    with pytest.raises(MeasurementError):
        half_circuit_resistance(-310.0)


def test_core_conductance_sign_and_order():
    z_off = 1 / complex(1 / 300.0, 0.02)
    z_on = 1 / complex(-1 / 600.0, 0.021)
    g = core_conductance(z_on, z_off)
    assert g == pytest.approx(-1 / 600.0 - 1 / 300.0)
    assert core_conductance(z_off, z_on) == pytest.approx(-g)
    with pytest.raises(MeasurementError):
        core_conductance(0, z_off)
