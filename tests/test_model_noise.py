import math

import numpy as np
import pytest

from model import loop, noise
from model.params import nominal


def test_integral_of_a_known_density():
    frequency = np.geomspace(1e4, 5e7, 4001)
    assert noise.integrate(frequency, 3e-30 / frequency ** 2) == pytest.approx(3e-30 * (1e-4 - 2e-8), rel=1e-4)
    assert noise.integrate(frequency, np.full_like(frequency, 2e-34)) == pytest.approx(2e-34 * (5e7 - 1e4), rel=1e-9)


def test_grid_short_of_the_band_fails():
    frequency = np.geomspace(1e5, 5e7, 100)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.ones_like(frequency))


def test_flat_phase_noise_to_jitter():
    # -100 dBc/Hz over 50 MHz at 1 GHz: sqrt(2e-10 * 5e7) / (2 pi 1e9) = 15.9 ps
    density = noise.phase_noise_to_jitter(np.full(2, -100.0), 1e9)
    rms = math.sqrt(density[0] * (5e7 - 1e4))
    assert rms == pytest.approx(math.sqrt(2e-10 * (5e7 - 1e4)) / (2 * math.pi * 1e9), rel=1e-12)
    assert rms * 1e12 == pytest.approx(15.9, abs=0.05)
    assert noise.jitter_to_phase_noise(density, 1e9) == pytest.approx(-100.0)


def quiet(params):
    zero = [0.0] * len(params.noise.frequency)
    for name in ("pump_current", "ref_buffer_jitter", "divider_jitter", "dtc_jitter", "pump_always_on",
                 "pump_pulsed_white", "pump_pulsed_flicker", "filter_current"):
        setattr(params.noise, name, list(zero))
    for name in ("vco_phase_noise", "vco_tank", "vco_varactor", "vco_tail"):
        setattr(params.noise, name, [-300.0] * len(zero))
    return params


def flat(params, value):
    return [value] * len(params.noise.frequency)


def test_vco_noise_is_high_passed_by_the_loop():
    params = quiet(nominal())
    params.noise.vco_tail = flat(params, -120.0)
    estimate = noise.jitter(params, 19.0, 2)

    figures = loop.loop_for(params, 19.0, 2)
    frequency = np.geomspace(1e4, 5e7, 20001)
    s = 2j * math.pi * frequency
    z = (1 + s * params.r1 * params.c1) / (s * (params.c1 + params.c2) * (1 + s * params.r1 * params.c1 * params.c2 / (params.c1 + params.c2)))
    gain = figures.icp * figures.kvco / 19.0 * z / s
    shaped = 2e-12 * np.abs(1 / (1 + gain)) ** 2 / (2 * math.pi * 19e8) ** 2
    expected = math.sqrt(np.trapezoid(shaped, frequency)) * 1e12
    assert estimate.rms_ps == pytest.approx(expected, rel=1e-3)
    assert estimate.sources_ps["vco_tail"] == pytest.approx(estimate.rms_ps)
    assert estimate.sources_ps["dtc"] == 0.0


def test_vco_parts_add_in_power():
    params = quiet(nominal())
    params.noise.vco_tank = flat(params, -120.0)
    tank = noise.jitter(params, 19.0, 2).rms_ps
    params.noise.vco_varactor = flat(params, -120.0 + 10 * math.log10(3))
    both = noise.jitter(params, 19.0, 2)
    assert both.rms_ps == pytest.approx(2.0 * tank, rel=1e-6)
    assert both.sources_ps["vco_varactor"] == pytest.approx(math.sqrt(3) * tank, rel=1e-6)


def test_edge_jitter_is_low_passed_and_sources_add_in_power():
    params = quiet(nominal())
    params.noise.dtc_jitter = [1e-34] * len(params.noise.frequency)
    one = noise.jitter(params, 19.0, 2)
    params.noise.divider_jitter = [3e-34] * len(params.noise.frequency)
    both = noise.jitter(params, 19.0, 2)
    # flat density through L/(1+L): more than the 1 MHz box, far less than 50 MHz
    assert 1e-34 * 1e6 < (one.rms_ps * 1e-12) ** 2 < 1e-34 * 5e6
    assert both.rms_ps == pytest.approx(2.0 * one.rms_ps, rel=1e-6)
    assert both.phase_noise["divider"][0] - both.phase_noise["dtc"][0] == pytest.approx(10 * math.log10(3))
    assert both.total_phase_noise[0] - both.phase_noise["dtc"][0] == pytest.approx(10 * math.log10(4), abs=1e-6)


def pump_equivalent(params, density):
    """The edge-jitter density that a current density at vctrl matches, by the nominal 400 uA."""
    return [density * (10e-9 / 400e-6) ** 2] * len(params.noise.frequency)


