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


# cycle margins

VDD = 1.8
CYCLE = 10e-9


def piecewise(points, cycles=2, step=1e-12):
    """Time grid over cycles and a waveform through (time, value) corners, held flat beyond them."""
    t = np.arange(0.0, cycles * CYCLE + step / 2, step)
    times, values = zip(*points)
    return t, np.interp(t, times, values)


def cycle_bounds(cycles=2):
    starts = CYCLE * np.arange(cycles)
    return starts, starts + CYCLE


def test_line_settling_at_a_known_time_either_direction():
    # falls over 2 to 4 ns in the first cycle, rises over 2 to 3 ns in the second
    t, v = piecewise([(0.0, VDD), (2e-9, VDD), (4e-9, 0.0), (12e-9, 0.0), (13e-9, VDD)])
    starts, stops = cycle_bounds()
    settles = dtc_measure.line_settling(t, v, starts, stops, np.full(2, 5.5e-9), VDD, 0.035)
    assert settles[0] == pytest.approx(2e-9 + 2e-9 * (1 - 0.035 / VDD), abs=1e-12)
    assert settles[1] == pytest.approx(2e-9 + 1e-9 * (1 - 0.035 / VDD), abs=1e-12)


def test_line_settling_still_moving_as_the_clear_falls_and_kicks_after_it():
    # the first cycle's line is still falling as the clear starts to fall (6 ns) and enters the band at 7.9 ns;
    # the second cycle's line is still and is kicked 0.2 V once the clear starts to fall at 5.5 ns
    t, v = piecewise([(0.0, VDD), (2e-9, VDD), (8e-9, 0.0), (15.5e-9, 0.0), (15.6e-9, 0.2), (15.8e-9, 0.0)])
    starts, stops = cycle_bounds()
    settles = dtc_measure.line_settling(t, v, starts, stops, np.array([6e-9, 5.5e-9]), VDD, 0.035)
    assert settles[0] == pytest.approx(2e-9 + 6e-9 * (1 - 0.035 / VDD), abs=1e-12)
    assert np.isnan(settles[1])
    # the same kick half a nanosecond earlier is the line's own settling
    settles = dtc_measure.line_settling(t, v, starts, stops, np.array([6e-9, 6e-9]), VDD, 0.035)
    assert settles[1] == pytest.approx(5.8e-9 - 0.035 / 0.2 * 0.2e-9, abs=1e-12)


def test_line_settling_fails_on_a_line_that_never_settles_or_garbled_input():
    starts, stops = cycle_bounds()
    t, v = piecewise([(0.0, 0.0), (2e-9, 0.0), (30e-9, VDD)])
    with pytest.raises(MeasurementError):
        dtc_measure.line_settling(t, v, starts, stops, np.full(2, 6e-9), VDD, 0.035)
    t, v = piecewise([(0.0, 0.0), (2e-9, 0.0), (3e-9, VDD)])
    with pytest.raises(MeasurementError):
        # a time outside its cycle
        dtc_measure.line_settling(t, v, starts, stops, np.full(2, 11e-9), VDD, 0.035)
    with pytest.raises(MeasurementError):
        dtc_measure.line_settling(t, v, starts, stops, np.full(1, 6e-9), VDD, 0.035)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        dtc_measure.line_settling(t, v, starts, stops, np.full(2, 6e-9), VDD, 0.035)
    with pytest.raises(MeasurementError):
        dtc_measure.line_settling(t[:5000], v[:5000], starts, stops, np.full(2, 6e-9), VDD, 0.035)


def clear_wave(releases):
    """A clear set 0.3 ns into each cycle and falling over 100 ps from each release."""
    points = [(0.0, 0.0)]
    for k, release in enumerate(releases):
        start = k * CYCLE
        points += [(start + 0.3e-9, 0.0), (start + 0.4e-9, VDD), (start + release, VDD),
                   (start + release + 100e-12, 0.0)]
    return piecewise(points, cycles=len(releases))


