import json
import math

import numpy as np
import pytest

from model import loop
from model.params import Params, ParamsError, nominal
from model.plant import CTRL_DEFAULTS, Filter, Plant, VcoLoad

R1, C1, C2 = 4.9e3, 135e-12, 8.5e-12
LOAD = VcoLoad(fast=2.0e-12, slow=0.3e-12, share=0.8, lag=100e-9)


def loaded(**values):
    params = nominal()
    for name, value in dict(vco_load=LOAD.fast, vco_load_slow=LOAD.slow, vco_fast_share=LOAD.share,
                            vco_lag=LOAD.lag).items():
        setattr(params, name, values.get(name, value))
    params.validate()
    return params


# charge into the loaded filter

def charged(load, charge=1e-15, width=10e-12):
    network = Filter(R1, C1, C2, 1e3, load)
    state = [0.0] * network.size
    state, _ = network.evolve(network.segment(state, charge / width, False, 0.0), width)
    return network, state


def test_a_short_charge_lands_on_c2_and_the_fast_load():
    network, state = charged(LOAD)
    assert state[0] == pytest.approx(1e-15 / (C2 + LOAD.fast), rel=0.01)
    # only the fast share has reached the varactors
    assert network.tune(state) == pytest.approx(LOAD.share * state[0], rel=0.01)


def test_the_charge_spreads_over_every_capacitor_in_the_end():
    network, state = charged(LOAD)
    state, _ = network.evolve(network.segment(state, 0.0, False, 0.0), 20e-6)
    total = C1 + C2 + LOAD.fast + LOAD.slow
    assert state[0] == pytest.approx(1e-15 / total, rel=1e-3)
    assert network.tune(state) == pytest.approx(1e-15 / total, rel=1e-3)


def test_the_lagging_share_follows_with_its_time_constant():
    # C1 and the slow load taken out of the way, vctrl holds and the tuning closes on it
    network = Filter(1e12, 1e-18, C2, 1e3, VcoLoad(LOAD.fast, 0.0, LOAD.share, LOAD.lag))
    state = [1.0, 0.0, 0.0]
    state, _ = network.evolve(network.segment(state, 0.0, False, 0.0), LOAD.lag)
    assert network.tune(state) == pytest.approx(1 - (1 - LOAD.share) * math.exp(-1), rel=1e-3)


def test_no_load_keeps_the_bare_filter():
    network, state = charged(VcoLoad())
    assert network.size == 2
    assert state[0] == pytest.approx(1e-15 / C2, rel=0.01)
    assert network.tune(state) == state[0]


def test_plant_vctrl_after_a_pump_pulse_sees_the_load():
    rises = {}
    for name, case in (("bare", nominal()), ("loaded", loaded())):
        after = []
        for shift in (0.0, 50e-12):
            plant = Plant(case, 18.5)
            band, _ = plant.start_in_lock()
            ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band, cp_trim=2, s=0)
            plant.step(ctrl)
            plant.reference_shift_s = shift
            plant.step(ctrl)
            after.append(plant.v2)
        rises[name] = after[1] - after[0]
    # a later reference gives 50 ps of down current, less what R1 passes on before the step ends
    assert rises["bare"] == pytest.approx(-400e-6 * 50e-12 / C2, rel=0.06)
    assert rises["loaded"] / rises["bare"] == pytest.approx(C2 / (C2 + LOAD.fast), rel=0.02)


def test_hold_settles_as_without_the_load():
    network = Filter(R1, C1, C2, nominal().hold_resistance, LOAD)
    state = [0.4] * network.size
    state, _ = network.evolve(network.segment(state, 0.0, True, 0.85), 2e-6)
    assert state[0] == pytest.approx(0.85, abs=1e-3)


# linear loop

def test_a_load_without_lag_is_a_larger_c2():
    plain = loop.open_loop(400e-6, 64e6, 18.6, R1, C1, C2 + LOAD.fast)
    loaded_loop = loop.open_loop(400e-6, 64e6, 18.6, R1, C1, C2, VcoLoad(LOAD.fast))
    frequency = [1e5, 1e6, 1e7]
    assert np.allclose(loop.magnitude(plain, frequency), loop.magnitude(loaded_loop, frequency), rtol=1e-6)


def test_load_and_lag_slow_the_loop_and_cost_phase():
    bare = loop.margins(loop.open_loop(400e-6, 64e6, 18.6, R1, C1, C2))
    load_only = loop.margins(loop.open_loop(400e-6, 64e6, 18.6, R1, C1, C2, VcoLoad(LOAD.fast, LOAD.slow)))
    both = loop.margins(loop.open_loop(400e-6, 64e6, 18.6, R1, C1, C2, LOAD))
    assert both[0] < load_only[0] < bare[0]
    assert both[1] < load_only[1] < bare[1]