@pytest.mark.parametrize("name, power", [("pump_pulsed_white", 1), ("pump_pulsed_flicker", 2),
                                         ("pump_always_on", 0), ("filter_current", 0)])
def test_pump_and_filter_currents_are_referred_through_their_duty(name, power):
    params = quiet(nominal())
    setattr(params.noise, name, flat(params, 1e-22))
    current = noise.jitter(params, 19.0, 2).rms_ps
    setattr(params.noise, name, flat(params, 0.0))
    duty = (params.pfd_reset_delay + params.static_error) * params.fref
    params.noise.dtc_jitter = pump_equivalent(params, 1e-22 * duty ** power)
    assert noise.jitter(params, 19.0, 2).rms_ps == pytest.approx(current, rel=1e-9)


def test_pulsed_flicker_follows_the_square_of_the_duty():
    params = quiet(nominal())
    params.noise.pump_pulsed_flicker = [1e-20 * 1e4 / f for f in params.noise.frequency]
    params.noise.pump_pulsed_white = flat(params, 1e-22)
    short = noise.jitter(params, 19.0, 2).sources_ps["pump_pulsed"]
    params.pfd_reset_delay = 3 * params.pfd_reset_delay + 2 * params.static_error
    long = noise.jitter(params, 19.0, 2).sources_ps["pump_pulsed"]
    # the duty triples: white power by 3, flicker power by 9
    params.noise.pump_pulsed_white = flat(params, 0.0)
    flicker_long = noise.jitter(params, 19.0, 2).sources_ps["pump_pulsed"]
    white_long = math.sqrt(long ** 2 - flicker_long ** 2)
    params.pfd_reset_delay = (params.pfd_reset_delay - 2 * params.static_error) / 3
    flicker_short = noise.jitter(params, 19.0, 2).sources_ps["pump_pulsed"]
    white_short = math.sqrt(short ** 2 - flicker_short ** 2)
    assert flicker_long / flicker_short == pytest.approx(3.0, rel=1e-9)
    assert white_long / white_short == pytest.approx(math.sqrt(3.0), rel=1e-9)


def test_static_error_of_either_sign_widens_the_pulse():
    params = quiet(nominal())
    params.noise.pump_pulsed_flicker = flat(params, 1e-22)
    late = noise.jitter(params, 19.0, 2).rms_ps
    params.static_error = -params.static_error
    assert noise.jitter(params, 19.0, 2).rms_ps == pytest.approx(late, rel=1e-12)


def test_set_without_the_split_parts_fails():
    params = nominal()
    params.noise.pump_pulsed_flicker = None
    with pytest.raises(ValueError):
        noise.jitter(params, 18.37, 2)


def test_nominal_jitter_is_near_the_plan():
    estimate = noise.jitter(nominal(), 18.37, 2)
    assert 0.05 < estimate.rms_ps < 0.4
    assert max(estimate.sources_ps, key=estimate.sources_ps.get).startswith("vco")


def test_missing_densities_fail():
    params = nominal()
    params.noise = None
    with pytest.raises(ValueError):
        noise.jitter(params, 18.37, 2)


def test_noisy_plant_agrees_with_the_estimate():
    from scipy.signal import welch

    from model.plant import CTRL_DEFAULTS, Plant

    # the plant takes the VCO as white FM at its 1 MHz level and the pump's noise as white
    # while it conducts, so the estimate is given the same densities
    params = quiet(nominal())
    params.noise.vco_phase_noise = [-125.0 - 20.0 * math.log10(f / 1e6) for f in params.noise.frequency]
    params.noise.vco_tank = list(params.noise.vco_phase_noise)
    params.noise.pump_current = flat(params, 4e-23)
    params.noise.pump_pulsed_white = flat(params, 4e-23)
    for name in ("ref_buffer_jitter", "divider_jitter", "dtc_jitter"):
        setattr(params.noise, name, list(getattr(nominal().noise, name)))
    estimate = noise.jitter(params, 19.0, 2, f_low=1e5)

    plant = Plant(params, 19.0, seed=2, noise=True)
    band, _ = plant.start_in_lock()
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band, s=1)
    phase = np.array([plant.step(ctrl)["phase"] for _ in range(26000)])[2000:]
    frequency, density = welch(phase / (2 * math.pi * 19e8), fs=params.fref, nperseg=4096)
    band_part = frequency >= 1e5
    rms_ps = math.sqrt(np.trapezoid(density[band_part], frequency[band_part])) * 1e12
    assert rms_ps == pytest.approx(estimate.rms_ps, rel=0.15)
