import numpy as np
import pytest

from sievephase.agreement import step_agreement
from sievephase.waveform import MeasurementError

PS = 1e-12


def decay(start, mean, rate, cycles):
    return mean + (start - mean) * rate ** np.arange(cycles)


def test_identical_shapes_with_other_means_agree():
    transistor = decay(25 * PS, -7.5 * PS, 0.7, 40)
    model = decay(32.5 * PS, 0.0, 0.7, 40)
    result = step_agreement(transistor, model, 20, 30, 30)
    assert result.error_pct < 0.01
    assert result.step == pytest.approx(32.5 * PS, rel=1e-3)


def test_known_difference_over_the_step():
    transistor = np.array([20.0, 10.0, 4.0, 0.0, 0.0, 0.0, 0.0]) * PS
    model = np.array([20.0, 14.0, 4.0, 0.0, 0.0, 0.0, 0.0]) * PS
    # 4 ps at cycle 1 over a 20 ps step
    result = step_agreement(transistor, model, 4, 3, 3)
    assert result.error_pct == pytest.approx(20.0)
    assert result.worst_cycle == 1


def test_difference_after_the_judged_cycles_is_not_counted():
    transistor = np.array([20.0, 10.0, 5.0, 0.0, 0.0, 0.0, 0.0, 0.0]) * PS
    model = np.array([20.0, 10.0, 5.0, 0.0, 9.0, 0.0, 0.0, 0.0]) * PS
    assert step_agreement(transistor, model, 4, 5, 5).error_pct == pytest.approx(0.0)


def test_worst_is_found_in_either_order():
    base = np.array([30.0, 15.0, 6.0, 2.0, 0.0, 0.0, 0.0, 0.0]) * PS
    early = base.copy()
    early[1] += 6 * PS
    late = base.copy()
    late[3] += 3 * PS
    both = base.copy()
    both[1] += 6 * PS
    both[3] += 3 * PS
    reverse = base.copy()
    reverse[1] += 3 * PS
    reverse[3] += 6 * PS
    assert step_agreement(base, both, 5, 5, 5).error_pct == pytest.approx(20.0)
    assert step_agreement(base, reverse, 5, 5, 5).worst_cycle == 3
    assert step_agreement(base, reverse, 5, 5, 5).error_pct == pytest.approx(20.0)


def test_negative_step_gives_a_positive_share():
    transistor = np.array([-20.0, -10.0, 0.0, 0.0, 0.0]) * PS
    model = np.array([-20.0, -6.0, 0.0, 0.0, 0.0]) * PS
    assert step_agreement(transistor, model, 3, 2, 2).error_pct == pytest.approx(20.0)


def test_short_or_missing_input_fails():
    good = decay(25 * PS, 0.0, 0.5, 10)
    with pytest.raises(MeasurementError):
        step_agreement(good, good[:3], 5, 6, 6)
    broken = good.copy()
    broken[2] = np.nan
    with pytest.raises(MeasurementError):
        step_agreement(good, broken, 5, 6, 6)
    with pytest.raises(MeasurementError):
        step_agreement(good, good, 5, 10, 6)
    with pytest.raises(MeasurementError):
        step_agreement(np.zeros(10), good, 5, 6, 6)
