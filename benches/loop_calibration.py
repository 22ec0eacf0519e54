"""Gains that the shipped controller sets for the loop bench's plant"""

from pathlib import Path

import numpy as np

from model import controller
from model.harness import HarnessError
from model.parameters import FINE_MAX, BandTable, ParameterError, Restart, Tdc
from sievephase import loopgain, ngspice

RESET_CYCLES = 4
START_CYCLES = 1600
HELD_CYCLES = 20
SPAN_LSB = 15
TOP_BAND = 63

# Register page of the calibrated pairs, by its names
PAGE = ("CAL_KP_MANT", "CAL_KP_SHIFT", "CAL_KI_MANT", "CAL_KI_SHIFT",
        "ACQ_KP_MANT", "ACQ_KP_SHIFT", "ACQ_KI_MANT", "ACQ_KI_SHIFT",
        "RATIO_LOW", "RATIO_HIGH", "STEP_UP", "STEP_DOWN")
GAIN_KEYS = ("kp_mant", "kp_shift", "ki_mant", "ki_shift")


class CalibrationError(RuntimeError):
    pass


def lock_band_ends(frequency, gain, fine):
    """Fine-end frequencies of the band whose period, linear in the fine code, meets a measured code.

    The period falls by gain / f^2 for each fine LSB at the code, so the
    band's two ends are 255 such steps apart, placed about the code.
    """
    if not (np.isfinite(frequency) and np.isfinite(gain) and frequency > 0 and gain > 0):
        raise CalibrationError("the lock band needs a positive frequency and fine gain")
    if not 0 <= fine <= FINE_MAX:
        raise CalibrationError("fine code %r is off the array" % (fine,))
    swing = FINE_MAX * gain / frequency ** 2
    low_period = 1 / frequency + swing * fine / FINE_MAX
    high_period = low_period - swing
    if high_period <= 0:
        raise CalibrationError("a fine gain of %.3g Hz cannot hold at %.4g Hz" % (gain, frequency))
    return 1 / low_period, 1 / high_period


def plant_bands(code, temperature):
    """Band table of the plant at one temperature, and the bands filled by the fit.

    The bands of the code search keep their measured fine ends, band 63 takes
    its ends from the code span, the lock band runs through the measured code
    and gain, and controller.complete_bands fills the rest from a straight
    line of period over band.
    """
    if code.bands is None or code.table is None or code.span is None:
        raise CalibrationError("the DCO code search kept no band table")
    table = np.asarray(code.table, dtype=float)
    if table.shape != (len(code.bands), 2):
        raise CalibrationError("the band table holds %s for %d bands" % (table.shape, len(code.bands)))
    low = {int(b): row[0] for b, row in zip(code.bands, table)}
    high = {int(b): row[1] for b, row in zip(code.bands, table)}

    # span frequencies are (63, 255), (0, 255) and (63, 0)
    if TOP_BAND not in low:
        low[TOP_BAND], high[TOP_BAND] = code.span[2], code.span[0]
    low[code.coarse], high[code.coarse] = lock_band_ends(code.frequency, code.gain, code.fine)

    bands = sorted(low)
    try:
        measured = BandTable(bands, [float(temperature)], [[low[b]] for b in bands],
                             [[high[b]] for b in bands])
        return controller.complete_bands(measured)
    except ParameterError as error:
        raise CalibrationError("no plant from the measured bands: %s" % error) from error


def plant(code, fit, restart_s, temperature, ref_hz):
    """JSON-ready controller plant of the bench's measurements, and the bands that the fit filled"""
    bands, filled = plant_bands(code, temperature)
    try:
        converter = Tdc(lsb_s=fit["lsb"], span_s=SPAN_LSB * fit["lsb"], centre_s=fit["offset"])
        # The bench measures no band-switch hit, so the plant switches bands without one.
        description = controller.ControllerPlant(
            bands, converter, ref_hz, controller.RESET_BAND, controller.RESET_FINE,
            switch_hits=(0.0, 0.0), restart=Restart([restart_s]), temperature=temperature).describe()
    except (ParameterError, KeyError) as error:
        raise CalibrationError("no plant from the measurements: %s" % error) from error
    return description, filled


