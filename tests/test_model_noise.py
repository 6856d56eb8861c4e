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
    params.noise.pump_current = list(zero)
    params.noise.ref_buffer_jitter = list(zero)
    params.noise.divider_jitter = list(zero)
    params.noise.dtc_jitter = list(zero)
    return params


def test_vco_noise_is_high_passed_by_the_loop():
    params = quiet(nominal())
    params.noise.vco_phase_noise = [-120.0] * len(params.noise.frequency)
    estimate = noise.jitter(params, 19.0, 1)

    figures = loop.loop_for(params, 19.0, 1)
    frequency = np.geomspace(1e4, 5e7, 20001)
    s = 2j * math.pi * frequency
    z = (1 + s * params.r1 * params.c1) / (s * (params.c1 + params.c2) * (1 + s * params.r1 * params.c1 * params.c2 / (params.c1 + params.c2)))
    gain = figures.icp * figures.kvco / 19.0 * z / s
    shaped = 2e-12 * np.abs(1 / (1 + gain)) ** 2 / (2 * math.pi * 19e8) ** 2
    expected = math.sqrt(np.trapezoid(shaped, frequency)) * 1e12
    assert estimate.rms_ps == pytest.approx(expected, rel=1e-3)
    assert estimate.sources_ps["vco"] == pytest.approx(estimate.rms_ps)
    assert estimate.sources_ps["dtc"] == 0.0


def test_edge_jitter_is_low_passed_and_sources_add_in_power():
    params = quiet(nominal())
    params.noise.vco_phase_noise = [-300.0] * len(params.noise.frequency)
    params.noise.dtc_jitter = [1e-34] * len(params.noise.frequency)
    one = noise.jitter(params, 19.0, 1)
    params.noise.divider_jitter = [3e-34] * len(params.noise.frequency)
    both = noise.jitter(params, 19.0, 1)
    # flat density through L/(1+L): more than the 1 MHz box, far less than 50 MHz
    assert 1e-34 * 1e6 < (one.rms_ps * 1e-12) ** 2 < 1e-34 * 5e6
    assert both.rms_ps == pytest.approx(2.0 * one.rms_ps, rel=1e-6)
    assert both.phase_noise["divider"][0] - both.phase_noise["dtc"][0] == pytest.approx(10 * math.log10(3))
    assert both.total_phase_noise[0] - both.phase_noise["dtc"][0] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_pump_noise_is_referred_through_its_duty_and_current():
    params = quiet(nominal())
    params.noise.vco_phase_noise = [-300.0] * len(params.noise.frequency)
    params.noise.pump_current = [1e-22] * len(params.noise.frequency)
    pump = noise.jitter(params, 19.0, 1).rms_ps
    params.noise.pump_current = [0.0] * len(params.noise.frequency)
    duty = (params.pfd_reset_delay + params.static_error) * params.fref
    params.noise.dtc_jitter = [1e-22 * duty * (10e-9 / 400e-6) ** 2] * len(params.noise.frequency)
    assert noise.jitter(params, 19.0, 1).rms_ps == pytest.approx(pump, rel=1e-9)


def test_nominal_jitter_is_near_the_plan():
    estimate = noise.jitter(nominal(), 18.37, 1)
    assert 0.05 < estimate.rms_ps < 0.4
    assert max(estimate.sources_ps, key=estimate.sources_ps.get) == "vco"


def test_missing_densities_fail():
    params = nominal()
    params.noise = None
    with pytest.raises(ValueError):
        noise.jitter(params, 18.37, 1)


def test_noisy_plant_agrees_with_the_estimate():
    from scipy.signal import welch

    from model.plant import CTRL_DEFAULTS, Plant

    params = nominal()
    params.noise.pump_current = [4e-23] * len(params.noise.frequency)
    estimate = noise.jitter(params, 19.0, 1, f_low=1e5)

    plant = Plant(params, 19.0, seed=2, noise=True)
    band, _ = plant.start_in_lock()
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band, s=1)
    phase = np.array([plant.step(ctrl)["phase"] for _ in range(26000)])[2000:]
    frequency, density = welch(phase / (2 * math.pi * 19e8), fs=params.fref, nperseg=4096)
    band_part = frequency >= 1e5
    rms_ps = math.sqrt(np.trapezoid(density[band_part], frequency[band_part])) * 1e12
    assert rms_ps == pytest.approx(estimate.rms_ps, rel=0.15)
