import numpy as np
import pytest

from gincolt.measure import MeasurementError

import dtc_measure


def edge_train(delays, period=10e-9, rise=50e-12, step=1e-12):
    """An input and an output square wave whose rising edges are delays apart."""
    t = np.arange(0.0, (len(delays) + 1) * period, step)
    v_in = np.zeros_like(t)
    v_out = np.zeros_like(t)
    for k, delay in enumerate(delays):
        start = (k + 0.5) * period
        v_in += np.clip((t - start) / rise, 0, 1) * (t < start + period / 2)
        v_out += np.clip((t - start - delay) / rise, 0, 1) * (t < start + period / 2)
    return t, v_in, v_out


def test_edge_delays_known_train():
    delays = [400e-12, 401e-12, 403.5e-12]
    t, v_in, v_out = edge_train(delays)
    starts, measured = dtc_measure.edge_delays(t, v_in, v_out, 0.5, 2e-9)
    assert measured == pytest.approx(delays, abs=1e-14)
    assert starts[1] - starts[0] == pytest.approx(10e-9, abs=1e-14)


def test_edge_delays_swapped_pins_fail():
    t, v_in, v_out = edge_train([400e-12, 401e-12])
    with pytest.raises(MeasurementError):
        # the output now leads, so each input edge pairs with the next cycle's output
        dtc_measure.edge_delays(t, v_out, v_in, 0.5, 2e-9)


def test_edge_delays_missing_output_fails():
    t, v_in, v_out = edge_train([400e-12, 401e-12, 402e-12])
    v_out[t > 20e-9] = 0.0
    with pytest.raises(MeasurementError):
        dtc_measure.edge_delays(t, v_in, v_out, 0.5, 2e-9)
    with pytest.raises(MeasurementError):
        dtc_measure.edge_delays(t, v_in, np.zeros_like(t), 0.5, 2e-9)


def test_span_and_step_max():
    delays = np.array([100.0, 101.0, 103.5, 104.0, 105.0])
    assert dtc_measure.span(delays) == pytest.approx(5.0)
    assert dtc_measure.step_max(delays) == pytest.approx(2.5)


def test_step_max_takes_the_largest_in_either_order_and_sign():
    rising = np.array([0.0, 1.0, 4.0, 5.0, 5.5])
    assert dtc_measure.step_max(rising) == pytest.approx(3.0)
    assert dtc_measure.step_max(rising[::-1]) == pytest.approx(3.0)
    falling_back = np.array([0.0, 1.0, 2.0, -1.5, 3.0])
    assert dtc_measure.step_max(falling_back) == pytest.approx(4.5)


def test_codes_used_follows_the_slope():
    codes = np.arange(1024)
    assert dtc_measure.codes_used(300.0 + 1.0 * codes, 526.6) == 528
    assert dtc_measure.codes_used(300.0 + 0.5 * codes, 526.6) == 1024
    assert dtc_measure.codes_used(300.0 + 2.0 * codes, 526.6) == 265


def test_codes_used_rejects_a_flat_curve():
    with pytest.raises(MeasurementError):
        dtc_measure.codes_used(np.full(1024, 300.0), 526.6)
    with pytest.raises(MeasurementError):
        dtc_measure.codes_used(np.array([1.0, np.nan, 3.0, 4.0]), 526.6)


def test_line_deviation_of_a_bow():
    codes = np.arange(501)
    bow = 8.0 * (codes / 500.0) * (1 - codes / 500.0)
    deviation, slope = dtc_measure.line_deviation(300.0 + 1.25 * codes + bow)
    assert slope == pytest.approx(1.25, abs=1e-9)
    # a parabola of height 2 leaves 2/3 at its middle and -4/3 at its ends
    assert deviation[250] == pytest.approx(2.0 / 3.0, abs=0.01)
    assert deviation[0] == pytest.approx(-4.0 / 3.0, abs=0.01)


def test_fundamental_of_a_sine_and_its_sign_of_phase():
    n = 527
    phase = 2 * np.pi * np.arange(n) / n
    assert dtc_measure.fundamental(0.6 * np.sin(phase)) == pytest.approx(0.6, rel=1e-9)
    assert dtc_measure.fundamental(-0.6 * np.cos(phase)) == pytest.approx(0.6, rel=1e-9)
    assert dtc_measure.fundamental(0.3 * np.sin(2 * phase)) == pytest.approx(0.0, abs=1e-9)


def test_fundamental_rejects_a_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        dtc_measure.fundamental([1.0, 2.0])
    with pytest.raises(MeasurementError):
        dtc_measure.fundamental([1.0, np.inf, 2.0, 3.0])


