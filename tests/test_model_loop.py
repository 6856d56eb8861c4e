import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import loop
from model.params import nominal

PLAN = dict(icp=400e-6, kvco=64e6, r1=4.9e3, c1=135e-12, c2=8.5e-12)


def analytic_crossover(icp, kvco, n_value, r1, c1, c2):
    zero = 1.0 / (r1 * c1)
    pole = (c1 + c2) / (r1 * c1 * c2)

    def gain(omega):
        return (icp * kvco / (n_value * omega ** 2 * (c1 + c2))
                * math.hypot(1.0, omega / zero) / math.hypot(1.0, omega / pole))

    omega = brentq(lambda w: gain(w) - 1.0, 1e4, 1e9)
    margin = math.degrees(math.atan(omega / zero) - math.atan(omega / pole))
    return omega / (2 * math.pi), margin


def test_plan_loop_gives_one_megahertz_and_62_6_degrees():
    bandwidth, margin = loop.margins(loop.open_loop(n_value=18.7, **PLAN))
    assert bandwidth == pytest.approx(1.00e6, rel=0.005)
    assert margin == pytest.approx(62.6, abs=0.1)


@pytest.mark.parametrize("n_value, scale", [(18.2, 1.0), (19.0, 1.0), (18.6, 2.0), (18.6, 0.5)])
def test_margins_match_the_analytic_loop(n_value, scale):
    values = dict(PLAN, icp=PLAN["icp"] * scale)
    bandwidth, margin = loop.margins(loop.open_loop(n_value=n_value, **values))
    expected_bandwidth, expected_margin = analytic_crossover(n_value=n_value, **values)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_closed_loops_pass_and_stop_where_they_should():
    reference, vco = loop.closed_loop(loop.open_loop(n_value=18.6, **PLAN))
    assert loop.magnitude(reference, 1e3) == pytest.approx(1.0, abs=1e-3)
    assert loop.magnitude(reference, 100e6) < 0.01
    assert loop.magnitude(vco, 1e3) < 0.01
    assert loop.magnitude(vco, 100e6) == pytest.approx(1.0, abs=0.01)
    assert 0.9 < loop.magnitude(reference, 1e6) < 1.1
    assert 1.05 < max(loop.magnitude(reference, np.geomspace(1e5, 1e6, 50))) < 1.3


def test_loop_for_reads_gain_and_charge_gain_from_the_params():
    params = nominal()
    # the DC currents do not count, and the charge gain is read at the lock voltage
    params.pump_down = [value * 1.2 for value in params.pump_down]
    params.pump_charge_gain[2] = [500e-6, 520e-6, 540e-6, 560e-6, 580e-6]
    figures = loop.loop_for(params, 18.6, 2)
    assert figures.kvco == pytest.approx(64e6, rel=1e-9)
    assert figures.icp == pytest.approx(np.interp(figures.vctrl, params.pump_charge_vctrl,
                                                  params.pump_charge_gain[2]))
    assert figures.icp == pytest.approx(params.pump_gain(2, figures.vctrl))
    assert params.bands[figures.band].frequency[0] < 18.6e8 < params.bands[figures.band].frequency[-1]
    assert abs(figures.vctrl - params.vmid) < 0.3


def test_lock_point_needs_a_band_that_reaches():
    params = nominal()
    band, vctrl = loop.lock_point(params, 18.6)
    assert params.bands[band].frequency[0] < 18.6e8 < params.bands[band].frequency[-1]
    assert loop.lock_point(params, 18.6, band=band + 1)[1] < vctrl
    with pytest.raises(ValueError):
        loop.lock_point(params, 18.6, band=7)
    with pytest.raises(ValueError):
        loop.lock_point(params, 21.0)


def test_reference_gain_at_the_spur_offset():
    params = nominal()
    figures = loop.loop_for(params, 18.99, 2)
    reference, _ = loop.closed_loop(figures.loop)
    gain = loop.reference_gain(params, 18.99, 2, 1e6)
    assert gain == pytest.approx(float(loop.magnitude(reference, 1e6)))
    assert 0.9 < gain < 1.1
    assert loop.reference_gain(params, 18.99, 2, 20e6) < 0.1


def test_discrete_loop_corrects_a_step_of_either_sign():
    late = loop.discrete_step_response(n_value=19.0, fref=100e6, step=50e-12, cycles=10, **PLAN)
    early = loop.discrete_step_response(n_value=19.0, fref=100e6, step=-50e-12, cycles=10, **PLAN)
    assert late[0] == pytest.approx(-50e-12)
    assert np.all(np.diff(late) > 0)
    assert late == pytest.approx(-early)
    assert 0.3 < loop.corrected_fraction(late) < 0.5


@pytest.mark.parametrize("n_value, fraction", [(19.0, None), (18 + 24248 / 65536, 24248)])
def test_plant_step_agrees_with_the_discrete_loop(n_value, fraction):
    params = nominal()
    gain = None if fraction is None else loop.gain_word(n_value, 1e-12)
    plant = loop.plant_step_response(params, n_value, 2, fraction=fraction, gain=gain)
    figures = loop.loop_for(params, n_value, 2)
    discrete = loop.discrete_step_response(figures.icp, figures.kvco, n_value, params.r1, params.c1,
                                           params.c2, params.fref)
    assert plant[0] == pytest.approx(-50e-12, abs=1e-15)
    assert plant == pytest.approx(discrete, abs=0.5e-12)
    assert loop.corrected_fraction(plant) == pytest.approx(loop.corrected_fraction(discrete), abs=0.01)


