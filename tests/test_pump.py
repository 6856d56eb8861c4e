import numpy as np
import pytest

from gincolt.measure import MeasurementError
from pump_measure import (charge_per_cycle, control_voltage, cycle_offsets, largest_gain, loop_margins, open_loop_pump,
                          pulse_widths, pump_charges, recovery_time, sample, spur_dbc, static_cycles, tone_amplitude,
                          window_edge, window_mismatch_pct, worst_mismatch_pct, zero_charge_offset)
from static_phase import pump_code


PERIOD = 10e-9
LEAD = 1e-9
C1 = 135e-12
C2 = 8.5e-12


def static_run(delays, charges, into_c1=0.9, stop=40.5e-9):
    """Waveforms of a static error run: ref edges at 1 ns and every period on, fb edges delayed by each
    cycle's delay, and each cycle's charge put on the filter 0.3 to 0.6 ns after its ref edge."""
    t = np.arange(0.0, stop, 5e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    stored = np.zeros_like(t)
    for cycle, (delay, charge) in enumerate(zip(delays, charges)):
        edge = 1e-9 + cycle * PERIOD
        ref += np.clip((t - edge + 50e-12) / 100e-12, 0, 1) - np.clip((t - edge - PERIOD / 2 + 50e-12) / 100e-12, 0, 1)
        fb += (np.clip((t - edge - delay + 50e-12) / 100e-12, 0, 1)
               - np.clip((t - edge - delay - PERIOD / 2 + 50e-12) / 100e-12, 0, 1))
        stored += charge * np.clip((t - edge - 0.3e-9) / 0.3e-9, 0, 1)
    vint = 0.85 + into_c1 * stored / C1
    vctrl = 0.85 + (1 - into_c1) * stored / C2
    return t, 1.8 * ref, 1.8 * fb, vctrl, vint


def test_static_cycles_reads_each_cycle():
    delays = [-10e-12, -10e-12, 6e-12, 6e-12]
    charges = [-9e-15, -7e-15, 3e-15, 2.5e-15]
    t, ref, fb, vctrl, vint = static_run(delays, charges)
    offsets, measured = static_cycles(t, ref, fb, vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 4)
    assert offsets == pytest.approx(delays, abs=0.01e-12)
    assert measured == pytest.approx(charges, abs=1e-19)


def test_static_cycles_weights_both_capacitors():
    charges = [4e-15, 4e-15, 4e-15]
    for into_c1 in (0.0, 0.5, 1.0):
        t, ref, fb, vctrl, vint = static_run([0.0] * 3, charges, into_c1)
        _, measured = static_cycles(t, ref, fb, vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 3)
        assert measured == pytest.approx(charges, abs=1e-19)


def test_static_pair_gives_the_known_zero_in_either_order():
    # 0.6 fC a picosecond about a zero at -3 ps, the measured cycle of each pair following one at its delay
    def charge(offset):
        return 0.6e-3 * (offset + 3e-12)

    for first, second in ((-12e-12, 4e-12), (4e-12, -12e-12)):
        delays = [first, first, second, second]
        t, ref, fb, vctrl, vint = static_run(delays, [charge(delay) for delay in delays])
        offsets, charges = static_cycles(t, ref, fb, vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 4)
        assert charges[1] * charges[3] < 0
        assert (charges[1] > 0) == (first > second)
        zero = zero_charge_offset(offsets[1::2], charges[1::2], 100e-12)
        assert zero == pytest.approx(-3e-12, abs=0.02e-12)


def test_static_cycles_rejects_missing_and_garbled_waveforms():
    delays = [0.0, 0.0, 8e-12, 8e-12]
    t, ref, fb, vctrl, vint = static_run(delays, [1e-15] * 4)
    with pytest.raises(MeasurementError):
        static_cycles(t, ref, np.zeros_like(fb), vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 4)
    with pytest.raises(MeasurementError):
        static_cycles(t, ref, fb, vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 5)
    broken = vint.copy()
    broken[3000] = np.nan
    with pytest.raises(MeasurementError):
        static_cycles(t, ref, fb, vctrl, broken, 0.9, C2, C1, PERIOD, LEAD, 4)
    with pytest.raises(MeasurementError):
        static_cycles(t[::-1], ref, fb, vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 4)
    with pytest.raises(MeasurementError):
        static_cycles(t, ref, fb, vctrl[:-1], vint, 0.9, C2, C1, PERIOD, LEAD, 4)
    short = t < 35e-9
    with pytest.raises(MeasurementError):
        static_cycles(t[short], ref[short], fb[short], vctrl[short], vint[short], 0.9, C2, C1, PERIOD, LEAD, 4)


def test_static_cycles_rejects_an_unpaired_fb_edge():
    t, ref, fb, vctrl, vint = static_run([0.0] * 3, [1e-15] * 3)
    late = np.interp(t - 6e-9, t, fb, left=0.0)
    with pytest.raises(MeasurementError):
        static_cycles(t, ref, late, vctrl, vint, 0.9, C2, C1, PERIOD, LEAD, 3)


def test_charge_per_cycle_weights_both_capacitors():
    t = np.linspace(0, 60e-9, 601)
    vctrl = 0.85 + 2e-3 * t / 10e-9
    vint = 0.85 + 1e-3 * t / 10e-9
    times = np.arange(1, 6) * 10e-9
    charge = charge_per_cycle(t, vctrl, vint, 8.5e-12, 135e-12, times)
    assert charge == pytest.approx(8.5e-12 * 2e-3 + 135e-12 * 1e-3, rel=1e-6)


def test_charge_per_cycle_keeps_its_sign():
    t = np.linspace(0, 60e-9, 601)
    falling = 0.85 - 1e-3 * t / 10e-9
    times = np.arange(1, 6) * 10e-9
    assert charge_per_cycle(t, falling, falling, 8.5e-12, 135e-12, times) < 0


def test_charge_per_cycle_needs_samples_inside_the_run():
    t = np.linspace(0, 60e-9, 601)
    v = np.full_like(t, 0.85)
    with pytest.raises(MeasurementError):
        charge_per_cycle(t, v, v, 8.5e-12, 135e-12, [10e-9, 20e-9, 70e-9])
    with pytest.raises(MeasurementError):
        charge_per_cycle(t, v, v, 8.5e-12, 135e-12, [10e-9, 20e-9])


def test_zero_charge_offset_of_a_known_line():
    # 400 uA into an edge offset, zero at +12 ps
    offsets = np.array([-40e-12, 40e-12])
    charges = 400e-6 * (offsets - 12e-12)
    assert zero_charge_offset(offsets, charges, 10e-9) == pytest.approx(12e-12, abs=1e-15)
    assert zero_charge_offset(offsets[::-1], charges[::-1], 10e-9) == pytest.approx(12e-12, abs=1e-15)


def test_zero_charge_offset_rejects_a_falling_fit_and_a_far_zero():
    offsets = np.array([-40e-12, 40e-12])
    with pytest.raises(MeasurementError):
        zero_charge_offset(offsets, -400e-6 * offsets, 10e-9)
    with pytest.raises(MeasurementError):
        zero_charge_offset(offsets, 400e-6 * (offsets - 1e-9), 20e-12)
    with pytest.raises(MeasurementError):
        zero_charge_offset([1e-12], [1e-15], 10e-9)
    with pytest.raises(MeasurementError):
        zero_charge_offset(offsets, [np.nan, 1e-15], 10e-9)


def test_tone_amplitude_of_a_sine_on_a_drift():
    t = np.linspace(0, 80e-9, 8001)
    v = 0.85 + 1e-3 * t / 80e-9 + 0.4e-3 * np.sin(2 * np.pi * 100e6 * t + 0.3) + 0.2e-3 * np.sin(2 * np.pi * 200e6 * t)
    assert tone_amplitude(t, v, 100e6, 10e-9, 5) == pytest.approx(0.4e-3, rel=0.02)
    assert tone_amplitude(t, v, 200e6, 10e-9, 10) == pytest.approx(0.2e-3, rel=0.02)


def test_tone_amplitude_needs_whole_cycles_inside_the_run():
    t = np.linspace(0, 80e-9, 8001)
    v = np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 100e6, 10e-9, 2.5)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, 100e6, 10e-9, 8)


