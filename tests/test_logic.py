import json

import numpy as np
import pytest

from model import cosim
from model.params import ParamsError, nominal

import logic

PERIOD = 10e-9


def test_settled_cycle_known_answer():
    offset = np.full(1000, 10e-12)
    offset[:300] = 50e-12
    offset[300:] += np.where(np.arange(700) % 2, 0.5e-12, -0.5e-12)
    assert cosim.settled_cycle(offset) == 300

    # one late excursion moves the answer past it, an early one does not
    late = offset.copy()
    late[450] = 20e-12
    assert cosim.settled_cycle(late) == 451
    early = offset.copy()
    early[100] = 10e-12
    assert cosim.settled_cycle(early) == 300

    # 4 ps off the mean is settled, 6 ps is not
    edge = np.full(1000, 10e-12)
    edge[500] = 14e-12
    assert cosim.settled_cycle(edge) == 0
    edge[500] = 16e-12
    assert cosim.settled_cycle(edge) == 501


@pytest.mark.parametrize("cycles", [500, 3000, 10000])
def test_slow_drift_never_settles(cycles):
    drift = 2e-12 / 100e-9 * PERIOD * np.arange(cycles)
    assert cosim.settled_cycle(10e-12 + drift) is None
    assert cosim.settled_cycle(10e-12 - drift) is None


def test_settled_cycle_garbled_input():
    with pytest.raises(cosim.CosimError):
        cosim.settled_cycle(np.zeros(100))
    with pytest.raises(cosim.CosimError):
        cosim.settled_cycle(np.zeros((300, 2)))
    gap = np.full(1000, 10e-12)
    gap[-5] = np.nan
    assert cosim.settled_cycle(gap) is None
    gap = np.full(1000, 10e-12)
    gap[200] = np.nan
    assert cosim.settled_cycle(gap) == 201


def test_cold_start_known_answer(tmp_path):
    params = nominal()
    result = cosim.cold_start(params, 18.37, 2500, tmp_path / "cosim")
    status = result["status"]
    assert status["locked"] and status["state"] == "lock" and not status["cal_failed"]
    assert result["lock_cycle"] is not None and result["lock_cycle"] < 2500
    assert result["lock_time_us"] is not None and result["lock_time_us"] < 30

    # G = 64 Tvco / LSB with the plan's 1 ps LSB, and fb settles on the pump's own lock point
    assert abs(status["gain"] / (64 / 18.37e8 / 1e-12) - 1) < 0.005
    settled = result["offset"][-200:]
    assert abs(np.mean(settled) - params.static_error) < 1e-12
    assert len(result["offset"]) == 2500