def test_levels_at_samples_the_right_side_of_an_edge():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.where(t > 5e-9, 1.8, 0.0)
    assert list(dtc_measure.levels_at(t, v, [4e-9, 6e-9], 0.9)) == [0, 1]
    with pytest.raises(MeasurementError):
        dtc_measure.levels_at(t, v, [11e-9], 0.9)
    with pytest.raises(MeasurementError):
        dtc_measure.levels_at(t, np.full_like(t, np.nan), [4e-9], 0.9)


def test_threshold_between_early_and_late_in_either_order():
    offsets = np.array([-6.0, -4.0, -2.0, 0.0, 2.0, 4.0]) * 1e-12
    early = np.array([1, 1, 1, 0, 0, 0])
    assert dtc_measure.decision_threshold(offsets, early) == pytest.approx(-1e-12)
    assert dtc_measure.decision_threshold(offsets[::-1], early[::-1]) == pytest.approx(-1e-12)


def test_threshold_needs_both_decisions():
    offsets = np.array([-2.0, 0.0, 2.0]) * 1e-12
    with pytest.raises(MeasurementError):
        dtc_measure.decision_threshold(offsets, np.array([1, 1, 1]))
    with pytest.raises(MeasurementError):
        dtc_measure.decision_threshold(offsets, np.array([1, 2, 0]))
    with pytest.raises(MeasurementError):
        dtc_measure.decision_threshold(offsets, np.array([1, 0]))


def test_wrong_decisions_count_by_sign_and_margin():
    relative = np.array([-20.0, -5.0, -2.0, 2.0, 5.0, 20.0])
    right = np.array([1, 1, 1, 0, 0, 0])
    assert dtc_measure.wrong_decisions(relative, right, 5.0) == 0
    # fb 5 ps late called early, and fb 20 ps early called late
    wrong = np.array([0, 1, 0, 1, 1, 0])
    assert dtc_measure.wrong_decisions(relative, wrong, 5.0) == 2
    assert dtc_measure.wrong_decisions(relative, 1 - right, 5.0) == 4
    with pytest.raises(MeasurementError):
        dtc_measure.wrong_decisions(relative, right[:3], 5.0)


def test_reversals_against_the_curve_direction():
    assert dtc_measure.reversals([0.0, 1.0, 2.0, 3.0]) == 0
    assert dtc_measure.reversals([0.0, 1.0, 0.5, 3.0]) == 1
    # a falling curve counts its rises
    assert dtc_measure.reversals([3.0, 2.0, 2.5, 1.0, 1.2, 0.0]) == 2
    # a flat step is no reversal
    assert dtc_measure.reversals([0.0, 1.0, 1.0, 2.0]) == 0


def test_reversals_reject_a_flat_or_garbled_curve():
    with pytest.raises(MeasurementError):
        dtc_measure.reversals([1.0, 2.0, 1.0])
    with pytest.raises(MeasurementError):
        dtc_measure.reversals([0.0, np.nan, 2.0])
    with pytest.raises(MeasurementError):
        dtc_measure.reversals([0.0, 1.0])


def test_sequence_difference_takes_the_largest_in_either_sign_and_order():
    staircase = np.array([10.0, 11.0, 12.0, 13.0, 14.0])
    assert dtc_measure.sequence_difference([4, 0, 2], [14.0, 10.5, 11.7], staircase) == pytest.approx(0.5, abs=1e-12)
    assert dtc_measure.sequence_difference([2, 0, 4], [11.7, 10.5, 14.0], staircase) == pytest.approx(0.5, abs=1e-12)
    assert dtc_measure.sequence_difference([2, 4], [11.2, 14.3], staircase) == pytest.approx(0.8, abs=1e-12)
    assert dtc_measure.sequence_difference([4, 2], [14.3, 11.2], staircase) == pytest.approx(0.8, abs=1e-12)


def test_sequence_difference_reads_the_staircase_at_the_code_not_its_position():
    staircase = np.array([10.0, 20.0, 30.0])
    assert dtc_measure.sequence_difference([2, 0], [30.0, 10.0], staircase) == pytest.approx(0.0, abs=1e-12)
    assert dtc_measure.sequence_difference([0, 2], [30.0, 10.0], staircase) == pytest.approx(20.0, abs=1e-12)


def test_sequence_difference_rejects_a_garbled_sequence():
    staircase = np.array([10.0, 11.0, 12.0])
    with pytest.raises(MeasurementError):
        dtc_measure.sequence_difference([0, 1], [10.0], staircase)
    with pytest.raises(MeasurementError):
        dtc_measure.sequence_difference([0, 3], [10.0, 13.0], staircase)
    with pytest.raises(MeasurementError):
        dtc_measure.sequence_difference([0, 1], [10.0, float("nan")], staircase)
    with pytest.raises(MeasurementError):
        dtc_measure.sequence_difference([], [], staircase)
