import numpy as np
import pytest

from gincolt.measure import MeasurementError

import pll_measure


# oscillator frequency

def test_trap_correction_recovers_a_discrete_oscillator():
    frequency, step = 1.86e9, 1 / (50 * 1.86e9)
    # trap turns w*h into 2*atan(w*h/2) a step
    read = 2 * np.arctan(np.pi * frequency * step) / (2 * np.pi * step)
    assert read < frequency * (1 - 1e-3)
    assert pll_measure.trap_corrected(read, step) == pytest.approx(frequency, rel=1e-9)


def test_trap_correction_refuses_bad_input():
    with pytest.raises(MeasurementError):
        pll_measure.trap_corrected(-1e9, 1e-11)
    with pytest.raises(MeasurementError):
        pll_measure.trap_corrected(1e9, 1e-9)


# dtc

def synthetic_dtc(codes):
    weights = np.array([1.0, 2.02, 3.97, 8.1, 15.9, 32.3, 63.8])
    segments = np.array([128.4, 127.1, 129.0, 128.2, 126.6, 128.9, 127.5])
    codes = np.asarray(codes)
    delay = 1100.0 + sum(weights[bit] * ((codes >> bit) & 1) for bit in range(7))
    delay = delay + sum(segments[j] * ((codes >> 7) > j) for j in range(7))
    x = codes / 1023
    return (delay + 6.0 * x ** 2 - 9.0 * x ** 3) * 1e-12


def test_dtc_curve_rebuilds_every_code_from_the_staircase():
    codes = pll_measure.dtc_staircase_codes()
    assert codes.size < 100
    curve, residual = pll_measure.dtc_curve(codes, synthetic_dtc(codes))
    every = synthetic_dtc(np.arange(1024))
    assert curve.size == 1024
    assert curve[0] == 0
    assert residual < 1e-16
    assert np.max(np.abs(curve - (every - every[0]))) < 1e-16
    # the segment boundary and the lowest bit are resolved, not smoothed over
    assert (curve[128] - curve[127]) * 1e12 == pytest.approx(every[128] * 1e12 - every[127] * 1e12, abs=1e-6)
    assert (curve[1] - curve[0]) * 1e12 == pytest.approx(1.0, abs=1e-4)


def test_dtc_curve_needs_every_bit():
    codes = np.arange(0, 1024, 8)
    with pytest.raises(MeasurementError):
        pll_measure.dtc_curve(codes, synthetic_dtc(codes))


def test_dtc_curve_refuses_garbled_delays():
    codes = pll_measure.dtc_staircase_codes()
    delays = synthetic_dtc(codes)
    delays[5] = np.nan
    with pytest.raises(MeasurementError):
        pll_measure.dtc_curve(codes, delays)
    with pytest.raises(MeasurementError):
        pll_measure.dtc_curve(codes[:-1], synthetic_dtc(codes))


# sign flop

def test_thresholds_follow_the_fb_delay():
    delays = 250e-12 - 0.47e-12 * np.arange(256)
    thresholds = 3e-12 - (delays - delays[128])
    every = pll_measure.thresholds_per_trim([0, 128, 255], thresholds[[0, 128, 255]], delays)
    assert every == pytest.approx(thresholds, abs=1e-16)
    # a later fb inside the flop means an earlier threshold at the pins
    assert every[255] > every[0]


def test_thresholds_refuse_a_wrong_sign():
    delays = 250e-12 - 0.47e-12 * np.arange(256)
    wrong = 3e-12 + (delays - delays[128])
    with pytest.raises(MeasurementError):
        pll_measure.thresholds_per_trim([0, 128, 255], wrong[[0, 128, 255]], delays)
    with pytest.raises(MeasurementError):
        pll_measure.thresholds_per_trim([0, 300], [1e-12, 2e-12], delays)


# pfd

def pulses(t, starts, width):
    return sum(((t >= s) & (t < s + width)).astype(float) for s in starts) * 1.8


