import numpy as np
import pytest

from benches import tdc as bench
from sievephase.tdc import MeasurementError


def test_widened_adds_one_reach_below_a_missing_first_code():
    print("coarse sweep of -64 to 64 ps with code 1 missing")
    coarse = np.arange(-64e-12, 64e-12 + 4e-12, 8e-12)
    more = bench.widened(coarse, low_found=False, high_found=True)
    assert more.min() == pytest.approx(-128e-12)
    assert more.max() == pytest.approx(-72e-12)
    assert more.size == 8
    assert np.all(np.diff(more) > 0)


def test_widened_adds_above_for_a_missing_last_code_and_both_sides_for_both():
    coarse = np.arange(-64e-12, 64e-12 + 4e-12, 8e-12)
    above = bench.widened(coarse, low_found=True, high_found=False)
    assert (above.min(), above.max()) == (pytest.approx(72e-12), pytest.approx(128e-12))
    both = bench.widened(coarse, low_found=False, high_found=False)
    assert both.size == 16 and both.min() < -64e-12 and both.max() > 64e-12


def test_widened_rejects_garbled_input_and_a_needless_call():
    coarse = np.arange(-64e-12, 64e-12 + 4e-12, 8e-12)
    with pytest.raises(MeasurementError):
        bench.widened(coarse, True, True)
    garbled = coarse.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        bench.widened(garbled, False, True)
    with pytest.raises(MeasurementError):
        bench.widened(coarse[:1], False, True)