def page(registers=None):
    """Addresses of the page, or CalibrationError where the controller lacks a register of it"""
    registers = controller.REGISTERS if registers is None else registers
    missing = [name for name in PAGE if name not in registers]
    if missing:
        raise CalibrationError("the controller has no register %s" % ", ".join(missing))
    return {name: registers[name] for name in PAGE}


def steps(registers=None):
    """Reset, run to operation, then read every register of the page"""
    out = [{"op": "reset", "cycles": RESET_CYCLES},
           {"op": "run", "cycles": START_CYCLES, "until": "lock", "after": HELD_CYCLES,
            "name": "operating"}]
    return out + [{"op": "read", "name": name, "address": address}
                  for name, address in page(registers).items()]


def read_gains(record):
    """Operating gains of a run's record, from the last read of every page register.

    controller.calibration_values turns the reads into gains; a register
    that was not read fails.
    """
    reads = {}
    for name in PAGE:
        values = record.get("reads", {}).get(name)
        if not values:
            raise CalibrationError("register %s was not read" % name)
        reads[name] = int(values[-1])
    try:
        values = controller.calibration_values(reads)
    except (KeyError, ValueError, HarnessError) as error:
        raise CalibrationError("the register page does not read back: %s" % error) from error
    return {key: int(values[key]) for key in GAIN_KEYS}, values


def check_operation(record):
    """Refuse a run that did not calibrate, learn and lock, or that lost lock before the reads"""
    reached = record.get("reads", {}).get("operating")
    if not reached or not reached[-1]:
        raise CalibrationError("the controller did not lock within %d cycles" % START_CYCLES)
    if not controller.lock_order(record):
        raise CalibrationError("lock rose before calibration and learning had ended")
    if controller.rises(record, "cal_fail"):
        raise CalibrationError("the controller raised cal_fail")
    lock = controller.column(record, "lock")
    first = int(np.argmax(lock == 1))
    if not np.all(lock[first:] == 1):
        raise CalibrationError("the lock flag fell before the gains were read")


def controller_gains(code, fit, restart_s, temperature, loop, workdir):
    """Run the shipped controller from reset around the plant and return its operating Gains"""
    description, filled = plant(code, fit, restart_s, temperature, loop.ref_hz)
    band = description["bands"]
    measured = [b for b in band["bands"] if b not in filled]
    ngspice.progress("controller plant: band %d through fine %d at %.4f GHz and %.3f MHz per LSB, "
                     "bands %s at their measured fine ends, the other %d bands from a straight "
                     "line of period over band, TDC LSB %.3f ps centred at %.2f ps, restart "
                     "delay %.1f ps, no band-switch hit"
                     % (code.coarse, code.fine, code.frequency / 1e9, code.gain / 1e6,
                        ", ".join(str(b) for b in measured if b != code.coarse), len(filled),
                        fit["lsb"] * 1e12, fit["offset"] * 1e12, restart_s * 1e12))
    case = controller.case("loop_plant", description, loop.ref_hz, steps(), [0], temperature)
    record = controller.run_cases([case], Path(workdir))[0]
    check_operation(record)
    values, page_values = read_gains(record)
    took = controller.lock_time(record)
    ngspice.progress("controller: lock %.3f us after release, band %d fine %d; register page: "
                     "operating pair kp %d/2^%d ki %d/2^%d, acquisition pair kp %d/2^%d ki %d/2^%d, "
                     "ratio %.4f, band steps %d up and %d down"
                     % (took * 1e6, controller.column(record, "coarse")[-1],
                        controller.column(record, "fine")[-1], values["kp_mant"],
                        values["kp_shift"], values["ki_mant"], values["ki_shift"],
                        page_values["acquire_kp_mant"], page_values["acquire_kp_shift"],
                        page_values["acquire_ki_mant"], page_values["acquire_ki_shift"],
                        page_values["ratio"], page_values["step_up"], page_values["step_down"]))
    return gains(loop, values)


def gains(loop, values):
    """Gains of a register set, with the response that they give on the loop's measured gain"""
    missing = [key for key in GAIN_KEYS if key not in values]
    if missing:
        raise CalibrationError("gains lack %s" % ", ".join(missing))
    kp = values["kp_mant"] * 2.0 ** -values["kp_shift"]
    ki = values["ki_mant"] * 2.0 ** -values["ki_shift"]
    return loopgain.Gains(values["kp_mant"], values["kp_shift"], values["ki_mant"],
                          values["ki_shift"], loopgain.response(loop, kp, ki))