def test_release_times_read_the_falling_edge_of_each_cycle():
    t, clear = clear_wave([5.5e-9, 6.3e-9])
    starts, stops = cycle_bounds()
    releases = dtc_measure.release_times(t, clear, starts, stops, 0.1 * VDD)
    # 10% of vdd is reached 90 ps into the 100 ps fall; the rise at 0.3 ns is not taken
    assert releases == pytest.approx([5.59e-9, 6.39e-9], abs=1e-12)


def test_release_times_take_the_last_fall_of_a_cycle():
    t, clear = piecewise([(0.0, 0.0), (0.3e-9, 0.0), (0.4e-9, VDD), (4e-9, VDD), (4.1e-9, 0.0),
                          (4.5e-9, 0.0), (4.6e-9, VDD), (5.5e-9, VDD), (5.6e-9, 0.0)], cycles=1)
    releases = dtc_measure.release_times(t, clear, [0.0], [CYCLE], 0.1 * VDD)
    assert releases == pytest.approx([5.59e-9], abs=1e-12)


def test_fall_starts_follow_the_level_that_the_clear_reached():
    # a clear that stops at 0.8 V starts its fall where it drops below 0.72 V, not 90% of vdd
    points = [(0.0, 0.0)]
    for k, (top, release) in enumerate([(0.8, 5.5e-9), (VDD, 6.3e-9)]):
        start = k * CYCLE
        points += [(start + 0.3e-9, 0.0), (start + 0.4e-9, top), (start + release, top),
                   (start + release + 100e-12, 0.0)]
    t, clear = piecewise(points, cycles=2)
    starts, stops = cycle_bounds()
    falls = dtc_measure.fall_starts(t, clear, starts, stops, 0.9, 0.3 * VDD)
    assert falls == pytest.approx([5.51e-9, 6.31e-9], abs=1e-12)
    # the lower cycle second, so that no level carries over from the cycle before
    points = [(0.0, 0.0)]
    for k, (top, release) in enumerate([(VDD, 6.3e-9), (0.8, 5.5e-9)]):
        start = k * CYCLE
        points += [(start + 0.3e-9, 0.0), (start + 0.4e-9, top), (start + release, top),
                   (start + release + 100e-12, 0.0)]
    t, clear = piecewise(points, cycles=2)
    falls = dtc_measure.fall_starts(t, clear, starts, stops, 0.9, 0.3 * VDD)
    assert falls == pytest.approx([6.31e-9, 5.51e-9], abs=1e-12)


def test_fall_starts_fail_on_a_clear_never_set_or_garbled():
    starts, stops = cycle_bounds()
    t, clear = clear_wave([5.5e-9, 6.3e-9])
    with pytest.raises(MeasurementError):
        # set to only a tenth of vdd
        dtc_measure.fall_starts(t, 0.1 * clear, starts, stops, 0.9, 0.3 * VDD)
    with pytest.raises(MeasurementError):
        dtc_measure.fall_starts(t, clear, starts, stops, 1.5, 0.3 * VDD)
    with pytest.raises(MeasurementError):
        dtc_measure.fall_starts(t, clear[:-1], starts, stops, 0.9, 0.3 * VDD)
    t, clear = piecewise([(0.0, 0.0), (0.3e-9, 0.0), (0.4e-9, VDD)])
    with pytest.raises(MeasurementError):
        # set and never falling
        dtc_measure.fall_starts(t, clear, starts, stops, 0.9, 0.3 * VDD)


def test_release_times_fail_without_a_release():
    t, clear = piecewise([(0.0, 0.0), (0.3e-9, 0.0), (0.4e-9, VDD)])
    starts, stops = cycle_bounds()
    with pytest.raises(MeasurementError):
        dtc_measure.release_times(t, clear, starts, stops, 0.1 * VDD)
    with pytest.raises(MeasurementError):
        dtc_measure.release_times(t, np.zeros_like(t), starts, stops, 0.1 * VDD)
    t, clear = clear_wave([5.5e-9, 6.3e-9])
    with pytest.raises(MeasurementError):
        dtc_measure.release_times(t, clear, starts, stops[::-1], 0.1 * VDD)
    with pytest.raises(MeasurementError):
        dtc_measure.release_times(t, clear[:-1], starts, stops, 0.1 * VDD)


