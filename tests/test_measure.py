import numpy as np
import pytest

from gincolt import measure
from gincolt.measure import MeasurementError


def sine(frequency, duration=20e-9, points=40001, offset=0.9, peak=0.9):
    t = np.linspace(0.0, duration, points)
    return t, offset + peak * np.sin(2 * np.pi * frequency * t)


def square(edges_up, edges_down, duration, points=200001, vdd=1.8, edge=20e-12):
    t = np.linspace(0.0, duration, points)
    v = np.zeros_like(t)
    for up, down in zip(edges_up, edges_down):
        v += np.clip((t - up) / edge + 0.5, 0, 1) - np.clip((t - down) / edge + 0.5, 0, 1)
    return t, vdd * v


def test_crossings_of_a_sine_fall_on_the_zero_phase():
    t, v = sine(1e9, duration=5e-9)
    rising = measure.crossings(t, v, 0.9, "rise")
    falling = measure.crossings(t, v, 0.9, "fall")
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)


def test_crossings_tell_rise_from_fall_on_an_uneven_square():
    t, v = square([1e-9, 5e-9], [2e-9, 6e-9], 8e-9)
    assert measure.crossings(t, v, 0.9, "rise") == pytest.approx([1e-9, 5e-9], abs=1e-13)
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([2e-9, 6e-9], abs=1e-13)


def test_crossings_reject_bad_input():
    t, v = sine(1e9)
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.9, "up")
    with pytest.raises(MeasurementError):
        measure.crossings(t[:-1], v, 0.9)
    with pytest.raises(MeasurementError):
        measure.crossings(t[::-1], v, 0.9)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.crossings(t, garbled, 0.9)
    with pytest.raises(MeasurementError):
        measure.crossings([], [], 0.9)


def test_frequency_and_amplitude_of_a_known_sine():
    t, v = sine(1.86e9, peak=0.45)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1.86e9, rel=1e-6)
    assert measure.frequency(t, v, 0.9, start=5e-9) == pytest.approx(1.86e9, rel=1e-6)
    assert measure.amplitude(t, v) == pytest.approx(0.45, rel=1e-4)


def test_frequency_needs_three_crossings():
    t, v = sine(1e8, duration=15e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.9)
    t, v = sine(1e9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.9, start=19e-9)


def test_edge_offsets_keep_sign_and_pair_the_nearest_edge():
    reference = np.arange(10) * 10e-9
    late = reference + 50e-12
    early = reference - 30e-12
    assert measure.edge_offsets(reference, late, 10e-9)[1] == pytest.approx(np.full(10, 50e-12))
    assert measure.edge_offsets(reference, early, 10e-9)[1] == pytest.approx(np.full(10, -30e-12))
    # an extra fb edge far from any ref edge is not paired
    times, offsets = measure.edge_offsets(reference, np.sort(np.append(late, 44e-9)), 10e-9)
    assert offsets == pytest.approx(np.full(10, 50e-12))


def test_edge_offsets_reject_empty_input():
    with pytest.raises(MeasurementError):
        measure.edge_offsets([], [1e-9], 10e-9)
    with pytest.raises(MeasurementError):
        measure.edge_offsets([1e-9], [1e-9], 0.0)


def test_settle_error_reads_the_tail_only():
    decaying = 50e-12 * np.exp(-np.arange(200) / 10.0) + 3e-12
    assert measure.settle_error(decaying, 20) < 1e-15
    with pytest.raises(MeasurementError):
        measure.settle_error(decaying[:10], 20)


def test_settle_error_reads_ripple_about_a_settled_value():
    cycles = np.arange(200)
    ripple = -40e-12 + 1.5e-12 * np.sin(2 * np.pi * cycles / 3) + 0.5e-12 * np.cos(2 * np.pi * cycles / 7)
    error = measure.settle_error(ripple, 30)
    assert 1.0e-12 < error < 2.1e-12
    assert measure.settle_error(ripple[::-1], 30) == pytest.approx(error, rel=0.5)


def test_settle_error_fails_a_slow_drift():
    # 2 ps each 100 ns is 0.2 ps a reference cycle: spread 2.9 ps, reach one window on 8.9 ps
    drift = -40e-12 + 0.2e-12 * np.arange(200)
    assert measure.settle_error(drift, 30) == pytest.approx(8.9e-12, rel=1e-6)
    assert measure.settle_error(drift[::-1], 30) == pytest.approx(8.9e-12, rel=1e-6)
    assert measure.settle_error(drift, 30) > 5e-12


def test_settle_error_fails_garbled_offsets():
    offsets = np.zeros(40)
    offsets[-3] = np.nan
    with pytest.raises(MeasurementError):
        measure.settle_error(offsets, 30)
    with pytest.raises(MeasurementError):
        measure.settle_error(np.zeros((40, 2)), 30)


def test_average_power_of_a_constant_and_a_square_current():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full_like(t, -10e-3)
    assert measure.average_power(t, current, 1.8, 10e-9, 90e-9) == pytest.approx(18e-3)
    pulsed = np.where((t % 20e-9) < 5e-9, -40e-3, 0.0)
    assert measure.average_power(t, pulsed, 1.8, 0.0, 100e-9) == pytest.approx(18e-3, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.average_power(t, current, 1.8, 50e-9, 200e-9)


def test_cycle_counts_and_count_errors():
    vco = np.arange(200) * 0.5e-9 + 0.1e-9
    moduli = np.array([18, 19, 18, 18, 19, 18])
    divider = np.concatenate([[0.0], np.cumsum(moduli) * 0.5e-9])
    counts = measure.cycle_counts(divider, vco)
    assert list(counts) == list(moduli)
    assert measure.count_errors(counts, moduli) == 0
    shifted = moduli.copy()
    shifted[2] = 19
    assert measure.count_errors(counts, shifted) == 1
    with pytest.raises(MeasurementError):
        measure.count_errors(counts, moduli[:-1])
    with pytest.raises(MeasurementError):
        measure.cycle_counts([1e-9], vco)


def test_band_overlap_takes_the_worst_pair_in_either_order():
    bands = [(1.700, 1.758), (1.7375, 1.7955), (1.775, 1.833)]
    assert measure.band_overlap_pct(bands) == pytest.approx(100 * 0.0205 / 0.058)
    uneven = [(1.700, 1.758), (1.748, 1.806), (1.775, 1.833)]
    assert measure.band_overlap_pct(uneven) == pytest.approx(100 * 0.010 / 0.058)
    assert measure.band_overlap_pct(uneven[::-1]) == pytest.approx(100 * 0.010 / 0.058)
    gap = [(1.70, 1.75), (1.76, 1.80)]
    assert measure.band_overlap_pct(gap) < 0
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct([(1.7, 1.75)])
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct([(1.75, 1.7), (1.76, 1.8)])


def test_gain_and_error():
    assert measure.gain([0.4, 0.85, 1.3], [1.80, 1.8288, 1.8576]) == pytest.approx(0.064)
    assert measure.gain([0.4, 1.3], [1.9, 1.8]) < 0
    assert measure.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert measure.error_pct(1.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        measure.gain([1.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.error_pct(1.0, 0.0)
