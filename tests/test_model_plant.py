import math

import numpy as np
import pytest

from model import loop
from model.params import nominal
from model.plant import CTRL_DEFAULTS, Plant, pump_duty

RUNNING = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, amp=2)


def exact_dtc(n_value):
    """Parameters whose DTC spans one VCO period in 1000 codes, so a gain
    word of 64000 cancels the residue of F = 16384 with no rounding."""
    params = nominal()
    lsb = 1.0 / (n_value * params.fref) / 1000.0
    params.dtc_delay = [code * lsb for code in range(1024)]
    return params


def run(plant, sequence, ctrl):
    return [plant.step(dict(ctrl, s=swallow, code=code)) for swallow, code in sequence]


def offsets_ps(records):
    return np.array([record["offset"] for record in records]) * 1e12


@pytest.mark.parametrize("pump", [0, 1])
def test_divider_and_dtc_cancel_the_residue(pump):
    n_value = 18.25
    params = exact_dtc(n_value)
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    records = run(plant, loop.modulator(16384, 64000, 60), dict(RUNNING, band=band, cp_en=pump))
    offsets = offsets_ps(records[1:])
    assert np.ptp(offsets) < 0.1
    assert np.mean(offsets) == pytest.approx(params.static_error * 1e12, abs=0.1)


def test_wrong_dtc_gain_leaves_the_sawtooth():
    n_value = 18.25
    params = exact_dtc(n_value)
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    plant.dtc_gain_scale = 1.1
    offsets = offsets_ps(run(plant, loop.modulator(16384, 64000, 9), dict(RUNNING, band=band))[1:])
    # a 10% long DTC leaves 0, 0.1, 0.2 and 0.3 of a quarter period late
    quarter = 0.25 / (n_value * params.fref) * 1e12
    expected = params.static_error * 1e12 + 0.1 * quarter * np.array([0, 1, 2, 3, 0, 1, 2, 3])
    assert offsets == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("slip", [-1, 1])
def test_codes_one_cycle_off_do_not_cancel(slip):
    n_value = 18.25
    params = exact_dtc(n_value)
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    sequence = loop.modulator(16384, 64000, 40)
    swallows = [swallow for swallow, _ in sequence]
    codes = np.roll([code for _, code in sequence], slip)
    offsets = offsets_ps(run(plant, list(zip(swallows, codes)), dict(RUNNING, band=band)))
    assert np.ptp(offsets[5:]) > 100.0


def test_modulus_follows_s_from_the_edge_before():
    # open loop at exactly 18.5 times the reference: s alternating 0, 1
    # keeps the edge in place only if s set at edge k ends at D(k+2)
    n_value = 18.5
    params = exact_dtc(n_value)
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    half = 0.5 / (n_value * params.fref) * 1e12
    sequence = [(k % 2, 0) for k in range(12)]
    offsets = offsets_ps(run(plant, sequence, dict(RUNNING, band=band)))[1:]
    expected = params.static_error * 1e12 - half * np.array([k % 2 for k in range(11)])
    assert offsets == pytest.approx(expected, abs=0.05)


def band_search_count(params, n_value, band, cycles=128):
    plant = Plant(params, n_value)
    ctrl = dict(RUNNING, band=band, hold=2)
    for _ in range(60):
        plant.step(ctrl)
    frequency = plant.step(dict(ctrl, fc_clear=1))["frequency"]
    for _ in range(cycles):
        plant.step(dict(ctrl, fc_gate=1))
    for _ in range(2):
        count = plant.step(ctrl)["count"]
    return count, frequency


@pytest.mark.parametrize("band", [0, 3, 7])
def test_counter_with_s_at_zero_counts_half_the_vco(band):
    params = nominal()
    count, frequency = band_search_count(params, 18.5, band)
    assert abs(count - frequency * 1.28e-6 / 2) <= 1.0


def test_counter_reads_64n_at_the_target():
    params = nominal()
    # put the preset exactly on 18.4 times the reference in band 3
    target = 18.4 * params.fref
    slope = 64e6
    params.bands[3].frequency = [target + slope * (v - params.vmid) for v in params.bands[3].vctrl]
    count, _ = band_search_count(params, 18.4, 3)
    assert abs(count - 64 * 18.4) <= 1


@pytest.mark.parametrize("fraction", [13107, 39322, 64880])
def test_counter_in_lock_reads_1152(fraction):
    params = nominal()
    n_value = 18 + fraction / 65536
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    ctrl = dict(RUNNING, band=band, cp_en=1)
    sequence = loop.modulator(fraction, loop.gain_word(n_value, 1e-12), 140)
    run(plant, sequence[:5], dict(ctrl, fc_clear=1))
    run(plant, sequence[5:133], dict(ctrl, fc_gate=1))
    records = run(plant, sequence[133:], ctrl)
    assert records[-1]["count"] == 1152


