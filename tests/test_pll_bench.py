import numpy as np
import pytest

from model import figures

import pll


def test_spur_frequency_of_the_spur_channel():
    # F = 64881, so the residue repeats every 65536 / 655 reference cycles
    assert figures.spur_frequency(18.99, 100e6) == pytest.approx(100e6 * 655 / 65536)
    assert figures.spur_frequency(18.01, 100e6) == pytest.approx(100e6 * 655 / 65536)
    assert figures.spur_frequency(18.5, 100e6) == pytest.approx(50e6)


def test_channel_band_takes_the_crossing_nearest_vmid_in_either_order():
    curves = {3: ([0.4, 1.3], [1.80e9, 1.86e9]), 4: ([0.4, 1.3], [1.83e9, 1.89e9])}
    band, vctrl = figures.channel_band(curves, 1.837e9, 0.85)
    assert band == 3 and vctrl == pytest.approx(0.4 + 0.9 * 37 / 60)
    swapped = {4: curves[4], 3: curves[3]}
    assert figures.channel_band(swapped, 1.837e9, 0.85)[0] == 3
    assert figures.channel_band(curves, 1.85e9, 0.85)[0] == 4
    assert figures.channel_band(swapped, 1.85e9, 0.85)[0] == 4


def test_channel_band_refuses_an_unreached_frequency():
    with pytest.raises(ValueError):
        figures.channel_band({0: ([0.4, 1.3], [1.70e9, 1.75e9])}, 1.837e9, 0.85)


def test_lock_runs_cover_every_channel_with_two_seeds_and_noise():
    cases = figures.lock_cases(params=None)
    assert {(case["n_value"], case["seed"]) for case in cases} == {
        (n_value, seed) for n_value in figures.LOCK_CHANNELS for seed in (1, 2)}
    assert all(case["noise"] for case in cases)
    assert min(figures.LOCK_CHANNELS) == 18.2 and {18.37, 18.998, 19.0} <= set(figures.LOCK_CHANNELS)
    drift = [case for case in figures.spur_cases(None) if case["name"] == "drift"][0]
    assert drift["after_lock"][0]["set"] == {"dtc_gain_scale": pytest.approx(1.01)}
    assert drift["cycles"] - drift["after_lock"][0]["cycles"] > 2 * figures.SPUR_RECORD


@pytest.mark.parametrize("settled, expected", [(25.0, 25.0), (30.0, 30.0), (30.5, None), (None, None)])
def test_lock_time_needs_ten_settled_microseconds(settled, expected):
    result = {"name": "case", "lock_time_us": settled, "offset": [0.0] * 4000}
    value, problem = figures.lock_time(result, 100e6)
    assert value == expected
    assert (problem is None) == (expected is not None)


def test_bench_needs_its_mode(capsys):
    import sys
    argv = sys.argv
    sys.argv = ["pll.py", "both"]
    try:
        assert pll.main() == 2
    finally:
        sys.argv = argv


def test_instances_take_their_ports_from_the_cell():
    import pll_blocks
    line = pll_blocks.instance("xcp", "charge_pump", {"en": "vdd", "iref": "ib_cp"})
    ports = pll_blocks.ports("charge_pump")
    assert line.split()[0] == "xcp" and line.split()[-1] == "charge_pump"
    nets = line.split()[1:-1]
    assert len(nets) == len(ports)
    assert nets[ports.index("vss")] == "0" and nets[ports.index("iref")] == "ib_cp"
    assert nets[ports.index("vctrl")] == "vctrl"


def test_a_missing_cell_fails():
    import pll_blocks
    with pytest.raises(FileNotFoundError):
        pll_blocks.ports("nokit_cell")


def test_best_gain_word_fits_only_the_codes_one_period_spans():
    from dataclasses import replace

    from model import loop as loop_model
    from model.params import nominal

    params = nominal()
    codes = np.arange(len(params.dtc_delay))
    # 1.1 ps up to code 600, then a bend past the span that must not count
    delay = np.where(codes <= 600, 1.1e-12 * codes, 1.1e-12 * 600 + 3e-12 * (codes - 600))
    params = replace(params, dtc_delay=list(delay))
    n_value = 18.99
    assert figures.best_gain_word(params, n_value) == loop_model.gain_word(n_value, 1.1e-12)
    halved = replace(params, dtc_delay=list(delay / 2))
    assert figures.best_gain_word(halved, n_value) == pytest.approx(2 * loop_model.gain_word(n_value, 1.1e-12), abs=1)


def test_best_gain_word_refuses_a_flat_curve():
    from dataclasses import replace

    from model.params import nominal

    params = replace(nominal(), dtc_delay=[0.0] * 1024)
    with pytest.raises(ValueError):
        figures.best_gain_word(params, 18.99)


def fake_edge_correlation(values, balance):
    # early leads below the trim balance and lags from it, so the means bracket zero there
    def correlation(params, fraction, gain, scale, trim, noise=False):
        assert noise and fraction == figures.HOLD_FRACTION
        return values[scale], (-0.5 if trim < balance else 0.5)
    return correlation


@pytest.mark.parametrize("long, short, errors", [(-0.3, 0.2, 0), (0.3, -0.2, 2), (-0.3, -0.2, 1), (0.4, 0.1, 1)])
def test_gain_sign_errors_counts_each_wrong_sign(monkeypatch, long, short, errors):
    from model import loop as loop_model
    from model.params import nominal

    values = {1.0: 0.0, figures.DRIFT: long, 2.0 - figures.DRIFT: short}
    monkeypatch.setattr(loop_model, "edge_correlation", fake_edge_correlation(values, 140))
    assert figures.gain_sign_errors(nominal(), lambda text: None) == errors


@pytest.mark.parametrize("balance", [90, 200])
def test_gain_sign_errors_finds_the_balance_on_either_side(monkeypatch, balance):
    from model import loop as loop_model
    from model.params import nominal

    notes = []
    values = {1.0: 0.0, figures.DRIFT: -0.3, 2.0 - figures.DRIFT: 0.2}
    monkeypatch.setattr(loop_model, "edge_correlation", fake_edge_correlation(values, balance))
    assert figures.gain_sign_errors(nominal(), notes.append) == 0
    assert f"trims {balance - 1} and {balance}" in notes[0] or f"trims {balance} and {balance - 1}" in notes[0]


def test_gain_sign_errors_fails_where_early_never_balances(monkeypatch):
    from model import loop as loop_model
    from model.params import nominal

    monkeypatch.setattr(loop_model, "edge_correlation",
                        lambda params, fraction, gain, scale, trim, noise=False: (0.0, 0.5))
    with pytest.raises(ValueError):
        figures.gain_sign_errors(nominal(), lambda text: None)
