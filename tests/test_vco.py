import numpy as np
import pytest

from gincolt.measure import MeasurementError
from vco_measure import (amplitude_law, core_conductance, crossing_voltage, device_stress, envelope_at,
                         first_crossing, half_circuit_resistance, logic_level, lock_step, saturation_margin, slopes,
                         start_code, startup_factor, startup_gain, subcircuit_devices, worst_stress)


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


NETLIST = """* cells
.subckt other a b
xq a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt vco_core vdd vss tank_p
XM1 vdd tank_p src vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc1 tank_p src sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends vco_core
"""


def test_subcircuit_devices_reads_only_its_own_mosfets():
    ports, devices = subcircuit_devices(NETLIST, "vco_core")
    assert ports == ["vdd", "vss", "tank_p"]
    assert devices == [("xm1", "vdd", "tank_p", "src", "vss", "n"), ("xp1", "out", "in", "vdd", "vdd", "p")]
    with pytest.raises(MeasurementError):
        subcircuit_devices(NETLIST, "amp_detect")
    with pytest.raises(MeasurementError):
        subcircuit_devices(".subckt vco_core a\nr1 a 0 1k\n.ends", "vco_core")


def test_device_stress_of_a_known_swing():
    # gate 1.8 + 0.5 sin against a source at 0.7 and a drain at 1.8
    phase = np.linspace(0, 2 * np.pi, 401)
    gate = 1.8 + 0.5 * np.sin(phase)
    drain = np.full_like(phase, 1.8)
    source = np.full_like(phase, 0.7)
    body = np.zeros_like(phase)
    vth = np.full_like(phase, 0.5)
    stress = device_stress(drain, gate, source, body, vth, "n")
    assert stress["vgs"] == pytest.approx(1.6)
    assert stress["vgd"] == pytest.approx(0.5)
    assert stress["vds"] == pytest.approx(1.1)
    # the channel is on for the whole cycle, so gate to body never counts
    assert stress["vgb"] == 0.0
    # drain and source swapped exchange the gate figures
    swapped = device_stress(source, gate, drain, body, vth, "n")
    assert (swapped["vgs"], swapped["vgd"], swapped["vds"]) == (stress["vgd"], stress["vgs"], stress["vds"])


def test_device_stress_counts_gate_to_body_only_without_a_channel():
    # varactor slice: source and drain at vctrl 1.3, gate 1.8 + 0.5 sin, threshold 0.9
    phase = np.linspace(0, 2 * np.pi, 401)
    gate = 1.8 + 0.5 * np.sin(phase)
    vctrl = np.full_like(phase, 1.3)
    stress = device_stress(vctrl, gate, vctrl, np.zeros_like(phase), np.full_like(phase, 0.9), "n")
    # gate to body is counted up to the onset of the channel at 2.2 V, not at the 2.3 V crest
    assert stress["vgb"] == pytest.approx(2.2, abs=0.01)
    assert stress["vgs"] == pytest.approx(1.0)
    # a pfet with its source at vdd and gate at 0 has a channel, so gate to body is not counted
    on = device_stress(np.full(5, 1.0), np.zeros(5), np.full(5, 1.8), np.full(5, 1.8), np.full(5, -0.5), "p")
    assert on["vgb"] == 0.0 and on["vgs"] == pytest.approx(1.8)
    off = device_stress(np.full(5, 1.0), np.full(5, 1.8), np.full(5, 1.8), np.full(5, 1.8), np.full(5, -0.5), "p")
    assert off["vgb"] == pytest.approx(0.0) and off["vgd"] == pytest.approx(0.8)


def test_device_stress_rejects_garbled_input():
    ok = np.ones(4)
    with pytest.raises(MeasurementError):
        device_stress(ok, ok, ok, ok, np.ones(3), "n")
    with pytest.raises(MeasurementError):
        device_stress(ok, ok * np.nan, ok, ok, ok, "n")
    with pytest.raises(MeasurementError):
        device_stress(ok, ok, ok, ok, ok, "x")
    with pytest.raises(MeasurementError):
        device_stress([], [], [], [], [], "n")


def test_worst_stress_in_both_orders():
    a = {"vgs": 1.9, "vds": 1.0}
    b = {"vgs": 1.5, "vds": 1.2}
    assert worst_stress({"a": a, "b": b}) == {"vgs": (1.9, "a"), "vds": (1.2, "b")}
    assert worst_stress({"b": b, "a": a}) == {"vgs": (1.9, "a"), "vds": (1.2, "b")}
    with pytest.raises(MeasurementError):
        worst_stress({})


def test_saturation_margin_sign():
    gate = np.array([1.8, 2.3, 2.9])
    drain = np.full(3, 1.8)
    vth = np.full(3, 0.85)
    assert saturation_margin(drain, gate, vth) == pytest.approx(-0.25)
    assert saturation_margin(drain, gate - 0.5, vth) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        saturation_margin(drain, gate[:2], vth)


def test_logic_level():
    assert logic_level([1.79, 1.8, 1.8], 1.8) is True
    assert logic_level([0.0, 0.01], 1.8) is False
    with pytest.raises(MeasurementError):
        logic_level([], 1.8)
    with pytest.raises(MeasurementError):
        logic_level([np.nan], 1.8)


def test_start_code_steps_down_while_high():
    assert start_code(lambda code: False) == 3
    assert start_code(lambda code: code >= 2) == 1
    assert start_code(lambda code: True) == 0
    asked = []
    start_code(lambda code: asked.append(code) or code == 3)
    assert asked == [3, 2]


def test_lock_step_directions_and_ends():
    assert lock_step(2, True, False) == 1
    assert lock_step(2, False, True) == 3
    assert lock_step(2, False, False) == 2
    assert lock_step(0, True, False) == 0
    assert lock_step(3, False, True) == 3
    with pytest.raises(MeasurementError):
        lock_step(1, True, True)
    with pytest.raises(MeasurementError):
        lock_step(4, False, False)


def test_envelope_of_a_ramped_sine():
    f = 1.86e9
    t = np.arange(0, 100e-9, 1 / (50 * f))
    amplitude = 0.2 + 4e6 * t
    v = 1.8 + amplitude * np.sin(2 * np.pi * f * t)
    # 0.4 V at 50 ns, the last two periods read within their own ramp
    assert envelope_at(t, v, 1.8, 50e-9) == pytest.approx(0.4, abs=0.005)
    assert envelope_at(t, v, 1.8, 25e-9) == pytest.approx(0.3, abs=0.005)
    with pytest.raises(MeasurementError):
        envelope_at(t, v, 1.8, 0.5e-9)
    with pytest.raises(MeasurementError):
        envelope_at(t[:3], v[:3], 1.8, 1e-9)


def test_first_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert first_crossing(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert first_crossing(t, v, 0.5, "fall") == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        first_crossing(t, v, 2.0, "rise")
    with pytest.raises(MeasurementError):
        first_crossing(t, v, 0.5, "both")