def test_early_and_wide_belong_to_the_compared_edge():
    params = nominal()
    plant = Plant(params, 19.0)
    band, _ = plant.start_in_lock(offset=30e-12)
    ctrl = dict(RUNNING, band=band, s=1)
    first = plant.step(ctrl)
    assert math.isnan(first["offset"]) and first["edge"] == 0

    # threshold at trim 128 is the static error, so fb 30 ps late is not early
    second = plant.step(dict(ctrl, sf_trim=255))
    assert second["edge"] == 1
    assert second["offset"] == pytest.approx(params.static_error + 30e-12, abs=1e-15)
    assert second["early"] == 0 and second["wide"] == 0

    # the trim set after edge 1 judges edge 2: threshold 73.5 ps, fb early of it
    third = plant.step(dict(ctrl, sf_trim=0))
    assert third["early"] == 1
    fourth = plant.step(ctrl)
    assert fourth["early"] == 0


def test_wide_and_early_beyond_the_window():
    params = nominal()
    for offset, early in ((-1.5e-9, 1), (1.5e-9, 0)):
        plant = Plant(params, 19.0)
        band, _ = plant.start_in_lock(offset=offset)
        ctrl = dict(RUNNING, band=band, s=1)
        plant.step(ctrl)
        record = plant.step(ctrl)
        assert record["wide"] == 1 and record["early"] == early


def test_loop_settles_at_the_static_error_of_either_sign():
    params = nominal()
    for shift in (-30e-12, 25e-12):
        plant = Plant(params, 19.0)
        band, _ = plant.start_in_lock()
        plant.static_error_shift_s = shift
        records = run(plant, [(1, 0)] * 600, dict(RUNNING, band=band, cp_en=1))
        assert records[-1]["offset"] == pytest.approx(params.static_error + shift, abs=0.05e-12)


def test_unequal_currents_keep_the_lock_point():
    params = nominal()
    params.pump_up = [value * 1.1 for value in params.pump_up]
    plant = Plant(params, 19.0)
    band, _ = plant.start_in_lock()
    records = run(plant, [(1, 0)] * 600, dict(RUNNING, band=band, cp_en=1))
    assert records[-1]["offset"] == pytest.approx(params.static_error, abs=0.05e-12)


def test_hold_drives_vctrl_to_each_preset():
    params = nominal()
    plant = Plant(params, 18.5)
    for hold, preset in ((2, params.vmid), (3, params.vhi), (1, params.vlo)):
        records = run(plant, [(0, 0)] * 50, dict(RUNNING, hold=hold))
        assert abs(records[-1]["vctrl"] - preset) < 0.002


def test_vctrl_stops_at_the_pump_compliance():
    params = nominal()
    for band, limit in ((0, 1.30), (7, 0.40)):
        plant = Plant(params, 18.5)
        records = run(plant, [(0, 0)] * 300, dict(RUNNING, band=band, cp_en=1))
        assert records[-1]["vctrl"] == pytest.approx(limit, abs=1e-9)


def test_amplitude_levels_and_scale():
    params = nominal()
    plant = Plant(params, 18.5)
    levels = {amp: plant.step(dict(RUNNING, amp=amp)) for amp in range(4)}
    assert (levels[0]["amp_low"], levels[0]["amp_high"]) == (1, 0)
    assert (levels[2]["amp_low"], levels[2]["amp_high"]) == (0, 0)
    assert (levels[3]["amp_low"], levels[3]["amp_high"]) == (0, 1)
    plant.amplitude_scale = 1.1
    assert plant.step(dict(RUNNING, amp=2))["amp_high"] == 1
    assert plant.step(dict(RUNNING, vco_en=0, amp=3))["amp_low"] == 1


def test_frequency_offset_moves_the_vco():
    params = nominal()
    plant = Plant(params, 18.5)
    ctrl = dict(RUNNING, band=3, hold=2)
    before = run(plant, [(0, 0)] * 100, ctrl)[-1]["frequency"]
    plant.frequency_offset_hz = -5e6
    after = plant.step(ctrl)["frequency"]
    assert after - before == pytest.approx(-5e6, abs=1e3)


def test_seeded_noise_repeats_and_stays_small():
    params = nominal()
    spreads = []
    for seed in (3, 3, 4):
        plant = Plant(params, 19.0, seed=seed, noise=True)
        band, _ = plant.start_in_lock()
        offsets = offsets_ps(run(plant, [(1, 0)] * 200, dict(RUNNING, band=band, cp_en=1))[1:])
        spreads.append(offsets)
    assert np.array_equal(spreads[0], spreads[1])
    assert not np.array_equal(spreads[0], spreads[2])
    assert 0.01 < np.std(spreads[0]) < 1.0


