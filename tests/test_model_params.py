import json
import math

import pytest

from model.params import Params, ParamsError, nominal


def test_round_trip_keeps_every_value(tmp_path):
    params = nominal()
    path = tmp_path / "params.json"
    params.to_json(path)
    loaded = Params.from_json(path)
    assert loaded == params
    assert loaded.bands[7].frequency[-1] == pytest.approx(2.0201e9, rel=1e-4)
    assert len(loaded.dtc_delay) == 1024 and len(loaded.sign_flop_threshold) == 256


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Params.from_json(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    nominal().to_json(path)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(ParamsError):
        Params.from_json(path)


def edited(tmp_path, change):
    data = nominal().to_dict()
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("r1"),
    lambda data: data.update(colour="blue"),
    lambda data: data["dtc_delay"].pop(),
    lambda data: data["bands"].pop(),
    lambda data: data["pump_up"].__setitem__(2, -400e-6),
    lambda data: data.update(c2=math.nan),
    lambda data: data.update(static_error="10 ps"),
    lambda data: data["bands"][3]["vctrl"].reverse(),
    lambda data: data["bands"].reverse(),
    lambda data: data.update(vlo=0.9),
    lambda data: data["noise"].pop("dtc_jitter"),
    lambda data: data["noise"]["pump_current"].pop(),
])
def test_bad_content_fails(tmp_path, change):
    with pytest.raises(ParamsError):
        Params.from_json(edited(tmp_path, change))


def test_not_an_object_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(ParamsError):
        Params.from_json(path)


def without_comparisons():
    data = nominal().to_dict()
    data.update(pfd_window=None, sign_flop_threshold=None)
    return Params.from_dict(data)


def test_set_without_comparisons_round_trips(tmp_path):
    params = without_comparisons()
    path = tmp_path / "params.json"
    params.to_json(path)
    data = json.loads(path.read_text())
    assert data["pfd_window"] is None and data["sign_flop_threshold"] is None
    loaded = Params.from_json(path)
    assert not loaded.holds("pfd_window") and not loaded.holds("sign_flop_threshold")
    assert loaded.holds("static_error") and loaded.dtc_delay == params.dtc_delay


@pytest.mark.parametrize("name", ["pfd_window", "sign_flop_threshold"])
def test_set_without_comparisons_refuses_them(name):
    with pytest.raises(ParamsError, match=name):
        getattr(without_comparisons(), name)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pfd_window"),
    lambda data: data.pop("sign_flop_threshold"),
    lambda data: data.update(pfd_window=0.0),
    lambda data: data.update(sign_flop_threshold=[10e-12] * 255),
])
def test_comparisons_absent_or_bad_fail(tmp_path, change):
    with pytest.raises(ParamsError):
        Params.from_json(edited(tmp_path, change))


def test_model_refuses_to_compare_without_them():
    from model.plant import CTRL_DEFAULTS, Plant

    plant = Plant(without_comparisons(), 19.0)
    band, _ = plant.start_in_lock()
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band, s=1)
    with pytest.raises(ParamsError, match="sign_flop_threshold"):
        for _ in range(4):
            plant.step(ctrl)


def test_step_response_runs_without_comparisons():
    from model import loop

    full = loop.plant_step_response(nominal(), 18.37, 2, fraction=24248, gain=34000)
    bare = loop.plant_step_response(without_comparisons(), 18.37, 2, fraction=24248, gain=34000)
    assert full[0] == pytest.approx(-50e-12, abs=1e-15)
    assert list(bare) == list(full)