def test_fractional_channel_needs_its_modulator():
    with pytest.raises(ValueError):
        loop.plant_step_response(nominal(), 18.37, 2)


def test_modulator_carries_and_codes():
    sequence = loop.modulator(16384, 64000, 8)
    assert [s for s, _ in sequence] == [0, 0, 0, 1, 0, 0, 0, 1]
    assert [code for _, code in sequence] == [0, 250, 500, 750, 0, 250, 500, 750]
    assert loop.modulator(0, 64000, 3, integer=True) == [(1, 0)] * 3


@pytest.mark.parametrize("fraction, scale, sign", [
    (24248, 1.01, -1), (24248, 0.99, 1), (64936, 1.01, -1), (64936, 0.99, 1), (65470, 1.01, 1)])
def test_gain_correlation_sign(fraction, scale, sign):
    # F = 64936 sits at the hold threshold of 600; F = 65470 (N = 18.999) is
    # followed by the loop and reads the wrong way
    params = nominal()
    n_value = 18 + fraction / 65536
    correlation = loop.gain_correlation(params, fraction, loop.gain_word(n_value, 1e-12), scale, cycles=3000)
    assert correlation * sign > 0.05


def test_edge_correlation_follows_the_sign_of_the_gain_error():
    from model import loop as loop_model
    from model.params import nominal

    params = nominal()
    fraction = 65536 - 600
    gain = loop_model.gain_word(18 + fraction / 65536, 1e-12)
    trim = int(np.argmin(np.abs(np.asarray(params.sign_flop_threshold) - params.static_error)))
    long, _ = loop_model.edge_correlation(params, fraction, gain, 1.03, trim, noise=True)
    short, _ = loop_model.edge_correlation(params, fraction, gain, 0.97, trim, noise=True)
    centred, mean = loop_model.edge_correlation(params, fraction, gain, 1.0, trim, noise=True)
    assert long < -0.5 and short > 0.5
    assert abs(centred) < 0.2 and abs(mean) < 0.2


# delay of the feedback edge

def test_delay_costs_its_phase_at_crossover_and_no_gain():
    plain = loop.open_loop(n_value=18.6, **PLAN)
    delayed = loop.open_loop(n_value=18.6, delay=5e-9, **PLAN)
    bandwidth, margin = loop.margins(plain)
    delayed_bandwidth, delayed_margin = loop.margins(delayed)
    assert delayed_bandwidth == pytest.approx(bandwidth, rel=1e-6)
    assert margin - delayed_margin == pytest.approx(360 * bandwidth * 5e-9, abs=0.01)
    frequency = np.geomspace(1e4, 50e6, 40)
    assert loop.magnitude(delayed, frequency) == pytest.approx(loop.magnitude(plain, frequency), rel=1e-9)
    # a delay of a few ns keeps its phase to the top of the jitter band
    short = loop.open_loop(n_value=18.6, delay=2e-9, **PLAN)
    phase = np.angle(short(2j * np.pi * 50e6) / plain(2j * np.pi * 50e6))
    assert phase == pytest.approx(-2 * np.pi * 50e6 * 2e-9, abs=1e-5)


def test_loop_delay_takes_the_divider_and_the_mean_code_of_the_channel():
    params = nominal()
    # an ideal 1 ps DTC over one period of 1.899 GHz spans codes 0 to 526
    fractional = loop.loop_delay(params, 18.99)
    assert fractional - params.divider_delay == pytest.approx(0.5 * 526e-12, abs=0.6e-12)
    assert loop.loop_delay(params, 19.0) == params.divider_delay
    assert loop.loop_for(params, 18.99, 2).delay == pytest.approx(fractional)


# spur row against the output's own phase

def test_spur_row_tells_the_open_loop_from_the_closed_loop():
    from model import figures, spur
    from model.plant import CTRL_DEFAULTS, Plant

    params = nominal()
    fraction = 65536 - 328
    n_value = 18 + fraction / 65536
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    plant.dtc_gain_scale = 1.02
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band)
    records = [plant.step(dict(ctrl, s=s, code=code))
               for s, code in loop.modulator(fraction, loop.gain_word(n_value, 1e-12), 3200)]
    kept = records[-2400:]
    frequency = figures.spur_frequency(n_value, params.fref)
    assert frequency == pytest.approx(0.5e6, rel=0.001)

    result = {"name": "spur", "status": {"cp_trim": 2, "band": band, "gain": 0},
              "offset": [record["offset"] for record in kept]}
    row = figures.spur_dbc(result, params, lambda text: None, n_value=n_value, record=2400)
    phase = spur.spur_from_phase_record([record["phase"] for record in kept], params.fref, frequency)
    assert row == pytest.approx(phase, abs=0.3)

    # the closed loop's gain there is about 5 dB off, and a tolerance of 0.3 dB tells them apart
    reference, _ = loop.closed_loop(loop.loop_for(params, n_value, 2, band).loop)
    wrong = spur.spur_from_edge_record(np.array(result["offset"]), params.fref, frequency,
                                       n_value * params.fref, float(loop.magnitude(reference, frequency)))
    assert abs(wrong - phase) > 3.0