def test_random_outputs_never_break_the_plant():
    params = nominal()
    plant = Plant(params, 18.6, seed=5, noise=True)
    generator = np.random.default_rng(7)
    ctrl = dict(RUNNING)
    for cycle in range(3000):
        if cycle % 37 == 0:
            ctrl = dict(RUNNING, bias_en=int(generator.random() > 0.05), vco_en=int(generator.random() > 0.1),
                        cp_en=int(generator.integers(2)), hold=int(generator.integers(4)),
                        band=int(generator.integers(8)), amp=int(generator.integers(4)),
                        cp_trim=int(generator.integers(4)), sf_trim=int(generator.integers(256)),
                        fc_gate=int(generator.integers(2)), fc_clear=int(generator.integers(2)))
        record = plant.step(dict(ctrl, s=int(generator.integers(4)), code=int(generator.integers(1024))))
        assert record["edge"] == cycle
        assert plant.vctrl_min <= record["vctrl"] <= plant.vctrl_max
        assert 0 <= record["count"] <= 4095
        assert all(record[name] in (0, 1) for name in ("early", "wide", "amp_high", "amp_low"))
        assert math.isfinite(record["phase"])


@pytest.mark.parametrize("offset", [-40e-12, 30e-12])
def test_one_cycle_delivers_the_charge_gain_times_the_offset(offset):
    # a pump whose short pulses give 1.5 times the DC current at the lock voltage and a little
    # less beside it; the charge of one compared edge follows the gain there and its sign
    params = nominal()
    params.vco_load = params.vco_load_slow = 0.0
    params.pump_charge_gain[1] = [450e-6, 550e-6, 600e-6, 650e-6, 700e-6]
    plant = Plant(params, 19.0)
    band, vctrl = plant.start_in_lock(offset=offset)
    ctrl = dict(RUNNING, band=band, cp_en=1)
    # the pulses of edge 1 fall in the first step, whose record of edge 1 comes with the next
    before = params.c2 * plant.v2 + params.c1 * plant.v1
    plant.step(dict(ctrl, s=1, code=0))
    after = params.c2 * plant.v2 + params.c1 * plant.v1
    record = plant.step(dict(ctrl, s=1, code=0))
    gain = np.interp(vctrl, params.pump_charge_vctrl, params.pump_charge_gain[1])
    assert record["offset"] - params.static_error == pytest.approx(offset, abs=0.5e-12)
    assert after - before == pytest.approx(gain * offset, rel=0.03)


# the pump's noise in the plant, part by part

def pump_noise_only(params):
    grid = params.noise.frequency
    params.noise.vco_phase_noise = [-300.0] * len(grid)
    for name in ("ref_buffer_jitter", "divider_jitter", "dtc_jitter"):
        setattr(params.noise, name, [0.0] * len(grid))
    params.noise.pump_pulsed_white = [3e-23] * len(grid)
    params.noise.pump_always_on = [2e-27] * len(grid)
    params.noise.pump_pulsed_flicker = [5e-20] * len(grid)
    params.noise.pump_current = [1e-19] * len(grid)
    return params


def test_pump_noise_takes_its_white_part_in_pulses_and_its_flicker_by_the_square_of_the_duty():
    params = pump_noise_only(nominal())
    plant = Plant(params, 18.6, noise=True)
    duty = pump_duty(params)
    assert 0.005 < duty < 0.2
    assert plant.pump_pulsed_noise == pytest.approx(3e-23, rel=1e-12, abs=0.0)
    assert plant.pump_steady_noise == pytest.approx(2e-27 + duty ** 2 * 5e-20, rel=1e-12, abs=0.0)


def test_pump_noise_needs_the_split_parts():
    params = pump_noise_only(nominal())
    params.noise.pump_pulsed_flicker = None
    with pytest.raises(ValueError):
        Plant(params, 18.6, noise=True)


@pytest.mark.parametrize("cp_en, alike", [(0, True), (1, False)])
def test_pump_noise_reaches_vctrl_only_while_the_pump_runs(cp_en, alike):
    traces = []
    for noise in (False, True):
        plant = Plant(pump_noise_only(nominal()), 19.0, seed=5, noise=noise)
        band, _ = plant.start_in_lock()
        records = run(plant, [(1, 0)] * 50, dict(RUNNING, band=band, cp_en=cp_en))
        traces.append(np.array([record["vctrl"] for record in records]))
    assert np.array_equal(traces[0], traces[1]) == alike
