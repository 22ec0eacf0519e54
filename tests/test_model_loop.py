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
    # 6.9 MHz lies 1.1 MHz from 8 MHz, 8.9 MHz only 0.9 MHz
    assert loop.worst_bandwidth([low, high]) is low
    assert loop.worst_bandwidth([high, low]) is low
    higher = fake(9.5e6, 60)
    assert loop.worst_bandwidth([low, higher]) is higher
    assert loop.worst_bandwidth([higher, low]) is higher
    # 9.7 MHz leaves the 6.4 to 9.6 MHz window and 6.5 MHz does not, though 8/6.5 > 9.7/8
    inside, outside = fake(6.5e6, 60), fake(9.7e6, 60)
    assert loop.worst_bandwidth([inside, outside]) is outside
    assert loop.worst_bandwidth([outside, inside]) is outside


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


# Operating pair read back from the register page

def exact_page(kp=(41, 7), ki=(55, 12)):
    """Decoded page of an exact calibration, as model.controller.calibration_values gives it"""
    return {"kp_mant": kp[0], "kp_shift": kp[1], "ki_mant": ki[0], "ki_shift": ki[1],
            "kp": kp[0] / 2 ** kp[1], "ki": ki[0] / 2 ** ki[1]}


def table_for_plant_gain(ref_hz, fine, plant_gain=85 / 256):
    """A one-band table and the TDC LSB that give plant_gain at a fine code of the band"""
    from model.parameters import BandTable
    table = BandTable([40], [25.0], [[3.9e9]], [[4.3e9]])
    lsb = table.fine_gain(40, fine, 25.0) / (16 * ref_hz ** 2 * plant_gain)
    return table, lsb


@pytest.mark.parametrize("ref_hz, bandwidth", [(250e6, 7.0e6), (300e6, 8.4e6)])
def test_exact_calibration_gives_the_register_page_bandwidth(ref_hz, bandwidth):
    print("operating pair 41/2^7, 55/2^12 on a plant gain of 85/256 at %.0f MHz" % (ref_hz / 1e6))
    table, lsb = table_for_plant_gain(ref_hz, 128)
    low, lock, high = loop.shipped_cases("x", exact_page(), table, 40, 128, lsb, ref_hz, 25.0)
    assert lock.bandwidth_hz == pytest.approx(bandwidth, rel=0.01)
    assert lock.margin_deg == pytest.approx(60.5, abs=0.1)
    assert low.bandwidth_hz < lock.bandwidth_hz < high.bandwidth_hz
    assert "fine %d" % loop.ROAM_LOW in low.label and "fine %d" % loop.ROAM_HIGH in high.label
    # a doubled proportional mantissa moves the bandwidth far out of the row
    doubled = loop.shipped_cases("x", exact_page(kp=(82, 7)), table, 40, 128, lsb, ref_hz, 25.0)[1]
    assert doubled.bandwidth_hz > 1.9 * lock.bandwidth_hz


def test_register_gains_refuse_a_slip_and_a_missing_gain():
    assert loop.register_gains(exact_page()).kp == pytest.approx(41 / 128)
    slipped = dict(exact_page(), kp=41 / 64)
    with pytest.raises(ParameterError):
        loop.register_gains(slipped)
    slipped = dict(exact_page(), ki=55 / 2048)
    with pytest.raises(ParameterError):
        loop.register_gains(slipped)
    page = exact_page()
    del page["ki_shift"]
    with pytest.raises(ParameterError):
        loop.register_gains(page)
    with pytest.raises(ParameterError):
        loop.register_gains(exact_page(kp=(0, 7)))


def test_bandwidth_ends_both_orders():
    low, middle, high = fake(6.9e6, 60), fake(8.1e6, 60), fake(8.9e6, 60)
    assert loop.bandwidth_ends([low, middle, high]) == (low, high)
    assert loop.bandwidth_ends([high, middle, low]) == (low, high)
    with pytest.raises(ParameterError):
        loop.bandwidth_ends([])