def test_reset_delay_is_the_overlap_of_up_and_down():
    t = np.arange(0, 40e-9, 1e-12)
    starts = 1e-9 + 10e-9 * np.arange(4)
    up = pulses(t, starts, 230e-12)
    dn = pulses(t, starts + 30e-12, 200e-12)
    assert pll_measure.reset_delay(t, up, dn, 0.9, 0) == pytest.approx(200e-12, abs=2e-12)
    assert pll_measure.reset_delay(t, dn, up, 0.9, 0) == pytest.approx(200e-12, abs=2e-12)


def test_reset_delay_needs_an_overlap():
    t = np.arange(0, 20e-9, 1e-12)
    up = pulses(t, [1e-9], 200e-12)
    dn = pulses(t, [5e-9], 200e-12)
    with pytest.raises(MeasurementError):
        pll_measure.reset_delay(t, up, dn, 0.9, 0)


def test_window_is_the_nearer_side_in_either_order():
    offsets = np.array([0.2, 0.4, 0.6, 0.8, 1.0, 1.2, -0.2, -0.4, -0.6, -0.8]) * 1e-9
    late_nearer = np.array([0, 1, 1, 1, 1, 1, 0, 0, 0, 1])
    assert pll_measure.window_edges(offsets, late_nearer) == pytest.approx(0.3e-9)
    early_nearer = np.array([0, 0, 0, 0, 0, 1, 0, 1, 1, 1])
    assert pll_measure.window_edges(offsets, early_nearer) == pytest.approx(0.3e-9)
    both_far = np.array([0, 0, 0, 0, 0, 1, 0, 0, 0, 1])
    assert pll_measure.window_edges(offsets, both_far) == pytest.approx(0.7e-9)


def test_window_refuses_a_side_that_never_asserts():
    offsets = np.array([0.2, 0.4, 0.6, -0.2, -0.4, -0.6]) * 1e-9
    with pytest.raises(MeasurementError):
        pll_measure.window_edges(offsets, [0, 0, 0, 0, 1, 1])
    with pytest.raises(MeasurementError):
        pll_measure.window_edges(offsets, [0, 1, 2, 0, 1, 1])


# filter

def test_filter_parts_from_a_known_admittance():
    r1, c1, c2 = 4.9e3, 135e-12, 8.5e-12
    frequency = np.logspace(3, 9, 25)
    s = 2j * np.pi * frequency
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1)
    assert pll_measure.filter_parts(frequency, admittance) == pytest.approx((r1, c1, c2), rel=1e-6)
    # C1 and C2 swapped is a different filter, and must be told apart
    swapped = s * c1 + s * c2 / (1 + s * r1 * c2)
    assert pll_measure.filter_parts(frequency, swapped)[1] == pytest.approx(c2, rel=1e-6)


def test_filter_parts_refuse_a_resistor():
    frequency = np.logspace(3, 9, 25)
    with pytest.raises(MeasurementError):
        pll_measure.filter_parts(frequency, np.full(frequency.size, 1e-3 + 0j))
    with pytest.raises(MeasurementError):
        pll_measure.filter_parts(frequency[:5], np.ones(4))


# noise

def test_edge_jitter_of_a_flat_density():
    frequency = np.linspace(0, 1e9, 101)
    density = np.full(frequency.size, 1e-16)
    assert pll_measure.edge_jitter(density, frequency, 1e10) == pytest.approx(np.sqrt(1e-7) / 1e10)
    with pytest.raises(MeasurementError):
        pll_measure.edge_jitter(-density, frequency, 1e10)
    with pytest.raises(MeasurementError):
        pll_measure.edge_jitter(density, frequency, 0.0)


def test_timing_density_of_white_edges():
    assert pll_measure.timing_density(100e-15, 100e6) == pytest.approx(2e-34)
    with pytest.raises(MeasurementError):
        pll_measure.timing_density(1e-13, 0)


def crossing_runs(steps, period=500e-12, spacing=6, cycles=200):
    reference = 1e-9 + period * np.arange(cycles)
    kicks = reference[10] + 0.3 * period + spacing * period * np.arange(len(steps))
    lag = np.zeros(cycles)
    for kick, step in zip(kicks, steps):
        lag[reference > kick] -= step / (2 * np.pi) * period
    return reference + lag, reference, kicks


