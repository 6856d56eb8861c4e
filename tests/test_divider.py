import numpy as np
import pytest

from gincolt.measure import MeasurementError
from divider_measure import (change_leads, input_capacitance, latency, modulus_errors, phasor,
                             placement_error)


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


def test_change_leads_run_to_the_next_edge():
    edges = np.arange(1, 6) * 10e-9
    changes = edges[1:] - [3.7e-9, 4.2e-9, 8.0e-9, 6.1e-9]
    assert change_leads(changes, edges) == pytest.approx([3.7e-9, 4.2e-9, 8.0e-9, 6.1e-9])


def test_change_leads_are_not_lags_from_the_last_edge():
    # 3.7 ns before the edge at 20 ns is 6.3 ns after the one at 10 ns
    assert change_leads([16.3e-9], [10e-9, 20e-9]) == pytest.approx([3.7e-9])
    assert change_leads([10e-9], [10e-9, 20e-9]) == pytest.approx([10e-9])


def test_change_leads_reject_garbled_input():
    with pytest.raises(MeasurementError):
        change_leads([], [10e-9])
    with pytest.raises(MeasurementError):
        change_leads([5e-9], [])
    with pytest.raises(MeasurementError):
        change_leads([5e-9], [20e-9, 10e-9])
    with pytest.raises(MeasurementError):
        change_leads([25e-9], [10e-9, 20e-9])
    with pytest.raises(MeasurementError):
        change_leads([np.nan], [10e-9])
    with pytest.raises(MeasurementError):
        change_leads([[5e-9]], [10e-9])


def test_placement_error_takes_the_farthest_lead_either_way():
    planned = [3.7e-9, 8.0e-9]
    assert placement_error([3.75e-9, 7.8e-9], planned) == pytest.approx(0.2e-9)
    assert placement_error([3.9e-9, 7.95e-9], planned) == pytest.approx(0.2e-9)
    assert placement_error([3.7e-9, 8.0e-9], planned) == pytest.approx(0.0, abs=1e-15)
    assert placement_error([7.4e-9], [3.7e-9]) == pytest.approx(3.7e-9)


def test_placement_error_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        placement_error([], [])
    with pytest.raises(MeasurementError):
        placement_error([3.7e-9], [3.7e-9, 4.2e-9])
    with pytest.raises(MeasurementError):
        placement_error([np.inf], [3.7e-9])


def test_bench_makes_every_change_of_s_at_every_lead():
    import divider

    seen, bits_seen = set(), set()
    for frequency in divider.FREQUENCIES:
        counts = divider.schedule(frequency)
        edges = divider.predicted_edges(0.0, frequency, counts)
        for name, placed in divider.changes(counts, edges).items():
            for period, centre, level in placed:
                assert edges[period] - centre == pytest.approx(divider.lead(period))
                seen.add((counts[period - 1], counts[period], divider.lead(period)))
                bits_seen.add((name, level, divider.lead(period)))
    leads = [lead for group in divider.LEADS for lead in group]
    assert min(divider.LEADS[1]) == pytest.approx(3.7e-9)
    assert max(divider.LEADS[1]) == pytest.approx(4.7e-9)
    changes = {(old, new) for old in range(3) for new in range(3) if old != new}
    assert seen == {(old, new, lead) for old, new in changes for lead in leads}
    assert bits_seen == {(name, level, lead) for name in ("s1", "s0") for level in (0, 1) for lead in leads}
