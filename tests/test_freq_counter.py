import numpy as np
import pytest

from gincolt.measure import MeasurementError
from freq_counter_measure import count_errors, decode, expected_range, last_change, sample

VDD = 1.8


def lines_for(count, bits=12):
    return [VDD if (count >> bit) & 1 else 0.0 for bit in range(bits)]


def test_decode_reads_count0_as_the_lowest_bit():
    assert decode(lines_for(1152), VDD) == 1152
    assert decode(lines_for(1), VDD) == 1
    assert decode(lines_for(2048), VDD) == 2048
    assert decode(lines_for(0), VDD) == 0


def test_decode_gives_none_for_a_line_between_levels():
    levels = lines_for(5)
    levels[3] = 0.9
    assert decode(levels, VDD) is None


def test_decode_uses_the_supply_it_is_given():
    # 1.2 V is a one at 1.71 V and nothing at all at 3.3 V
    assert decode([1.2, 0.0], 1.71) == 1
    assert decode([1.2, 0.0], 3.3) is None


def test_decode_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        decode([], VDD)
    with pytest.raises(MeasurementError):
        decode([0.0, np.nan], VDD)
    with pytest.raises(MeasurementError):
        decode([0.0, 1.8], 0.0)


def test_sample_interpolates_every_line():
    t = np.array([0.0, 1.0, 2.0])
    levels = sample(t, [np.array([0.0, 1.8, 1.8]), np.array([1.8, 1.8, 0.0])], 1.5)
    assert levels == pytest.approx([1.8, 0.9])
    with pytest.raises(MeasurementError):
        sample(t, [np.zeros(3)], 3.0)
    with pytest.raises(MeasurementError):
        sample(t, [np.zeros(2)], 1.0)


def test_expected_range_counts_the_edges_inside_the_gate():
    period = 1e-9
    edges = np.arange(100) * period
    # gate from 10.5 to 20.5 periods holds edges 11 to 20
    assert expected_range(edges, 10.5e-9, 20.5e-9, 100e-12) == (10, 10)
    # half a period more of gate is one more edge
    assert expected_range(edges, 10.5e-9, 21.5e-9, 100e-12) == (11, 11)


def test_expected_range_widens_for_edges_at_either_gate_edge():
    edges = np.arange(100) * 1e-9
    assert expected_range(edges, 10.02e-9, 20.5e-9, 100e-12) == (10, 11)
    assert expected_range(edges, 10.5e-9, 19.97e-9, 100e-12) == (9, 10)
    assert expected_range(edges, 9.95e-9, 20.03e-9, 100e-12) == (9, 11)


def test_expected_range_rejects_garbled_input():
    edges = np.arange(100) * 1e-9
    with pytest.raises(MeasurementError):
        expected_range(edges, 20e-9, 10e-9, 100e-12)
    with pytest.raises(MeasurementError):
        expected_range(edges[::-1], 10.5e-9, 20.5e-9, 100e-12)
    with pytest.raises(MeasurementError):
        expected_range(edges, 10.5e-9, 20.5e-9, -1e-12)
    with pytest.raises(MeasurementError):
        expected_range(edges[:15], 10.5e-9, 20.5e-9, 100e-12)
    with pytest.raises(MeasurementError):
        expected_range([], 10.5e-9, 20.5e-9, 100e-12)


def test_count_errors_takes_both_ends_of_a_range():
    assert count_errors([10, 11, 9], [(10, 11), (10, 11), (9, 9)]) == 0
    assert count_errors([12, 9], [(10, 11), (10, 11)]) == 2
    assert count_errors([None, 10], [(10, 11), (10, 11)]) == 1
    # a count one short of its range and one over it each count once
    assert count_errors([1151, 1153], [(1152, 1152), (1152, 1152)]) == 2


def test_count_errors_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        count_errors([10], [])
    with pytest.raises(MeasurementError):
        count_errors([], [])
    with pytest.raises(MeasurementError):
        count_errors([10], [(11, 10)])


def test_last_change_finds_the_latest_line_in_either_order():
    t = np.linspace(0.0, 10e-9, 10001)
    early = np.where(t > 2e-9, VDD, 0.0)
    late = np.where(t > 3.5e-9, 0.0, VDD)
    assert last_change(t, [early, late], VDD / 2, 1e-9, 9e-9) == pytest.approx(2.5e-9, abs=2e-12)
    assert last_change(t, [late, early], VDD / 2, 1e-9, 9e-9) == pytest.approx(2.5e-9, abs=2e-12)


def test_last_change_is_zero_for_quiet_lines_and_ignores_later_moves():
    t = np.linspace(0.0, 10e-9, 10001)
    quiet = np.full_like(t, VDD)
    moved_late = np.where(t > 9.5e-9, VDD, 0.0)
    assert last_change(t, [quiet, moved_late], VDD / 2, 1e-9, 9e-9) == 0.0
    with pytest.raises(MeasurementError):
        last_change(t, [quiet], VDD / 2, 9e-9, 1e-9)
    with pytest.raises(MeasurementError):
        last_change(t, [quiet[:-1]], VDD / 2, 1e-9, 9e-9)