# bandwidth over the output range

def switch_params():
    """Straight bands of 64 MHz/V on 37.5 MHz steps, with band 4 steep enough that its gain count,
    30.3, lies within one count of the trim break between 30 and 31."""
    params = nominal()
    steep = 30.3 * (2 * params.fref / 128) / (params.vhi - params.vlo)
    band = params.bands[4]
    middle = band.frequency[1]
    band.frequency = [middle + steep * (v - 0.85) for v in band.vctrl]
    params.pump_charge_gain[0] = [250e-6] * 5
    params.pump_charge_gain[1] = [340e-6] * 5
    return params


def test_band_ranges_end_two_counts_past_each_switch():
    params = switch_params()
    count = 2 * params.fref / 128
    ranges = {item.band: item for item in figures_module().band_ranges(params)}
    assert sorted(ranges) == [2, 3, 4, 5]
    centre = [1.7288e9 + 37.5e6 * band for band in range(8)]
    switch_34 = 0.5 * (centre[3] + centre[4])
    assert ranges[3].high_hz == pytest.approx(switch_34 + 2 * count)
    assert ranges[4].low_hz == pytest.approx(switch_34 - 2 * count)
    assert ranges[2].low_hz == pytest.approx(1.82e9) and ranges[5].high_hz == pytest.approx(1.90e9)
    # each band's cold start runs inside what band search alone gives it
    for item in ranges.values():
        assert item.low_hz < item.channel * params.fref < item.high_hz


def test_trims_near_a_break_are_both_swept():
    params = switch_params()
    figures = figures_module()
    assert figures.trims_near(params, 4, 1) == [1, 0]
    assert figures.trims_near(params, 4, 0) == [0, 1]
    assert figures.trims_near(params, 3, 1) == [1]


def fake_band_results(ranges, chosen=None):
    chosen = chosen or {}
    return {f"band {item.band} at {item.channel:.5f}": {"status": {
        "state": "lock", "band": chosen.get(item.band, item.band), "cp_trim": 1}} for item in ranges}


def test_sweep_reads_each_band_to_its_switches_with_both_trims():
    params = switch_params()
    figures = figures_module()
    ranges = figures.band_ranges(params)
    sweeps = {sweep.band: sweep for sweep in figures.bandwidth_sweeps(params, ranges, fake_band_results(ranges),
                                                                      lambda text: None)}
    band_range = {item.band: item for item in ranges}[3]
    three = sweeps[3]
    assert min(three.n_values) * params.fref == pytest.approx(band_range.low_hz, rel=1e-9)
    assert max(three.n_values) * params.fref == pytest.approx(band_range.high_hz, rel=1e-9)
    assert np.max(np.diff(three.vctrl)) <= 0.010 + 1e-12
    assert set(three.trim_of_point) == {1}

    four = sweeps[4]
    assert set(four.trim_of_point) == {0, 1}
    (low, _, trim_low), (high, _, trim_high), (margin, n_margin, _) = four.worst()
    # the smaller pump gives the lowest bandwidth and the larger the highest, each at its own end
    assert trim_low == 0 and trim_high == 1
    expected_low = min(loop.loop_for(params, n, 0, 4).bandwidth_hz for n in four.n_values)
    assert low == pytest.approx(expected_low)
    assert margin == pytest.approx(min(four.phase_margin_deg))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reads_either_order(order):
    figures = figures_module()
    sweep = figures.BandSweep(3, [1], [0.5, 0.6][::order], [18.3, 18.4][::order],
                              [0.9e6, 1.2e6][::order], [60.0, 57.0][::order], [1, 1])
    (low, n_low, _), (high, n_high, _), (margin, n_margin, _) = sweep.worst()
    assert (low, n_low, high, n_high, margin, n_margin) == (0.9e6, 18.3, 1.2e6, 18.4, 57.0, 18.4)


def test_a_band_chosen_elsewhere_is_swept_there_too():
    params = switch_params()
    figures = figures_module()
    ranges = figures.band_ranges(params)
    notes = []
    sweeps = figures.bandwidth_sweeps(params, ranges, fake_band_results(ranges, {5: 4}), notes.append)
    bands = [sweep.band for sweep in sweeps]
    assert bands.count(4) == 2 and 5 not in bands
    assert any("band 4" in text for text in notes)


def test_a_cold_start_that_never_set_the_trim_fails():
    params = switch_params()
    figures = figures_module()
    ranges = figures.band_ranges(params)
    results = fake_band_results(ranges)
    next(iter(results.values()))["status"]["state"] = "band_search"
    with pytest.raises(ValueError):
        figures.bandwidth_sweeps(params, ranges, results, lambda text: None)


def figures_module():
    from model import figures
    return figures
