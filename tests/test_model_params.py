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
