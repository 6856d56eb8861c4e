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


def test_dtc_curve_fits_the_issued_codes_alone():
    codes = np.union1d(pll_measure.dtc_staircase_codes(), [320])
    delays = synthetic_dtc(codes)
    # codes above 320 were fired late and read 30 ps long, which the issued fit must not see
    late = codes > 320
    delays[late] += 30e-12
    curve, residual = pll_measure.dtc_curve(codes, delays, 320)
    every = synthetic_dtc(np.arange(1024)) - synthetic_dtc(np.array([0]))[0]
    assert residual < 1e-16
    assert np.max(np.abs(curve[:321] - every[:321])) < 1e-16
    # above it the curve keeps the whole staircase's shape, joined at the top code
    assert np.max(np.abs(curve[321:] - every[321:])) < 1e-16
    # the same curve fitted over every code carries the late codes' error into the issued ones
    whole, _ = pll_measure.dtc_curve(codes, delays)
    assert np.max(np.abs(whole[:321] - every[:321])) > 1e-12


def test_dtc_curve_needs_the_top_code_and_every_bit_below_it():
    codes = pll_measure.dtc_staircase_codes()
    with pytest.raises(MeasurementError):
        pll_measure.dtc_curve(codes, synthetic_dtc(codes), 321)
    codes = np.arange(0, 321, 8)
    with pytest.raises(MeasurementError):
        pll_measure.dtc_curve(codes, synthetic_dtc(codes), 320)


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

def test_window_means_of_a_ramp_and_a_sine():
    t = np.linspace(0, 10e-9, 10001)
    ramp = pll_measure.window_means(t, 2e9 * t, [0, 2e-9, 6e-9])
    assert ramp == pytest.approx([2.0, 8.0], rel=1e-6)
    # whole periods of a tone average to its offset
    tone = 0.3 + np.sin(2 * np.pi * 1e9 * t)
    assert pll_measure.window_means(t, tone, [1e-9, 4e-9, 9e-9]) == pytest.approx([0.3, 0.3], abs=1e-4)


def test_window_means_refuse_bad_windows():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        pll_measure.window_means(t, t, [0, 11e-9])
    with pytest.raises(MeasurementError):
        pll_measure.window_means(t, t, [5e-9, 2e-9])
    with pytest.raises(MeasurementError):
        pll_measure.window_means(t, t[:-1], [0, 2e-9])


def step_record(share, lag, before=1.0, after=3.0):
    """A step of 2 at t = 0 with share of it at once, sampled every ns."""
    times = np.arange(-20e-9, 400e-9, 1e-9) + 0.5e-9
    values = np.where(times < 0, before, before + 2.0 * (1 - (1 - share) * np.exp(-times / lag)))
    return times, values


@pytest.mark.parametrize("share, lag", [(0.85, 112e-9), (0.95, 58e-9), (0.5, 20e-9)])
def test_step_fit_finds_share_and_lag(share, lag):
    times, values = step_record(share, lag)
    level, at_once, settled, tau = pll_measure.step_fit(times, values, 0.0, 16e-9)
    assert level == pytest.approx(1.0)
    assert settled == pytest.approx(2.0, rel=1e-4)
    assert at_once / settled == pytest.approx(share, rel=1e-4)
    assert tau == pytest.approx(lag, rel=1e-3)
    # a falling step keeps its sign
    _, at_once, settled, _ = pll_measure.step_fit(times, 2.0 - values, 0.0, 16e-9)
    assert settled == pytest.approx(-2.0, rel=1e-4) and at_once == pytest.approx(-2.0 * share, rel=1e-3)


def test_step_fit_with_a_given_time_constant():
    times, values = step_record(0.9, 80e-9)
    _, at_once, settled, tau = pll_measure.step_fit(times, values, 0.0, 16e-9, 80e-9)
    assert (at_once, settled, tau) == pytest.approx((1.8, 2.0, 80e-9), rel=1e-6)