def test_tuning_transfer_has_its_share_at_once_and_all_at_dc():
    transfer = loop.tuning_transfer(LOAD)
    assert abs(transfer(0)) == pytest.approx(1.0)
    assert abs(transfer(2j * math.pi * 1e9)) == pytest.approx(LOAD.share, rel=1e-3)
    corner = transfer(1j / LOAD.lag)
    assert corner.real == pytest.approx(LOAD.share + (1 - LOAD.share) / 2, rel=1e-6)


def test_loop_for_reads_the_load_from_the_params():
    bare = loop.loop_for(nominal(), 18.6, 2)
    with_load = loop.loop_for(loaded(), 18.6, 2)
    assert with_load.bandwidth_hz < bare.bandwidth_hz
    assert with_load.phase_margin_deg < bare.phase_margin_deg - 2


# parameter sets

def test_a_set_without_the_load_reads_as_none(tmp_path):
    data = nominal().to_dict()
    for name in ("vco_load", "vco_load_slow", "vco_fast_share", "vco_lag"):
        data.pop(name)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    params = Params.from_json(path)
    assert (params.vco_load, params.vco_load_slow, params.vco_fast_share, params.vco_lag) == (0.0, 0.0, 1.0, 0.0)


def test_the_load_survives_a_round_trip(tmp_path):
    path = tmp_path / "params.json"
    loaded().to_json(path)
    params = Params.from_json(path)
    assert params.vco_lag == LOAD.lag and params.vco_fast_share == LOAD.share


@pytest.mark.parametrize("change", [
    dict(vco_load="2 pF"),
    dict(vco_load=-1e-12),
    dict(vco_load_slow=math.nan),
    dict(vco_fast_share=0.0),
    dict(vco_fast_share=1.2),
    dict(vco_lag=-1e-9),
    dict(vco_lag=0.0),
    dict(vco_fast_share=None),
])
def test_garbage_in_the_load_fails(tmp_path, change):
    data = loaded().to_dict()
    data.update(change)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.from_json(path)


# the pump's charge gain and the hold path

def test_pump_gain_follows_vctrl_and_holds_past_the_ends():
    params = nominal()
    params.pump_charge_gain[2] = [420e-6, 440e-6, 450e-6, 455e-6, 445e-6]
    assert params.pump_gain(2, 0.85) == pytest.approx(450e-6)
    assert params.pump_gain(2, 0.5125) == pytest.approx(430e-6)
    assert params.pump_gain(2, 0.2) == pytest.approx(420e-6)
    assert params.pump_gain(2, 1.5) == pytest.approx(445e-6)
    assert params.pump_gain(3, 0.85) == pytest.approx(480e-6)


@pytest.mark.parametrize("name", ["pump_charge_gain", "pump_charge_vctrl", "hold_resistance"])
def test_a_set_without_the_charge_gain_or_the_hold_path_fails(tmp_path, name):
    data = nominal().to_dict()
    data.pop(name)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.from_json(path)


@pytest.mark.parametrize("change", [
    dict(pump_charge_vctrl=[0.40, 0.625, 0.85, 1.30, 1.075]),
    dict(pump_charge_vctrl=[0.40, 0.85, 1.30]),
    dict(pump_charge_gain=[[400e-6] * 5] * 3),
    dict(pump_charge_gain=[[400e-6] * 5, [400e-6] * 4, [400e-6] * 5, [400e-6] * 5]),
    dict(pump_charge_gain=[[400e-6] * 5, [400e-6, -1e-6, 400e-6, 400e-6, 400e-6], [400e-6] * 5, [400e-6] * 5]),
    dict(pump_charge_gain=[[400e-6] * 5, [400e-6, None, 400e-6, 400e-6, 400e-6], [400e-6] * 5, [400e-6] * 5]),
    dict(hold_resistance=0.0),
    dict(hold_resistance="500"),
])
def test_garbage_in_the_charge_gain_or_the_hold_path_fails(tmp_path, change):
    data = nominal().to_dict()
    data.update(change)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.from_json(path)


def test_hold_settles_through_the_measured_path():
    fast, slow = nominal(), nominal()
    slow.hold_resistance = 4 * fast.hold_resistance
    settled = {}
    for name, params in (("fast", fast), ("slow", slow)):
        plant = Plant(params, 18.5)
        records = [plant.step(dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, hold=3)) for _ in range(40)]
        settled[name] = abs(records[-1]["vctrl"] - params.vhi)
    assert settled["fast"] < 0.01 < settled["slow"]


def test_a_trim_left_unmeasured_loads_and_refuses_its_gain(tmp_path):
    data = nominal().to_dict()
    data["pump_charge_gain"] = [None, None, [400e-6] * 5, None]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    params = Params.from_json(path)
    assert params.pump_gain(2, 0.7) == pytest.approx(400e-6)
    with pytest.raises(ParamsError):
        params.pump_gain(0, 0.7)
    data["pump_charge_gain"] = [None] * 4
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.from_json(path)