def test_phase_steps_known_kicks():
    steps = [0.01, -0.02, 0.005, 0.0]
    kicked, reference, kicks = crossing_runs(steps)
    measured = pll_measure.phase_steps(kicked, reference, kicks, 500e-12, 1.5e-9)
    assert measured == pytest.approx(steps, abs=1e-9)
    # swapping the runs turns every step over
    swapped = pll_measure.phase_steps(reference, kicked, kicks, 500e-12, 1.5e-9)
    assert swapped == pytest.approx(-np.array(steps), abs=1e-9)


def test_phase_steps_refuse_runs_that_do_not_pair():
    kicked, reference, kicks = crossing_runs([0.01, 0.01])
    with pytest.raises(MeasurementError):
        pll_measure.phase_steps(kicked + 200e-12, reference, kicks, 500e-12, 1.5e-9)
    with pytest.raises(MeasurementError):
        pll_measure.phase_steps(kicked, reference, np.array([1e-6]), 500e-12, 1.5e-9)


def test_oscillator_phase_noise_white_and_slow():
    points = np.arange(16) / 16
    sensitivity = 1e11 * np.cos(2 * np.pi * points)
    white = np.full(16, 2e-22)
    offsets = np.array([1e5, 1e6])
    quiet = np.zeros((16, 2))
    expected = 0.5 * (1e11 ** 2 / 2) * 2e-22 / (2 * np.pi * offsets) ** 2
    assert pll_measure.oscillator_phase_noise(offsets, sensitivity, white, quiet) == pytest.approx(expected)

    # slow noise that follows the sensitivity adds, and one that changes side at the peaks cancels
    following = 1e-11 * np.cos(2 * np.pi * points)[:, None] * np.ones((1, 2))
    added = pll_measure.oscillator_phase_noise(offsets, sensitivity, white, following)
    assert added - expected == pytest.approx(0.5 * (0.5 * 1e11 * 1e-11) ** 2 / (2 * np.pi * offsets) ** 2)
    crossing = 1e-11 * np.sign(np.sin(2 * np.pi * points + 1e-3))[:, None] * np.ones((1, 2))
    assert pll_measure.oscillator_phase_noise(offsets, sensitivity, white, crossing) == pytest.approx(expected)


def test_oscillator_phase_noise_refuses_garbled_noise():
    sensitivity = np.ones(8)
    with pytest.raises(MeasurementError):
        pll_measure.oscillator_phase_noise([1e6], sensitivity, -np.ones(8), np.zeros((8, 1)))
    with pytest.raises(MeasurementError):
        pll_measure.oscillator_phase_noise([1e6], sensitivity, np.ones(8), np.zeros((7, 1)))


def test_regulated_code_is_the_first_below_the_upper_threshold():
    amplitude = [0.23, 0.35, 0.54, 0.83]
    assert pll_measure.regulated_code(amplitude, 0.533) == 1
    assert pll_measure.regulated_code(amplitude, 0.9) == 3
    assert pll_measure.regulated_code(amplitude, 0.1) == 0
    with pytest.raises(MeasurementError):
        pll_measure.regulated_code(amplitude[::-1], 0.533)


# vco load on vctrl

LOAD_FREQUENCY = np.logspace(3, 9, 61)
FREF = 100e6


def varactor_slice(frequency, varactor, coupling, bias):
    """Admittance at vctrl and the voltage across the varactor per volt of vctrl, for a varactor
    from vctrl to a gate that has its coupling capacitor and bias resistor to ground."""
    s = 2j * np.pi * frequency
    gate = s * bias * varactor / (1 + s * bias * (varactor + coupling))
    return s * varactor * (1 - gate), 1 - gate


