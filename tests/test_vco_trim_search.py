import pytest

from gincolt.measure import MeasurementError
from vco_measure import next_code, rule_code, start_code, start_guess

RATIOS = [0.27, 0.42, 0.70, 1.0]


def search(high_at, guess):
    high = {}
    while (code := next_code(high, guess)) is not None:
        high[code] = high_at(code)
    return rule_code(high), sorted(high)


def test_start_guess_from_the_swing_at_full_tail():
    assert start_guess(0.50, RATIOS, 0.55) == 3
    assert start_guess(0.67, RATIOS, 0.55) == 2
    assert start_guess(0.83, RATIOS, 0.55) == 1
    assert start_guess(2.50, RATIOS, 0.55) == 0
    # ratios given as swings give the same guess
    assert start_guess(0.83, [0.225, 0.346, 0.579, 0.827], 0.55) == 1


def test_start_guess_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        start_guess(0.8, [0.4, 0.3, 0.7, 1.0], 0.55)
    with pytest.raises(MeasurementError):
        start_guess(0.8, RATIOS[:3], 0.55)
    with pytest.raises(MeasurementError):
        start_guess(0.0, RATIOS, 0.55)
    with pytest.raises(MeasurementError):
        start_guess(0.8, RATIOS, float("nan"))


@pytest.mark.parametrize("final", range(4))
@pytest.mark.parametrize("guess", range(4))
def test_search_agrees_with_the_rule_from_any_guess(final, guess):
    def high_at(code):
        return code > final
    code, runs = search(high_at, guess)
    assert code == final == start_code(high_at)
    assert final in runs
    if final < 3:
        assert final + 1 in runs


def test_search_runs_two_codes_from_a_right_guess():
    assert search(lambda code: code > 1, 1) == (1, [1, 2])
    assert search(lambda code: code > 1, 2) == (1, [1, 2])
    assert search(lambda code: False, 3) == (3, [3])
    # high even at amp 0 leaves the rule at 0
    assert search(lambda code: True, 1) == (0, [0, 1])


def test_rule_code_waits_and_rejects_a_falling_high():
    assert rule_code({2: False}) is None
    assert rule_code({2: True}) is None
    assert rule_code({2: False, 3: True}) == 2
    assert rule_code({0: False, 1: True}) == 0
    with pytest.raises(MeasurementError):
        rule_code({1: True, 2: False})
    with pytest.raises(MeasurementError):
        rule_code({4: False})
    with pytest.raises(MeasurementError):
        next_code({}, 5)