def test_spur_of_a_known_ripple():
    # 64 MHz/V and 1 mV peak at 100 MHz: a sideband of 0.32e-3, -69.9 dBc
    assert spur_dbc(64e6, 1e-3, 100e6) == pytest.approx(-69.897, abs=1e-3)
    assert spur_dbc(64e6, 2e-3, 100e6) - spur_dbc(64e6, 1e-3, 100e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        spur_dbc(-64e6, 1e-3, 100e6)


def test_pulse_widths_of_known_pulses():
    t = np.linspace(0, 40e-9, 40001)
    v = np.where((t % 10e-9 > 2e-9) & (t % 10e-9 < 2.2e-9), 1.8, 0.0)
    widths = pulse_widths(t, v, 0.9, 1e-9)
    assert widths.size == 4
    assert np.allclose(widths, 200e-12, atol=2e-12)
    with pytest.raises(MeasurementError):
        pulse_widths(t, np.zeros_like(t), 0.9)


def test_worst_mismatch_picks_the_worst_in_either_order():
    up = np.array([400.0, 400.0, 380.0])
    dn = np.array([400.0, 420.0, 400.0])
    assert worst_mismatch_pct(up, dn) == pytest.approx(100 * 20 / 390)
    assert worst_mismatch_pct(dn, up) == pytest.approx(100 * 20 / 390)
    assert worst_mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(100 * 20 / 390)
    with pytest.raises(MeasurementError):
        worst_mismatch_pct(up, dn[:2])
    with pytest.raises(MeasurementError):
        worst_mismatch_pct(-up, -dn)


def test_sample_rejects_garbled_waveforms():
    t = np.array([0.0, 1.0, 0.5])
    with pytest.raises(MeasurementError):
        sample(t, np.zeros(3), 0.2)
    with pytest.raises(MeasurementError):
        sample(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.5)


WINDOW = (0.40, 1.30)


def test_control_voltage_follows_signoff():
    assert control_voltage(WINDOW, {"SIGNOFF_VCTRL": "0.45"}) == pytest.approx(0.45)
    assert control_voltage(WINDOW, {"SIGNOFF_VCTRL": "1.25"}) == pytest.approx(1.25)
    assert control_voltage(WINDOW, {"SIGNOFF_CORNER": "tt_1v80_27c"}) is None


def test_control_voltage_rejects_garbled_and_outside_values():
    for text in ("", "0.85V", "nokit", "nan"):
        with pytest.raises(MeasurementError):
            control_voltage(WINDOW, {"SIGNOFF_VCTRL": text})
    for text in ("0.35", "1.35", "-0.85"):
        with pytest.raises(MeasurementError):
            control_voltage(WINDOW, {"SIGNOFF_VCTRL": text})


def test_window_edge_of_a_known_threshold():
    # wide asserted from 1.05 ns on, runs of a bisection in the order they were made
    offsets = [1.2e-9, 0.7e-9, 0.95e-9, 1.075e-9, 1.0125e-9, 1.04375e-9, 1.059375e-9]
    asserted = [offset > 1.05e-9 for offset in offsets]
    assert window_edge(offsets, asserted) == pytest.approx(1.05e-9, abs=10e-12)
    assert window_edge(offsets[::-1], asserted[::-1]) == pytest.approx(1.05e-9, abs=10e-12)


def test_window_edge_takes_the_nearest_readings_in_either_order():
    assert window_edge([0.5e-9, 0.9e-9, 2.0e-9, 1.1e-9], [False, False, True, True]) == pytest.approx(1.0e-9)
    assert window_edge([1.1e-9, 2.0e-9, 0.9e-9, 0.5e-9], [True, True, False, False]) == pytest.approx(1.0e-9)


def test_window_edge_rejects_a_swapped_or_one_sided_reading():
    with pytest.raises(MeasurementError):
        window_edge([0.9e-9, 1.1e-9], [True, False])
    with pytest.raises(MeasurementError):
        window_edge([0.9e-9, 1.1e-9], [False, False])
    with pytest.raises(MeasurementError):
        window_edge([0.9e-9, 1.1e-9], [True, True])
    with pytest.raises(MeasurementError):
        window_edge([0.9e-9], [False])
    with pytest.raises(MeasurementError):
        window_edge([0.9e-9, np.nan], [False, True])


def test_window_mismatch_ignores_the_overdrive_in_either_order():
    vctrl = np.array([0.40, 0.85, 1.30, 1.50])
    up = np.array([400.0, 400.0, 392.0, 300.0])
    dn = np.array([404.0, 400.0, 400.0, 380.0])
    assert window_mismatch_pct(vctrl, up, dn, WINDOW) == pytest.approx(100 * 8 / 396)
    assert window_mismatch_pct(vctrl, dn, up, WINDOW) == pytest.approx(100 * 8 / 396)
    assert window_mismatch_pct(vctrl[::-1], up[::-1], dn[::-1], WINDOW) == pytest.approx(100 * 8 / 396)


def test_window_mismatch_needs_the_whole_window():
    vctrl = np.array([0.40, 0.85, 1.25])
    with pytest.raises(MeasurementError):
        window_mismatch_pct(vctrl, np.full(3, 400.0), np.full(3, 400.0), WINDOW)
    with pytest.raises(MeasurementError):
        window_mismatch_pct(np.array([0.40, np.nan, 1.30]), np.full(3, 400.0), np.full(3, 400.0), WINDOW)
    with pytest.raises(MeasurementError):
        window_mismatch_pct(np.array([0.40, 1.30]), np.full(3, 400.0), np.full(3, 400.0), WINDOW)


def test_largest_gain_picks_the_steepest_step_in_either_order():
    points = [0.75, 0.90, 1.05]
    assert largest_gain(points, [1.80e9, 1.81e9, 1.822e9]) == pytest.approx(80e6)
    assert largest_gain(points, [1.80e9, 1.812e9, 1.822e9]) == pytest.approx(80e6)


def test_largest_gain_rejects_a_falling_or_garbled_curve():
    with pytest.raises(MeasurementError):
        largest_gain([0.75, 0.90, 1.05], [1.822e9, 1.81e9, 1.80e9])
    with pytest.raises(MeasurementError):
        largest_gain([0.90, 0.75, 1.05], [1.80e9, 1.81e9, 1.822e9])
    with pytest.raises(MeasurementError):
        largest_gain([0.75, 0.90, 1.05], [1.80e9, np.nan, 1.822e9])
    with pytest.raises(MeasurementError):
        largest_gain([0.75], [1.80e9])


def two_pole_loop(gain, first, second, frequencies):
    s = 2j * np.pi * frequencies
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_margins_of_a_known_two_pole_loop():
    # 40 dB with poles at 10 kHz and 10 MHz, against a fine search of the same function
    frequencies = np.logspace(1, 9, 321)
    loop = two_pole_loop(100.0, 1e4, 1e7, frequencies)
    gain_db, crossover, margin = loop_margins(frequencies, loop)
    fine = np.logspace(5, 8, 300001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole_loop(100.0, 1e4, 1e7, fine)) - 1))]
    exact_margin = 180 + np.degrees(np.angle(two_pole_loop(100.0, 1e4, 1e7, exact)))
    assert gain_db == pytest.approx(40.0, abs=0.01)
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 1e4) + np.arctan(exact / 1e7)), abs=0.5)

    doubled = loop_margins(frequencies, two_pole_loop(200.0, 1e4, 1e7, frequencies))
    assert doubled[0] == pytest.approx(46.02, abs=0.01)
    assert doubled[2] < margin - 5


