"""Gains of the shipped controller for the loop bench's plant"""

import json
from pathlib import Path

import numpy as np
import pytest

from benches import loop_calibration as calibration
from model import controller
from model.parameters import BandTable
from sievephase import dco, loopgain

CASES = Path(__file__).resolve().parent / "cases"

# Register page of the calibrated pairs at its addresses
PAGE_ADDRESSES = dict(zip(calibration.PAGE, range(0x14, 0x20)))


def plant_code(target=4.8e9):
    """A code search result taken from the typical test plant around target"""
    data = json.loads((CASES / "controller_plants.json").read_text())["plants"][0]
    bands = data["bands"]
    table = BandTable(bands["bands"], bands["temperatures"], bands["low"], bands["high"])
    holding = [b for b in table.bands if table.ends(b, 25.0)[0] <= target <= table.ends(b, 25.0)[1]]
    band = holding[len(holding) // 2]
    low, high = table.ends(band, 25.0)
    fine = int(round(255 * (1 / low - 1 / target) / (1 / low - 1 / high)))
    near = list(range(band - 2, band + 3))
    span = (table.ends(63, 25.0)[1], table.ends(0, 25.0)[1], table.ends(63, 25.0)[0])
    code = dco.NearestCode(band, fine, table.frequency(band, fine, 25.0),
                           table.fine_gain(band, fine, 25.0), 0, near,
                           np.array([table.ends(b, 25.0) for b in near]), span)
    fit = {"lsb": data["tdc"]["lsb_s"], "offset": data["tdc"]["centre_s"]}
    return code, fit


def test_lock_band_meets_the_measured_code_and_gain():
    low, high = calibration.lock_band_ends(4.8e9, 0.474e6, 99)
    band = BandTable([21], [-40.0], [[low]], [[high]])
    assert band.frequency(21, 99, -40.0) == pytest.approx(4.8e9, rel=1e-9)
    assert band.fine_gain(21, 99, -40.0) == pytest.approx(0.474e6, rel=1e-6)
    assert band.fine_gain(21, 99, -40.0) != pytest.approx(0.948e6, rel=0.2)


@pytest.mark.parametrize("frequency, gain, fine", [(4.8e9, 0.0, 99), (4.8e9, -1e6, 99),
                                                   (float("nan"), 1e6, 99), (4.8e9, 1e6, 256),
                                                   (4.8e9, 1e12, 99)])
def test_lock_band_refuses_a_garbled_measurement(frequency, gain, fine):
    with pytest.raises(calibration.CalibrationError):
        calibration.lock_band_ends(frequency, gain, fine)


def test_plant_bands_keep_the_measured_ones_and_fill_the_rest():
    code, _ = plant_code()
    table, filled = calibration.plant_bands(code, 25.0)
    measured = set(code.bands) | {63}
    assert sorted(filled) == [b for b in range(64) if b not in measured]
    assert table.frequency(code.coarse, code.fine, 25.0) == pytest.approx(code.frequency, rel=1e-9)
    assert table.fine_gain(code.coarse, code.fine, 25.0) == pytest.approx(code.gain, rel=1e-6)
    assert table.ends(63, 25.0) == pytest.approx((code.span[2], code.span[0]))
    neighbour = code.bands[0]
    assert table.ends(neighbour, 25.0) == pytest.approx(tuple(code.table[0]))


def test_plant_bands_need_the_band_table():
    code, _ = plant_code()
    code.table = None
    with pytest.raises(calibration.CalibrationError):
        calibration.plant_bands(code, 25.0)


def test_steps_read_every_register_of_the_page():
    reads = [s for s in calibration.steps() if s["op"] == "read"]
    assert [(s["name"], s["address"]) for s in reads] == list(PAGE_ADDRESSES.items())


def test_steps_refuse_a_controller_without_the_page():
    registers = {k: v for k, v in controller.REGISTERS.items() if k != "CAL_KI_MANT"}
    with pytest.raises(calibration.CalibrationError, match="CAL_KI_MANT"):
        calibration.steps(registers)


def test_read_gains_from_the_page():
    values = dict(zip(calibration.PAGE, (44, 7, 58, 12, 36, 6, 37, 10, 0x2d, 0x04, 85, 84)))
    record = {"reads": {name: [0, value] for name, value in values.items()}}
    gains, page = calibration.read_gains(record)
    assert gains == {"kp_mant": 44, "kp_shift": 7, "ki_mant": 58, "ki_shift": 12}
    assert page["ratio"] == pytest.approx(0x42d / 1024)
    assert (page["acquire_kp_mant"], page["step_up"], page["step_down"]) == (36, 85, 84)


def test_read_gains_fails_on_a_register_not_read():
    record = {"reads": {name: [1] for name in calibration.PAGE if name != "CAL_KI_SHIFT"}}
    with pytest.raises(calibration.CalibrationError, match="CAL_KI_SHIFT"):
        calibration.read_gains(record)


def test_read_gains_fails_on_a_garbled_read():
    record = {"reads": {name: [1] for name in calibration.PAGE}}
    record["reads"]["RATIO_LOW"] = [256]
    with pytest.raises(calibration.CalibrationError, match="RATIO_LOW"):
        calibration.read_gains(record)


def test_gains_give_the_response_of_the_design_gains():
    # the ff_cold plant of a loop run, whose design gains gave 7.97 MHz and 60.2 degrees
    loop = loopgain.Loop(0.474e6, 3.065e-12, 300e6, 16)
    gains = calibration.gains(loop, {"kp_mant": 15, "kp_shift": 4, "ki_mant": 5, "ki_shift": 7})
    assert gains.response.bandwidth_hz == pytest.approx(7.97e6, abs=0.05e6)
    assert gains.response.margin_deg == pytest.approx(60.2, abs=0.2)
    doubled = calibration.gains(loop, {"kp_mant": 15, "kp_shift": 3, "ki_mant": 5, "ki_shift": 6})
    assert doubled.response.bandwidth_hz > 1.5 * gains.response.bandwidth_hz
    with pytest.raises(calibration.CalibrationError):
        calibration.gains(loop, {"kp_mant": 15, "kp_shift": 4, "ki_mant": 5})


def test_controller_sets_gains_for_the_plant(tmp_path):
    code, fit = plant_code()
    loop = loopgain.Loop(code.gain, fit["lsb"], 300e6, 16)
    gains = calibration.controller_gains(code, fit, 150e-12, 25.0, loop, tmp_path)
    print("gains kp %d/2^%d ki %d/2^%d, %.2f MHz, %.1f deg"
          % (gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift,
             gains.response.bandwidth_hz / 1e6, gains.response.margin_deg))
    # the operating pair, not the acquisition pair of about twice the bandwidth
    assert 6.4e6 < gains.response.bandwidth_hz < 9.6e6
    assert gains.response.margin_deg > 55


def test_controller_that_cannot_lock_fails(tmp_path):
    # a reference the plant cannot reach: 16 times it lies above band 63
    code, fit = plant_code()
    loop = loopgain.Loop(code.gain, fit["lsb"], 600e6, 16)
    with pytest.raises(calibration.CalibrationError):
        calibration.controller_gains(code, fit, 150e-12, 25.0, loop, tmp_path)
