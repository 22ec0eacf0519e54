import numpy as np
import pytest

from model import limitcycle
from model.parameters import ParameterError

LSB = 4e-12


def pattern(values, count=300):
    values = np.asarray(values, dtype=float) * 1e-12
    return np.resize(values, count)


def codes_of(errors):
    """TDC codes of a record, code 8 centred on zero error"""
    return np.clip(np.floor(np.asarray(errors) / LSB + 8.5), 0, 16).astype(int)


def find(errors, **options):
    return limitcycle.find(errors, LSB, codes_of(errors), **options)


def test_period_of_a_repeating_pattern():
    print("finding the period of a 14-cycle pattern")
    errors = pattern([0, 2, 5, 3, 1, -1, -2, 5, 7, 6, -3, -5, -6, -3.6]) / 2 + 1e-14 * np.sin(np.arange(300))
    found = find(errors)
    assert found.repeats and found.period == 14
    assert found.peak_to_peak_s == pytest.approx(6.5e-12, abs=0.05e-12)


def test_shortest_period_wins():
    errors = pattern([3, -3])
    assert find(errors).period == 2


def test_a_record_without_a_code_change_is_no_cycle():
    # the error creeps by 0.6 ps in 300 cycles inside code 8, under the quarter-LSB tolerance
    errors = np.linspace(-0.3e-12, 0.3e-12, 300)
    found = find(errors)
    assert not found.repeats and found.period == 300 and found.mismatch_s == float("inf")


def test_errors_that_repeat_with_codes_that_do_not():
    errors = pattern([1.9, -1.9])
    codes = np.full(300, 8)
    codes[150] = 9
    assert not limitcycle.find(errors, LSB, codes).repeats


def test_slow_drift_is_no_short_period():
    # the error creeps by 0.05 LSB a cycle, so neighbours match but no window holds the excursion
    errors = np.resize(np.concatenate([np.linspace(0, 8e-12, 40), np.linspace(8e-12, 0, 40)]), 300)
    found = find(errors)
    assert not found.repeats


def test_best_period_either_order():
    # two candidates that both miss: the one with the smaller mismatch is kept
    rng = np.random.default_rng(3)
    base = pattern([0, 3, 0, -3, 1, 2, -1, -2, 4, 0, -4, 1, 5, -5, 2, -2, 3, -3, 0, 1, -1, 2, 3,
                    -2, 0, 4, -4, 1, 0, 2, -1, 3, 5], 330)
    noisy = base + rng.normal(0, 0.5e-12, base.size)
    found = find(noisy)
    assert not found.repeats
    scores = [max(limitcycle.mismatch(noisy, p), limitcycle.window_shortfall(noisy, p))
              for p in range(1, 31)]
    assert found.period == int(np.argmin(scores)) + 1
    reversed_found = find(noisy[::-1])
    scores = [max(limitcycle.mismatch(noisy[::-1], p), limitcycle.window_shortfall(noisy[::-1], p))
              for p in range(1, 31)]
    assert reversed_found.period == int(np.argmin(scores)) + 1


def test_peak_to_peak_with_the_largest_excursion_first_or_last():
    first = pattern([9, 0, 3, 0, 3, 0])
    last = pattern([0, 3, 0, 3, 0, 9])
    assert find(first).peak_to_peak_s == pytest.approx(9e-12)
    assert find(last).peak_to_peak_s == pytest.approx(9e-12)


def test_garbled_or_short_input_fails():
    for errors in ([1e-12] * 10, [np.nan] * 300, np.zeros((2, 150))):
        with pytest.raises(ParameterError):
            limitcycle.find(errors, LSB, np.full(np.shape(errors), 8))
    with pytest.raises(ParameterError):
        limitcycle.find(pattern([0, 1]), 0.0, np.full(300, 8))
    with pytest.raises(ParameterError):
        limitcycle.find(pattern([0, 1]), LSB, np.full(299, 8))
    with pytest.raises(ParameterError):
        limitcycle.find(pattern([0, 1]), LSB, np.full(300, 17))


def test_cover_of_a_rare_excursion_either_order():
    print("finding the window that always holds a rare excursion")
    errors = np.zeros(300)
    errors[[50, 170]] = 8e-12
    # the longest run without a spike is the 129 cycles after the second one
    assert limitcycle.cover(errors, LSB) == 130
    assert limitcycle.cover(errors[::-1], LSB) == 130
    assert limitcycle.cover(pattern([0, 2, 4, 3]), LSB) == 4


def test_cover_fails_on_garbled_input():
    with pytest.raises(ParameterError):
        limitcycle.cover([0.0, np.inf, 1.0], LSB)