def test_loop_margins_rejects_positive_feedback_and_a_loop_that_never_crosses():
    frequencies = np.logspace(1, 9, 321)
    with pytest.raises(MeasurementError):
        loop_margins(frequencies, -two_pole_loop(100.0, 1e4, 1e7, frequencies))
    with pytest.raises(MeasurementError):
        loop_margins(frequencies, two_pole_loop(100.0, 1e4, 1e12, frequencies) * 1e6)
    with pytest.raises(MeasurementError):
        loop_margins(frequencies, two_pole_loop(0.5, 1e4, 1e7, frequencies))


def test_loop_margins_rejects_garbled_sweeps():
    frequencies = np.logspace(1, 9, 321)
    loop = two_pole_loop(100.0, 1e4, 1e7, frequencies)
    with pytest.raises(MeasurementError):
        loop_margins(frequencies[::-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        loop_margins(frequencies, broken)
    with pytest.raises(MeasurementError):
        loop_margins(frequencies[:-1], loop)


def settling(amplitude, tau=30e-9, final=-4e-3, event=60e-9):
    t = np.arange(0, 460e-9, 1e-9)
    error = np.where(t < event, final + amplitude, final + amplitude * np.exp(-(t - event) / tau))
    return t, error


def test_recovery_time_of_a_known_settling_either_sign():
    # 100 mV settling with 30 ns to 1 mV takes 30 ns * ln(100)
    for amplitude in (0.1, -0.1):
        t, error = settling(amplitude)
        assert recovery_time(t, error, 60e-9, 1e-3, 40e-9) == pytest.approx(30e-9 * np.log(100), abs=1.5e-9)
    t, error = settling(0.2)
    assert recovery_time(t, error, 60e-9, 1e-3, 40e-9) == pytest.approx(30e-9 * np.log(200), abs=1.5e-9)


def test_recovery_time_is_zero_when_nothing_moves():
    t = np.arange(0, 460e-9, 10e-9)
    assert recovery_time(t, np.full_like(t, -2e-3), 60e-9, 1e-3, 40e-9) == 0.0


def test_recovery_time_rejects_an_unsettled_or_garbled_run():
    t, error = settling(0.1, tau=200e-9)
    with pytest.raises(MeasurementError):
        recovery_time(t, error, 60e-9, 1e-3, 40e-9)
    t, error = settling(0.1)
    with pytest.raises(MeasurementError):
        recovery_time(t, error, 440e-9, 1e-3, 40e-9)
    broken = error.copy()
    broken[200] = np.nan
    with pytest.raises(MeasurementError):
        recovery_time(t, broken, 60e-9, 1e-3, 40e-9)
    with pytest.raises(MeasurementError):
        recovery_time(t[::-1], error, 60e-9, 1e-3, 40e-9)


PUMP_NETLIST = """* charge_pump
.subckt charge_pump vdd vss up upb dn dnb en trim1 trim0 iref ib_amp vctrl
xrsu ru vss rmid vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
xtnb tb rmid ttn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xtpb sb rmid ttp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xcr rmid vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52
.ends
.subckt loop_filter vdd vctrl vss vlo vmid vhi hold1 hold0
xgate rmid rmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_open_loop_pump_moves_the_two_gates_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP_NETLIST)
    text = open_loop_pump(netlist)
    assert text.startswith(".subckt charge_pump_open vdd vss")
    assert "xtnb tb rsense ttn vss" in text and "xtpb sb rsense ttp vdd" in text
    assert "xrsu ru vss rmid vdd" in text and "xcr rmid vss" in text
    assert "vinject rsense rmid dc 0 ac 1" in text
    assert "loop_filter" not in text and "xgate" not in text


def test_open_loop_pump_rejects_a_missing_or_changed_pump(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP_NETLIST.replace(".subckt charge_pump ", ".subckt charge_pump_old "))
    with pytest.raises(MeasurementError):
        open_loop_pump(netlist)
    netlist.write_text(PUMP_NETLIST.replace("xtpb sb rmid", "xtpb sb vctrl"))
    with pytest.raises(MeasurementError):
        open_loop_pump(netlist)
    with pytest.raises(MeasurementError):
        open_loop_pump(tmp_path / "missing.spice")


def test_cycle_offsets_reads_each_cycle_with_its_sign():
    delays = [-30e-12, 12e-12, 0.0]
    t, ref, fb, _, _ = static_run(delays, [0.0] * 3, stop=30.5e-9)
    offsets, ref_edges = cycle_offsets(t, ref, fb, 0.9, 3, PERIOD)
    assert offsets == pytest.approx(delays, abs=0.01e-12)
    assert ref_edges == pytest.approx(1e-9 + PERIOD * np.arange(3), abs=0.01e-12)
    swapped, _ = cycle_offsets(t, fb, ref, 0.9, 3, PERIOD)
    assert swapped == pytest.approx([-d for d in delays], abs=0.01e-12)


def test_cycle_offsets_rejects_missing_and_unpaired_edges():
    t, ref, fb, _, _ = static_run([0.0] * 3, [0.0] * 3, stop=30.5e-9)
    with pytest.raises(MeasurementError):
        cycle_offsets(t, ref, np.zeros_like(fb), 0.9, 3, PERIOD)
    with pytest.raises(MeasurementError):
        cycle_offsets(t, ref, fb, 0.9, 4, PERIOD)
    late = np.interp(t - 6e-9, t, fb, left=0.0)
    with pytest.raises(MeasurementError):
        cycle_offsets(t, ref, late, 0.9, 2, PERIOD)


def test_pump_charges_of_known_pulses():
    # 400 uA up for 50 ps in the first window, 200 uA down for 100 ps in the second
    t = np.arange(0.0, 20e-9, 1e-12)
    current = np.where((t >= 1e-9) & (t < 1.05e-9), 400e-6, 0.0) - np.where((t >= 11e-9) & (t < 11.1e-9), 200e-6, 0.0)
    charges = pump_charges(t, current, [0.5e-9, 10.5e-9], [10.5e-9, 19.5e-9])
    assert charges == pytest.approx([20e-15, -20e-15], abs=0.5e-15)
    halves = pump_charges(t, np.full_like(t, 1e-6), [0.25e-9], [0.75e-9])
    assert halves == pytest.approx([0.5e-15], rel=1e-9)


def test_pump_charges_rejects_swapped_and_outside_windows():
    t = np.linspace(0.0, 20e-9, 2001)
    current = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        pump_charges(t, current, [10e-9], [5e-9])
    with pytest.raises(MeasurementError):
        pump_charges(t, current, [10e-9], [25e-9])
    with pytest.raises(MeasurementError):
        pump_charges(t, current, [1e-9, 2e-9], [3e-9])
    broken = current.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        pump_charges(t, broken, [0.0], [1e-9])


def test_pump_code_follows_signoff():
    assert pump_code({}) == 2
    assert pump_code({"SIGNOFF_CP_CODE": "1"}) == 1
    assert pump_code({"SIGNOFF_CP_CODE": "0.0"}) == 0
    for text in ("", "two", "1.5", "4", "-1", "nan"):
        with pytest.raises(MeasurementError):
            pump_code({"SIGNOFF_CP_CODE": text})


def test_static_phase_schedule_reads_the_second_cycle_of_each_offset():
    from static_phase import FIRST_EDGE, IN_FALL, PATH_DELAY, PERIOD, schedule
    edges, groups = schedule("ss", (-90e-12, -60e-12))
    assert groups == [[1], [3]]
    rises = np.array([rise for rise, _ in edges])
    expected = FIRST_EDGE + PERIOD * np.arange(4) + np.array([-90e-12, -90e-12, -60e-12, -60e-12]) - PATH_DELAY["ss"]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert [fall for _, fall in edges] == pytest.approx(FIRST_EDGE + PERIOD * np.arange(4) + IN_FALL, abs=1e-15)
    assert rises.min() > 0
    with pytest.raises(KeyError):
        schedule("nokit", (-90e-12, -60e-12))