def test_load_and_lag_of_one_slice_beside_a_fixed_capacitor():
    varactor, coupling, bias, fixed = 1.0e-12, 0.88e-12, 93e3, 0.4e-12
    admittance, transfer = varactor_slice(LOAD_FREQUENCY, varactor, coupling, bias)
    admittance = admittance + 2j * np.pi * LOAD_FREQUENCY * fixed
    load, slow = pll_measure.vctrl_load(LOAD_FREQUENCY, admittance, FREF)
    series = varactor * coupling / (varactor + coupling)
    assert load == pytest.approx(fixed + series, rel=0.01)
    assert slow == pytest.approx(varactor - series, rel=0.01)

    share, lag = pll_measure.tuning_lag(LOAD_FREQUENCY, [transfer], [1.0], FREF)
    assert share == pytest.approx(coupling / (varactor + coupling), rel=0.01)
    assert lag == pytest.approx(bias * (varactor + coupling), rel=0.02)


def test_slice_capacitance_comes_back_from_the_gate_divider():
    coupling = np.array([0.88e-12, 0.27e-12])
    varactor = np.array([0.3e-12, 0.05e-12])
    transfer = coupling / (coupling + varactor)
    assert pll_measure.slice_capacitance(coupling, transfer) == pytest.approx(varactor, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_slices_are_weighed_by_their_capacitance(order):
    parts = [(0.3e-12, 0.88e-12, 93e3), (0.1e-12, 0.88e-12, 280e3)]
    parts = [parts[index] for index in order]
    transfers = [varactor_slice(LOAD_FREQUENCY, *part)[1] for part in parts]
    weights = [part[0] for part in parts]
    share, lag = pll_measure.tuning_lag(LOAD_FREQUENCY, transfers, weights, FREF)
    expected = sum(v * c / (v + c) for v, c, _ in parts) / sum(weights)
    assert share == pytest.approx(expected, rel=0.01)
    assert 93e3 * 1.18e-12 < lag < 280e3 * 0.98e-12


def test_a_plain_capacitor_has_no_slow_load_and_no_lag():
    admittance = 2j * np.pi * LOAD_FREQUENCY * 2e-12
    assert pll_measure.vctrl_load(LOAD_FREQUENCY, admittance, FREF) == pytest.approx((2e-12, 0.0))
    transfer = np.ones(LOAD_FREQUENCY.size, dtype=complex)
    assert pll_measure.tuning_lag(LOAD_FREQUENCY, [transfer], [1.0], FREF) == (1.0, 0.0)


def test_load_refuses_bad_sweeps():
    admittance, transfer = varactor_slice(LOAD_FREQUENCY, 1e-12, 0.88e-12, 93e3)
    short = LOAD_FREQUENCY < 1e7
    with pytest.raises(MeasurementError):
        pll_measure.vctrl_load(LOAD_FREQUENCY[short], admittance[short], FREF)
    with pytest.raises(MeasurementError):
        pll_measure.vctrl_load(LOAD_FREQUENCY, admittance[:-1], FREF)
    broken = admittance.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        pll_measure.vctrl_load(LOAD_FREQUENCY, broken, FREF)
    with pytest.raises(MeasurementError):
        pll_measure.vctrl_load(LOAD_FREQUENCY, -admittance, FREF)
    with pytest.raises(MeasurementError):
        pll_measure.vctrl_load(LOAD_FREQUENCY[::-1], admittance[::-1], FREF)


def test_lag_refuses_bad_input():
    _, transfer = varactor_slice(LOAD_FREQUENCY, 1e-12, 0.88e-12, 93e3)
    with pytest.raises(MeasurementError):
        pll_measure.tuning_lag(LOAD_FREQUENCY, [transfer], [-1.0], FREF)
    with pytest.raises(MeasurementError):
        pll_measure.tuning_lag(LOAD_FREQUENCY, [transfer, transfer], [1.0], FREF)
    with pytest.raises(MeasurementError):
        pll_measure.tuning_lag(LOAD_FREQUENCY, [0.5 * transfer], [1.0], FREF)
    with pytest.raises(MeasurementError):
        pll_measure.tuning_lag(LOAD_FREQUENCY[:30], [transfer[:30]], [1.0], FREF)
    with pytest.raises(MeasurementError):
        pll_measure.slice_capacitance([0.88e-12], [1.5])
