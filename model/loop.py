"""Loop gain, bandwidth and margin over the output range"""

import math
from dataclasses import dataclass

import numpy as np

from sievephase import loopgain

from .parameters import FINE_MAX, ParameterError

TARGET_BANDWIDTH_HZ = 8e6
# Drift tracking keeps the fine code between 1/8 and 7/8 of its range
ROAM_LOW = FINE_MAX // 8
ROAM_HIGH = FINE_MAX - FINE_MAX // 8


@dataclass
class Case:
    """One loop as the controller runs it: measured gains and the register gains"""

    label: str
    fine_gain_hz: float
    tdc_lsb_s: float
    ref_hz: float
    gains: loopgain.Gains
    bandwidth_hz: float
    margin_deg: float


def plant(fine_gain_hz, tdc_lsb_s, ref_hz):
    """Kd = K_dco / (N f_ref^2 LSB), TDC LSB per reference cycle per fine LSB, with the code delay"""
    return loopgain.Loop(fine_gain_hz, tdc_lsb_s, ref_hz)


def calibrated(point, tdc_lsb_s):
    """Register gains that the controller sets after calibrating at an operating point"""
    return loopgain.design(plant(point.fine_gain_hz, tdc_lsb_s, point.ref_hz),
                           TARGET_BANDWIDTH_HZ)


def roaming_gains(table, point, temperature):
    """Fine gain over the codes the lock band uses, scaled to the gain measured at the lock code.

    K(c) = K_measured * g(c) / g(c_lock), with g the band table's slope
    f^2 (1/f_low - 1/f_high) / 255, at fine codes 1/8, the lock code and 7/8.
    """
    codes = (ROAM_LOW, point.fine, ROAM_HIGH)
    lock = table.fine_gain(point.coarse, point.fine, temperature)
    return {code: point.fine_gain_hz * table.fine_gain(point.coarse, code, temperature) / lock
            for code in codes}


def cases(parameters):
    """Each operating point with its calibrated gains, at each fine code the lock band uses"""
    out = []
    for point in parameters.points:
        gains = calibrated(point, parameters.tdc.lsb_s)
        table = (parameters.bands if point.coarse in parameters.bands.bands
                 else parameters.bands_temperature)
        for code, gain in roaming_gains(table, point, parameters.temperature).items():
            result = loopgain.response(plant(gain, parameters.tdc.lsb_s, point.ref_hz),
                                       gains.kp, gains.ki)
            out.append(Case("%.2f GHz, fine %d" % (point.target_hz / 1e9, code), gain,
                            parameters.tdc.lsb_s, point.ref_hz, gains, result.bandwidth_hz,
                            result.margin_deg))
    return out


def register_gains(values):
    """loopgain.Gains of the operating pair in a decoded register page.

    The page gives each gain both as mantissa and shift and as a value, and
    the two must agree, so that a slip in either is refused.
    """
    try:
        gains = loopgain.Gains(int(values["kp_mant"]), int(values["kp_shift"]),
                               int(values["ki_mant"]), int(values["ki_shift"]), None)
        kp, ki = float(values["kp"]), float(values["ki"])
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError("the register page lacks a gain: %s" % error) from error
    if not (math.isclose(kp, gains.kp, rel_tol=1e-9) and math.isclose(ki, gains.ki, rel_tol=1e-9)):
        raise ParameterError("kp %r and ki %r differ from %d/2^%d and %d/2^%d"
                             % (kp, ki, gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift))
    if gains.kp <= 0 or gains.ki < 0:
        raise ParameterError("the operating pair kp %d/2^%d ki %d/2^%d is not a loop"
                             % (gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift))
    return gains


def shipped_cases(label, values, table, band, fine, tdc_lsb_s, ref_hz, temperature):
    """The operating pair read back after a calibration, at fine codes 1/8, lock and 7/8 of the lock band.

    The fine gain is the band table's slope, which is the plant that the
    controller calibrated against.
    """
    gains = register_gains(values)
    out = []
    for code in (ROAM_LOW, fine, ROAM_HIGH):
        gain = table.fine_gain(band, code, temperature)
        result = loopgain.response(plant(gain, tdc_lsb_s, ref_hz), gains.kp, gains.ki)
        out.append(Case("%s, band %d fine %d" % (label, band, code), gain, tdc_lsb_s, ref_hz,
                        gains, result.bandwidth_hz, result.margin_deg))
    return out


def bandwidth_ends(cases):
    """The cases with the lowest and the highest bandwidth"""
    if not cases:
        raise ParameterError("no loop cases")
    return (min(cases, key=lambda c: c.bandwidth_hz), max(cases, key=lambda c: c.bandwidth_hz))


def worst_bandwidth(cases):
    """The case whose bandwidth lies farthest from 8 MHz either way, in hertz.

    The row's window is 8 MHz +- 1.6 MHz, so a distance in hertz picks the
    case nearest to leaving it. A ratio would pick 6.5 MHz over 9.7 MHz.
    """
    if not cases:
        raise ParameterError("no loop cases")
    return max(cases, key=lambda c: abs(c.bandwidth_hz - TARGET_BANDWIDTH_HZ))


def worst_margin(cases):
    if not cases:
        raise ParameterError("no loop cases")
    return min(cases, key=lambda c: c.margin_deg)


def closed_loop(fine_gain_hz, tdc_lsb_s, ref_hz, gains):
    """H(f) from ref to fb, for the noise shaping"""
    loop = plant(fine_gain_hz, tdc_lsb_s, ref_hz)
    return lambda f: loop.closed_loop(gains.kp, gains.ki, np.asarray(f, dtype=float))
