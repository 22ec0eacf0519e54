import math
from pathlib import Path

import pytest

from model import loop
from model.parameters import ParameterError, Parameters
from sievephase import loopgain

CASE = Path(__file__).parent / "cases" / "model_parameters.json"


def fake(bandwidth, margin):
    return loop.Case("x", 1e6, 4e-12, 300e6, None, bandwidth, margin)


def test_known_loop_bandwidth_and_margin():
    # proportional loop without delay, K = 0.5: -3 dB at acos(0.75) / 2 pi of the reference
    unit = 16 * 300e6 ** 2 * 4e-12
    result = loopgain.response(loopgain.Loop(unit, 4e-12, delay_cycles=0.0), 0.5, 0.0)
    assert result.bandwidth_hz == pytest.approx(math.acos(0.75) / (2 * math.pi) * 300e6, rel=1e-4)
    assert result.margin_deg == pytest.approx(90 - math.degrees(math.asin(0.25)), abs=0.01)


def test_worst_bandwidth_either_side_and_order():
    low, high = fake(6.9e6, 60), fake(8.9e6, 60)
    # 8/6.9 = 1.159 lies farther than 8.9/8 = 1.1125
    assert loop.worst_bandwidth([low, high]) is low
    assert loop.worst_bandwidth([high, low]) is low
    higher = fake(9.5e6, 60)
    assert loop.worst_bandwidth([low, higher]) is higher
    assert loop.worst_bandwidth([higher, low]) is higher


def test_worst_margin_both_orders():
    a, b = fake(8e6, 57.0), fake(8e6, 61.0)
    assert loop.worst_margin([a, b]) is a
    assert loop.worst_margin([b, a]) is a
    with pytest.raises(ParameterError):
        loop.worst_margin([])


def test_calibrated_cases_from_the_committed_set():
    print("loop cases of the generated parameter set")
    parameters = Parameters.load(CASE)
    cases = loop.cases(parameters)
    assert len(cases) == 6
    at_lock = [c for c in cases if "fine %d" % parameters.point(4.8e9).fine in c.label]
    assert at_lock[0].bandwidth_hz == pytest.approx(8e6, rel=0.03)
    # gain rises with the fine code in a band, so the bandwidth does too
    ordered = [c for c in cases if c.label.startswith("4.80")]
    assert ordered[0].bandwidth_hz < ordered[1].bandwidth_hz < ordered[2].bandwidth_hz


def test_roaming_gain_keeps_the_measured_gain_at_the_lock_code():
    parameters = Parameters.load(CASE)
    point = parameters.point(4.8e9)
    gains = loop.roaming_gains(parameters.bands_temperature, point, 25.0)
    assert gains[point.fine] == pytest.approx(point.fine_gain_hz, rel=1e-12)
    assert gains[loop.ROAM_LOW] < gains[point.fine] < gains[loop.ROAM_HIGH]
