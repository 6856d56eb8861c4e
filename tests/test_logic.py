import json

import numpy as np
import pytest

from model import cosim
from model.cosim_bench import expected_code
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
    return {"status": status, "locked": flags, "trained": flags, "gain": gain, "product_checks": cycles,
            "product_error_count": 0, "product_errors": []}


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
        return {"status": status, "state": state, "gain": gain, "product_checks": 3000,
                "product_error_count": 0, "product_errors": []}

    assert check(manual(round(ideal))) == []
    assert check(manual(round(1.02 * ideal)))
    assert check(manual(round(ideal), highest=0xFFFF))
    unlocked = manual(round(ideal))
    unlocked["status"]["state"] = "lock"
    assert check(unlocked)


def test_expected_code_known_answers():
    # half a VCO period at G = 34840 is 272.19 codes, and the top of both words is 1023
    assert expected_code(32768, 34840, True) == 272
    assert expected_code(65535, 65535, True) == 1023
    assert expected_code(65535, 65535, False) == 0
    assert expected_code(1, 34840, True) == 0
    assert expected_code(24248, 2 * 34840, True) == (24248 * 69680) >> 22


def test_product_check():
    clean = {"product_checks": 500, "product_error_count": 0, "product_errors": []}
    assert logic.check_products(clean) == []
    wrong = {"product_checks": 500, "product_error_count": 2, "product_errors": [(40, 271, 272, 32768, 34840)]}
    assert "2 of 500" in logic.check_products(wrong)[0]
    assert logic.check_products({"product_checks": 0, "product_error_count": 0})
    assert logic.check_products({"product_checks": 500})
    assert logic.check_products({})


def flag_result(locked_at, trained_at, cycles=3000, falls=None):
    locked = np.zeros(cycles, dtype=int)
    trained = np.zeros(cycles, dtype=int)
    if locked_at is not None:
        locked[locked_at:] = 1
    if falls is not None:
        locked[falls:falls + 131] = 0
    if trained_at is not None:
        trained[trained_at:] = 1
    return {"locked": locked, "trained": trained}


def test_lock_flag_check():
    assert logic.check_lock_flag(flag_result(1500, 2050)) == []
    assert logic.check_lock_flag(flag_result(2050, 2050))
    assert logic.check_lock_flag(flag_result(2050, 2050), integer=True) == []
    assert logic.check_lock_flag(flag_result(2200, 2050), integer=True)
    assert logic.check_lock_flag(flag_result(1500, 2050, falls=1800))
    assert logic.check_lock_flag(flag_result(None, 2050))
    assert logic.check_lock_flag(flag_result(1500, None))


def new_checks():
    bench = logic.Bench({corner: nominal() for corner in logic.CORNERS})
    for builder in (bench.relock, bench.amp_chatter, bench.held_counts, bench.wide_windows, bench.falling_swing,
                    bench.gain_sign):
        builder()
    return {case["name"]: (case, check) for case, check in zip(bench.cases, bench.checks)}


def after_lock_result(lock=1000, falls=None, lost=False, restarts=0, cycles=4000, again=None):
    locked = np.zeros(cycles, dtype=int)
    locked[lock:] = 1
    if falls is not None:
        locked[falls:] = 0
    if again is not None:
        locked[again:] = 1
    final = bool(locked[-1])
    status = {"locked": final, "state": "lock" if final else "acquire", "restarts": restarts, "lock_lost": lost}
    return {"status": status, "locked": locked, "trained": locked.copy(), "product_checks": cycles,
            "product_error_count": 0, "product_errors": []}


def test_new_cases_cover_every_set():
    checks = new_checks()
    for prefix in ("relock", "amp_high_chatter", "falling_swing"):
        assert {name for name in checks if name.startswith(prefix)} == \
            {f"{prefix}_{corner}_{value}" for corner in logic.CORNERS
             for value in ([18.2] if prefix == "relock" else [18.37] if prefix == "amp_high_chatter" else ["18.6"])}
    assert len([name for name in checks if name.startswith("count_")]) == 12
    assert len([name for name in checks if name.startswith("wide_")]) == 6
    assert len([name for name in checks if name.startswith("gain_sign_")]) == 12
    case, _ = checks["gain_sign_ss_18.5_dtc_long"]
    assert logic.channel_frac(case["n_value"]) == 32768 and case["initial"]["dtc_gain_scale"] == 1.02


def test_wide_window_checks():
    checks = new_checks()
    _, seven = checks["wide_7_cycles_tt_18.37"]
    _, eight = checks["wide_8_cycles_tt_18.37"]
    start = 1000 + logic.WIDE_AFTER
    assert seven(after_lock_result()) == []
    assert seven(after_lock_result(falls=start + 140, lost=True, restarts=1, again=start + 2000))
    assert eight(after_lock_result(falls=start + 140, lost=True, restarts=1)) == []
    assert eight(after_lock_result())
    assert eight(after_lock_result(falls=start + 400, lost=True, restarts=1))


def test_held_count_checks():
    checks = new_checks()
    _, cold = checks["count_1150_cold_ff_18.37"]
    _, after = checks["count_1154_after_lock_ff_18.37"]
    start = 1000 + logic.HELD_AFTER
    never = after_lock_result(lock=4000, restarts=2)
    never["trained"][:] = 0
    assert cold(never) == []
    assert cold(after_lock_result(restarts=2))
    never["status"]["restarts"] = 0
    assert cold(never)
    assert after(after_lock_result(falls=start + 200, lost=True, restarts=1)) == []
    assert after(after_lock_result(falls=start + 200, lost=True, restarts=1, again=start + 1500))
    assert after(after_lock_result(falls=start + 200))
    assert after(after_lock_result())


def chatter_result(follow_lag):
    """Tail decisions every 20 cycles from cycle 120, each taken on amp_high follow_lag
    edges before the decision's edge."""
    cycles = 400
    rng = np.random.default_rng(3)
    edge = rng.integers(0, 2, cycles).astype(float)
    state = np.full(cycles, 4)
    state[100:200] = 3
    timer = np.full(cycles, 5)
    amp = np.zeros(cycles, dtype=int)
    amp[:] = 3
    for cycle in range(119, 200, 20):
        timer[cycle] = 0
        level = amp[cycle]
        if edge[cycle + 1 - follow_lag] == 1 and level:
            amp[cycle + 1:] = level - 1
        else:
            state[cycle + 1:200] = 4
            break
    return {"probes": {"state_now": state, "timer": timer, "amp_high_edge": edge}, "amp": amp}


def test_chatter_decisions(monkeypatch):
    checks = new_checks()
    _, check = checks["amp_high_chatter_tt_18.37"]
    monkeypatch.setattr(logic, "check_cold_start", lambda *args, **kwargs: [])
    assert check({**chatter_result(2), "product_checks": 400, "product_error_count": 0}) == []
    late = [reason for reason in check({**chatter_result(0), "product_checks": 400, "product_error_count": 0})]
    assert late and "two edges back" in late[0]
    quiet = chatter_result(2)
    quiet["probes"]["timer"][:] = 5
    assert check({**quiet, "product_checks": 400, "product_error_count": 0})