def test_step_fit_refuses_a_short_or_flat_record():
    times, values = step_record(0.9, 80e-9)
    with pytest.raises(MeasurementError):
        pll_measure.step_fit(times[times > 0], values[times > 0], 0.0, 16e-9)
    with pytest.raises(MeasurementError):
        pll_measure.step_fit(times, np.ones_like(times), 0.0, 16e-9)
    broken = values.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        pll_measure.step_fit(times, broken, 0.0, 16e-9)
    with pytest.raises(MeasurementError):
        pll_measure.step_fit(times, values, 0.0, 16e-9, -1e-9)


# pump charge gain

def pump_cycle(offset, up=480e-6, down=420e-6, reset=200e-12, leak=-3e-15):
    """Net charge of one cycle of an ideal pump, fb minus ref = offset."""
    if offset >= 0:
        return up * (reset + offset) - down * reset + leak
    return up * reset - down * (reset - offset) + leak


@pytest.mark.parametrize("offsets", [[-45e-12, 0.0, 45e-12], [45e-12, -45e-12, 0.0]])
def test_charge_gain_of_a_known_pump(offsets):
    # only late fb edges: the slope is the up current; only early ones: the down current
    late = [5e-12, 25e-12, 45e-12]
    early = [-45e-12, -25e-12, -5e-12]
    assert pll_measure.charge_gain(late, [pump_cycle(x) for x in late])[0] == pytest.approx(480e-6)
    assert pll_measure.charge_gain(early, [pump_cycle(x) for x in early])[0] == pytest.approx(420e-6)
    gain, zero = pll_measure.charge_gain(offsets, [pump_cycle(x) for x in offsets])
    assert 420e-6 < gain < 480e-6
    # early fb leaves 480u 200p - 420u (200p - x) - 3f = 9 fC + 420u x, zero at -21.4 ps
    assert zero == pytest.approx(-9e-15 / 420e-6, abs=1.5e-12)


def test_charge_gain_refuses_a_falling_line_and_bad_input():
    offsets = [-45e-12, 0.0, 45e-12]
    with pytest.raises(MeasurementError):
        pll_measure.charge_gain(offsets, [-pump_cycle(x) for x in offsets])
    with pytest.raises(MeasurementError):
        pll_measure.charge_gain(offsets[:2], [1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        pll_measure.charge_gain(offsets, [1e-15, np.nan, 2e-15])
    with pytest.raises(MeasurementError):
        pll_measure.charge_gain([1e-12] * 3, [1e-15, 2e-15, 3e-15])


def test_window_charges_from_the_stored_charge():
    t = np.linspace(0, 20e-9, 2001)
    # 10 fC onto C2 at 5 ns, a share of which moves on to C1 through R1
    c2, c1 = 8e-12, 135e-12
    vctrl = 0.85 + np.where(t > 5e-9, 10e-15 / c2 * (1 - 0.4 * (1 - np.exp(-(t - 5e-9) / 2e-9))), 0.0)
    vint = 0.85 + np.where(t > 5e-9, 10e-15 * 0.4 * (1 - np.exp(-(t - 5e-9) / 2e-9)) / c1, 0.0)
    charges = pll_measure.window_charges(t, vctrl, vint, c2, c1, [1e-9, 3e-9], [19e-9, 4e-9])
    assert charges == pytest.approx([10e-15, 0.0], abs=1e-19)
    # the wrong capacitors miss by the charge that moved
    wrong = pll_measure.window_charges(t, vctrl, vint, c2, 2 * c1, [1e-9], [19e-9])
    assert wrong[0] > 13e-15
    with pytest.raises(MeasurementError):
        pll_measure.window_charges(t, vctrl, vint, c2, c1, [4e-9], [3e-9])
    with pytest.raises(MeasurementError):
        pll_measure.window_charges(t, vctrl, vint, c2, c1, [1e-9], [25e-9])


def test_path_resistance_of_a_known_path():
    assert pll_measure.path_resistance(20e-3, 40e-6) == pytest.approx(500.0)
    assert pll_measure.path_resistance(-20e-3, -40e-6) == pytest.approx(500.0)
    for voltage, current in ((20e-3, -40e-6), (20e-3, 0.0), (np.nan, 1e-6)):
        with pytest.raises(MeasurementError):
            pll_measure.path_resistance(voltage, current)