def test_cycle_margin_picks_the_worst_cycle_in_either_order():
    releases = np.array([5.5e-9, 6.3e-9, 5.6e-9])
    settles = np.array([3.0e-9, 5.9e-9, np.nan])
    assert dtc_measure.cycle_margin(releases, settles) == pytest.approx(0.4e-9, abs=1e-15)
    assert dtc_measure.cycle_margin(releases[::-1], settles[::-1]) == pytest.approx(0.4e-9, abs=1e-15)
    # in before the release gives a negative margin, not its size
    in_edges = np.array([6.1e-9, 6.2e-9, 6.7e-9])
    assert dtc_measure.cycle_margin(in_edges, releases) == pytest.approx(-0.1e-9, abs=1e-15)
    assert dtc_measure.cycle_margin(releases, in_edges) == pytest.approx(-1.1e-9, abs=1e-15)


def test_cycle_margin_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        dtc_measure.cycle_margin([5e-9, 6e-9], [3e-9])
    with pytest.raises(MeasurementError):
        dtc_measure.cycle_margin([5e-9, np.nan], [3e-9, 3e-9])
    with pytest.raises(MeasurementError):
        dtc_measure.cycle_margin([5e-9, 6e-9], [np.nan, np.nan])
    with pytest.raises(MeasurementError):
        dtc_measure.cycle_margin([], [])


def test_coder_top_is_one_slowest_period_with_the_margin():
    codes = np.array([0, 79, 157, 236, 315, 393, 472, 551, 630, 708, 787, 866, 944, 1023])
    period = 1e12 / 1.82e9
    # 549.45 ps over 1.75 ps a code is 314.0 codes, and 2% more is 320
    top, slope = dtc_measure.coder_top(codes, 3300.0 + 1.75 * codes, period, 0.02)
    assert top == 320 and slope == pytest.approx(1.75)
    assert dtc_measure.coder_top(codes, 3300.0 + 3.5 * codes, period, 0.02)[0] == 160
    assert dtc_measure.coder_top(codes, 3300.0 + 1.75 * codes, period, 0.0)[0] == 313
    # the slope comes from the codes within one period, not from a bowed top
    bowed = 3300.0 + 1.75 * codes + 0.002 * np.maximum(codes - 400, 0) ** 2
    assert dtc_measure.coder_top(codes, bowed, period, 0.02)[0] == 320
    assert dtc_measure.coder_top(codes, 3300.0 + 0.3 * codes, period, 0.02)[0] == 1023


def test_coder_top_refuses_a_falling_or_garbled_curve():
    codes = np.array([0, 100, 200, 300, 400])
    with pytest.raises(MeasurementError):
        dtc_measure.coder_top(codes, 3300.0 - 1.75 * codes, 549.45, 0.02)
    with pytest.raises(MeasurementError):
        dtc_measure.coder_top(codes[::-1], 3300.0 + 1.75 * codes, 549.45, 0.02)
    with pytest.raises(MeasurementError):
        dtc_measure.coder_top(codes, [3300.0, np.nan, 3650.0, 3825.0, 4000.0], 549.45, 0.02)
    with pytest.raises(MeasurementError):
        dtc_measure.coder_top(codes[:2], [3300.0, 3475.0], 549.45, 0.02)


# lock timing of the bench

def lock_timing(top=320, release=5.5e-9):
    import dtc
    codes = np.array([0, 512, 1023])
    return dtc.LockTiming(185e-12, 170e-12, 95e-12, 100e-12, codes, np.array([3.3e-9, 4.2e-9, 5.1e-9]),
                          release, top, 1.75e-12)


def test_issued_codes_fire_one_delay_ahead_of_fb_and_the_rest_after_the_release():
    import dtc
    timing = lock_timing()
    assert timing.fire(0) == pytest.approx(10e-9 - 40e-12 - 3.3e-9, abs=1e-15)
    assert timing.fire(256) == pytest.approx(10e-9 - 40e-12 - 3.75e-9, abs=1e-15)
    assert timing.fire(320) < timing.fire(256)
    # above the top the lock timing goes on while it leaves 0.5 ns after the release
    assert timing.fire(321) == pytest.approx(10e-9 - 40e-12 - (3.3e-9 + 321 / 512 * 0.9e-9), abs=1e-15)
    assert timing.fire(1023) == pytest.approx(6.0e-9, abs=1e-15)
    assert timing.fire(700) == pytest.approx(6.0e-9, abs=1e-15)
    assert dtc.FB_TIME == pytest.approx(9.96e-9)


