import math

import numpy as np
import pytest

from model import loop, spur
from model.params import nominal
from model.plant import CTRL_DEFAULTS, Plant


def test_review_budget_figures():
    assert spur.spur_from_edge_error(1.2e-12, 1.899e9, 1.1) == pytest.approx(-42.07, abs=0.02)
    assert spur.spur_from_edge_error(0.85e-12, 1.899e9, 1.1) == pytest.approx(-45.07, abs=0.02)
    assert spur.spur_from_edge_error(2.4e-12, 1.899e9, 1.1) == pytest.approx(-36.05, abs=0.02)


@pytest.mark.parametrize("periods", [40.0, 57.3])
def test_sawtooth_fundamental(periods):
    # 100 samples a period, 3 ps from top to bottom: the sampled ramp's
    # fundamental is 3 ps / (100 sin(pi/100))
    samples = 100
    index = np.arange(int(periods * samples))
    record = 3e-12 * ((index % samples) / samples)
    expected = 3e-12 / (samples * math.sin(math.pi / samples))
    assert spur.tone_amplitude(record, 100e6, 1e6) == pytest.approx(expected, rel=0.002)
    # a falling ramp has the same fundamental
    assert spur.tone_amplitude(record[::-1], 100e6, 1e6) == pytest.approx(expected, rel=0.002)


def test_tone_off_the_bins():
    index = np.arange(5000)
    record = 0.7e-12 * np.sin(2 * math.pi * 0.0123456 * index + 0.4) + 1e-12
    assert spur.tone_amplitude(record, 1.0, 0.0123456) == pytest.approx(0.7e-12, rel=1e-3)
    assert spur.tone_amplitude(record, 1.0, 0.0246912) < 0.01e-12


def test_short_or_broken_records_fail():
    with pytest.raises(ValueError):
        spur.tone_amplitude(np.zeros(150), 100e6, 1e6)
    broken = np.zeros(2000)
    broken[700] = np.nan
    with pytest.raises(ValueError):
        spur.tone_amplitude(broken, 100e6, 1e6)
    with pytest.raises(ValueError):
        spur.spur_from_edge_error(0.0, 1.9e9, 1.0)


def test_plant_spur_by_edge_error_and_by_phase_agree():
    params = nominal()
    fraction = 64880
    n_value = 18 + fraction / 65536
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    plant.dtc_gain_scale = 1.01
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band)
    records = [plant.step(dict(ctrl, s=s, code=code))
               for s, code in loop.modulator(fraction, loop.gain_word(n_value, 1e-12), 1500)]
    offsets = np.array([record["offset"] for record in records[500:]])
    phase = np.array([record["phase"] for record in records[500:]])

    f_spur = (65536 - fraction) / 65536 * params.fref
    gain = loop.magnitude(loop.closed_loop(loop.loop_for(params, n_value, 2).loop)[0], f_spur)
    by_edge = spur.spur_from_edge_record(offsets, params.fref, f_spur, n_value * params.fref, gain)
    by_phase = spur.spur_from_phase_record(phase, params.fref, f_spur)
    assert by_edge == pytest.approx(by_phase, abs=0.5)
    # a 1% gain error on a 527 ps residue is a 5.3 ps sawtooth, 1.7 ps of fundamental
    assert -42.0 < by_edge < -38.0