def test_cosim_refuses_garbled_cases(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.run([{"params": nominal(), "cycles": 300}], tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.run([{"params": "params.json", "n_value": 18.37, "cycles": 300}], tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.run([{"params": {"fref": 1e8}, "n_value": 18.37, "cycles": 300}], tmp_path)


def test_bench_expected_answers():
    params = nominal()
    centres = logic.vmid_frequencies(params)
    assert centres[0] < centres[7]
    assert logic.nearest_bands(params, centres[3] + 1e6) == {3}
    middle = 0.5 * (centres[3] + centres[4])
    assert logic.nearest_bands(params, middle) == {3, 4}
    assert logic.nearest_bands(params, middle - 5e6) == {3}
    assert logic.ideal_gain(params, 18.6) == pytest.approx(64 / 18.6e8 / 1e-12)
    assert logic.ideal_gain(params, 18.6, scale=0.5) == pytest.approx(2 * 64 / 18.6e8 / 1e-12)
    assert logic.channel_frac(18.37) == 24248 and logic.channel_frac(19.0) == 0
    assert logic.held(18.999) and logic.held(18.993) and not logic.held(18.99) and not logic.held(19.0)


@pytest.mark.parametrize("bow", [1e-17, -1e-17])
def test_ideal_gain_fits_the_codes_in_use(bow):
    params = nominal()
    codes = np.arange(1024)
    params.dtc_delay = list(1e-12 * codes + bow * codes ** 2)
    gain = logic.ideal_gain(params, 18.6)

    # a line over codes 0 to M of a + k c^2 has the slope 1 ps + k M exactly
    top = logic.used_codes(gain) - 1
    assert 380 < top < 700
    assert gain == pytest.approx(64 / 18.6e8 / (1e-12 + bow * top), rel=2e-5)
    whole = 64 / 18.6e8 / (1e-12 + bow * 1023)
    assert (gain > whole) == (bow > 0)
    assert abs(gain / whole - 1) > 0.003


def test_ideal_gain_garbled_curve():
    params = nominal()
    params.dtc_delay = params.dtc_delay[:512]
    with pytest.raises(ValueError):
        logic.ideal_gain(params, 18.6)
    params = nominal()
    params.dtc_delay = [-value for value in params.dtc_delay]
    with pytest.raises(ValueError):
        logic.ideal_gain(params, 18.6)
    params = nominal()
    params.dtc_delay = [float("nan")] + list(params.dtc_delay[1:])
    with pytest.raises(ValueError):
        logic.ideal_gain(params, 18.6)


def test_bench_parameter_sets(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    for corner in logic.CORNERS:
        measured = nominal()
        measured.run = f"measured at {corner}"
        measured.to_json(folder / f"model_params_{corner}.json")
    sets = logic.parameter_sets(folder)
    assert set(sets) == set(logic.CORNERS)
    assert sets["ss"].run == "measured at ss"

    # a garbled or missing set fails
    (folder / "model_params_ff.json").write_text("{ not json")
    with pytest.raises(ParamsError):
        logic.parameter_sets(folder)
    (folder / "model_params_ff.json").write_text(json.dumps({"fref": 1e8}))
    with pytest.raises(ParamsError):
        logic.parameter_sets(folder)
    (folder / "model_params_ff.json").unlink()
    with pytest.raises(FileNotFoundError):
        logic.parameter_sets(folder)


def test_reset_test_sees_unknown_outputs(tmp_path):
    unknown, failures, _ = logic.reset_test(tmp_path)
    assert unknown == 0 and failures == 0
    unknown, failures, _ = logic.reset_test(tmp_path, defines=["UNKNOWN_CAL_FAILED"])
    assert unknown == 1


def threshold_checks():
    bench = logic.Bench({corner: nominal() for corner in logic.CORNERS})
    bench.hold_threshold()
    return {case["name"]: (case, check) for case, check in zip(bench.cases, bench.checks)}


def drift_result(before, after, lock=1000, cycles=4000, locked=True):
    gain = np.full(cycles, before)
    gain[lock + logic.DRIFT_AFTER + 100:] = after
    flags = np.zeros(cycles, dtype=int)
    if locked:
        flags[lock:] = 1
    status = {"locked": locked, "state": "lock" if locked else "acquire", "restarts": 0}
    return {"status": status, "locked": flags, "gain": gain}


def test_hold_threshold_cases():
    checks = threshold_checks()
    assert len(checks) == 15
    case, up = checks["hold_threshold_tt_600_up"]
    _, down = checks["hold_threshold_tt_600_down"]
    _, held = checks["hold_threshold_tt_599_held"]
    assert logic.channel_frac(case["n_value"]) == 65536 - 600
    assert case["after_lock"][0]["set"]["dtc_gain_scale"] == pytest.approx(1.01)

    # a 1% larger DTC gain wants G 1% lower, and the other way round
    ideal = logic.ideal_gain(nominal(), case["n_value"])
    lower, higher = round(ideal / 1.01), round(ideal * 1.01)
    assert up(drift_result(round(ideal), lower)) == []
    assert down(drift_result(round(ideal), higher)) == []
    assert up(drift_result(round(ideal), higher)) and down(drift_result(round(ideal), lower))

    # the wanted word is the stepped curve's, whatever G was before the step
    assert up(drift_result(round(0.99 * ideal), lower)) == []
    assert up(drift_result(round(0.99 * ideal), round(0.99 * lower)))
    assert down(drift_result(round(1.01 * ideal), round(1.005 * higher)))
    assert down(drift_result(round(1.01 * ideal), round(1.003 * higher))) == []

    # a word that stays or moves half way fails, a held word that moves fails
    assert up(drift_result(round(ideal), round(ideal))) and up(drift_result(round(ideal), round(ideal / 1.005)))
    assert held(drift_result(30300, 30300)) == []
    assert held(drift_result(30300, 30299))
    assert up(drift_result(30300, 30000, locked=False))


def test_hold_threshold_manual_cases():
    checks = threshold_checks()
    case, check = checks["hold_threshold_ff_600_manual_low"]
    assert case["mode"] == 2
    start = dict((address, data) for address, data in case["setup"])[logic.OVERRIDE_GAIN]
    ideal = logic.ideal_gain(nominal(), case["n_value"])
    assert start == pytest.approx(0.97 * ideal, abs=1)

    def manual(final, highest=None):
        state = np.full(3000, 12)
        state[:100] = 2
        gain = np.full(3000, final)
        gain[200] = highest or final
        status = {"locked": True, "state": "manual", "gain": final}
        return {"status": status, "state": state, "gain": gain}

    assert check(manual(round(ideal))) == []
    assert check(manual(round(1.02 * ideal)))
    assert check(manual(round(ideal), highest=0xFFFF))
    unlocked = manual(round(ideal))
    unlocked["status"]["state"] = "lock"
    assert check(unlocked)