def test_code_bits_reach_the_ports_by_two_nanoseconds():
    import dtc
    text = dtc.code_source(9, [0, 0, 512], 1.8)
    values = text[text.index("pwl(") + 4:text.index(")")].split()
    times = [float(value.rstrip("p")) * 1e-12 for value in values[0::2]]
    levels = [float(value) for value in values[1::2]]
    # cycle 3 carries codes[2], whose bit 9 moves last of the ten and ends at 2.0 ns
    assert times[-1] == pytest.approx(3 * 10e-9 + 2.0e-9, abs=1e-13)
    assert times[-2] == pytest.approx(3 * 10e-9 + 1.9e-9, abs=1e-13)
    assert levels[-2:] == [0.0, 1.8]
    first = dtc.code_source(0, [0, 0, 1], 1.8)
    assert "31810.0p 0" in first and "31910.0p 1.8" in first


def test_in_source_places_the_port_crossings_and_refuses_overlap():
    import dtc
    text = dtc.in_source([6.0e-9, 16.0e-9], [12.05e-9, 22.05e-9], 1.8, 185e-12, 170e-12)
    # the source's edge is centred 185 ps ahead of the port's rise
    assert "5790.0p 0 5840.0p 1.8" in text and "11855.0p 1.8 11905.0p 0" in text
    with pytest.raises(MeasurementError):
        dtc.in_source([6.0e-9, 12.0e-9], [12.05e-9, 22.05e-9], 1.8, 185e-12, 170e-12)


def test_a_missing_switch_gate_net_stops_the_bench(tmp_path):
    import dtc
    from gincolt.spice import SimulationError
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n"
                       ".subckt dtc vdd vss in ref out\nx1 bit0 clear vss vss nfet\n"
                       "x2 seg1 clear vss vss nfet\n.ends dtc\n")
    dtc.check_nets(netlist, ["xdtc.bit0", "xdtc.seg1", "xdtc.clear", "code0"])
    with pytest.raises(SimulationError):
        dtc.check_nets(netlist, ["xdtc.bit0", "xdtc.bit1"])
    with pytest.raises(SimulationError):
        # a net of another subcircuit is not the block's
        dtc.check_nets(netlist, ["xdtc.a"])
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SimulationError):
        dtc.check_nets(netlist, ["xdtc.bit0"])


# staircase in parts

def test_chunk_bounds_cover_the_staircase_with_two_codes_ahead():
    import dtc
    assert dtc.chunk_bounds(1024, 4) == [(0, 0, 256), (254, 256, 512), (510, 512, 768), (766, 768, 1024)]
    assert dtc.chunk_bounds(81, 1) == [(0, 0, 81)]
    # never more parts than codes, and a part at the start has no codes ahead of it
    assert dtc.chunk_bounds(3, 5) == [(0, 0, 1), (0, 1, 2), (0, 2, 3)]
    with pytest.raises(MeasurementError):
        dtc.chunk_bounds(0, 4)
    with pytest.raises(MeasurementError):
        dtc.chunk_bounds(16, 0)


def part_run(codes, delays, power, start_time=0.0):
    import dtc
    count = len(codes)
    starts = start_time + 10e-9 * np.arange(1, count + 1)
    in_times = starts + 6e-9
    return dtc.CurveRun(np.asarray(delays, dtype=float), power, {}, starts, starts + 10e-9, in_times)


def test_join_parts_keeps_each_part_own_codes_in_the_time_of_one_run():
    import dtc
    bounds = dtc.chunk_bounds(6, 2)
    assert bounds == [(0, 0, 3), (1, 3, 6)]
    first = part_run([0, 1, 2], [1.0, 2.0, 3.0], 1e-3)
    # the second part repeats codes 1 and 2 ahead of its own, which are dropped
    second = part_run([1, 2, 3, 4, 5], [9.0, 9.0, 4.0, 5.0, 6.0], 2e-3)
    joined = dtc.join_parts([first, second], bounds, 6)
    assert list(joined.delays) == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    assert joined.starts == pytest.approx(10e-9 * np.arange(1, 7), abs=1e-18)
    assert joined.in_edges == pytest.approx(np.full(6, 6e-9), abs=1e-18)
    # 3 cycles at 1 mW and 3.5 at 2 mW, the last part holding the half cycle at the end
    assert joined.power == pytest.approx((3 * 1e-3 + 3.5 * 2e-3) / 6.5)
    assert [list(own) for _, own in joined.parts] == [[True] * 3, [False, False, True, True, True]]


def test_join_parts_refuses_parts_that_miss_the_staircase():
    import dtc
    bounds = dtc.chunk_bounds(6, 2)
    first = part_run([0, 1, 2], [1.0, 2.0, 3.0], 1e-3)
    short = part_run([1, 2, 3, 4], [9.0, 9.0, 4.0, 5.0], 2e-3)
    with pytest.raises(MeasurementError):
        dtc.join_parts([first], bounds, 6)
    with pytest.raises(MeasurementError):
        dtc.join_parts([first, short], bounds, 6)
    # a part whose times run backwards against the one before
    late = part_run([0, 1, 2], [1.0, 2.0, 3.0], 1e-3, start_time=100e-9)
    second = part_run([1, 2, 3, 4, 5], [9.0, 9.0, 4.0, 5.0, 6.0], 2e-3)
    with pytest.raises(MeasurementError):
        dtc.join_parts([late, second], bounds, 6)


def test_cycle_margins_of_parts_match_the_single_run_and_skip_the_lead_cycles():
    import dtc
    releases = [5.5e-9, 5.6e-9, 5.4e-9, 6.3e-9]
    t, clear = clear_wave(releases)
    # one line falls from 2 ns to 3 ns in cycle 2, the others stay low
    _, line = piecewise([(0.0, VDD), (12e-9, VDD), (13e-9, 0.0)], cycles=4)
    waveform = {"time": t, f"v({dtc.CLEAR_NET})": clear}
    for net in dtc.LINE_NETS:
        waveform[f"v({net})"] = line if net == dtc.LINE_NETS[3] else np.zeros_like(t)
    starts = CYCLE * np.arange(4)
    in_times = starts + np.array([7e-9, 6.9e-9, 6.5e-9, 7.2e-9])
    single = dtc.CurveRun(np.zeros(4), 1e-3, waveform, starts, starts + CYCLE, in_times)
    codes = np.arange(4)
    # code 3 is not issued, so its late release counts nowhere
    timing = lock_timing(top=2)
    expected = dtc.cycle_margins(single, codes, timing, VDD)
    assert expected["release_ns"] == pytest.approx(5.69, abs=1e-3)
    assert expected["in_margin_ns"] == pytest.approx(6.5 - 5.49, abs=1e-3)

    # the second part starts a cycle early and runs in its own time
    def view(first, stop):
        keep = (t >= first * CYCLE - 1e-15) & (t <= stop * CYCLE + 1e-15)
        shifted = {name: values[keep] for name, values in waveform.items()}
        shifted["time"] = t[keep] - first * CYCLE
        own_starts = starts[first:stop] - first * CYCLE
        return dtc.CurveRun(np.zeros(stop - first), 1e-3, shifted, own_starts, own_starts + CYCLE,
                            in_times[first:stop] - first * CYCLE)

    split = dtc.CurveRun(np.zeros(4), 1e-3, {}, starts, starts + CYCLE, in_times,
                         [(view(0, 2), np.array([True, True])), (view(1, 4), np.array([False, True, True]))])
    margins = dtc.cycle_margins(split, codes, timing, VDD)
    assert margins == pytest.approx(expected, abs=1e-15)
    # a part that takes its lead cycle for its own reads the wrong cycles
    shifted = dtc.CurveRun(np.zeros(4), 1e-3, {}, starts, starts + CYCLE, in_times,
                           [(view(0, 2), np.array([True, True])), (view(1, 4), np.array([True, True, False]))])
    assert dtc.cycle_margins(shifted, codes, timing, VDD)["in_margin_ns"] != pytest.approx(expected["in_margin_ns"])
