"""Time-domain runs of the loop around the shipped logic"""

from dataclasses import asdict

import numpy as np

from sievephase.cosim import Settings

from .harness import LoopCosimPorts, run_job
from .parameters import FINE_MAX, BandTable, ParameterError, Tdc
from .plant import DIVIDE

PRESET_FINE = 128
PRESET_BAND = 32
RESET_CYCLES = 4


def single_band(frequency_hz, fine_gain_hz, band=PRESET_BAND, fine=PRESET_FINE, temperature=25.0):
    """A one-band table whose code `fine` gives frequency_hz with slope fine_gain_hz.

    With f = 1 / (1/f_low - a fine/255), df/dfine = f^2 a / 255, so
    a = 255 K / f^2 and 1/f_low = 1/f + a fine/255.
    """
    a = FINE_MAX * fine_gain_hz / frequency_hz ** 2
    low = 1.0 / (1.0 / frequency_hz + a * fine / FINE_MAX)
    high = 1.0 / (1.0 / low - a)
    if not high > low > 0:
        raise ParameterError("no band gives %.4g Hz with %.4g Hz per code" % (frequency_hz, fine_gain_hz))
    return BandTable(bands=[band], temperatures=[temperature], low=[[low]], high=[[high]])


def case(plant_description, ref_hz, settings, start_error_s, cycles, reset_cycles=RESET_CYCLES):
    """One harness case as the simulator's side reads it"""
    if not isinstance(settings, Settings):
        raise ParameterError("a case needs Settings")
    return {"plant": plant_description, "ref_hz": float(ref_hz), "settings": asdict(settings),
            "start_error_s": float(start_error_s), "cycles": int(cycles),
            "reset_cycles": int(reset_cycles)}


def step_response(dco_gain_hz, tdc_lsb_s, tdc_centre_s, gains, start_error_s, ref_hz, workdir,
                  cycles=120, lock_window=16):
    """Per-cycle phase error of the model from loop closing, for a phase step.

    The DCO sits exactly on 16 x ref_hz at its preset code with the given fine
    gain, the TDC has the given LSB and centre, and the shipped loop logic
    runs in Icarus with the given register gains (a loopgain.Gains or a
    tuple kp_mant, kp_shift, ki_mant, ki_shift). Reset is released a quarter
    period after a ref edge, and the first fb edge after it lags ref by
    start_error_s. Returns a dict of arrays: ref_s, error_s, code, fine, lock.
    """
    if hasattr(gains, "kp_mant"):
        gains = (gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift)
    settings = Settings(*[int(g) for g in gains], lock_window, PRESET_BAND, PRESET_FINE)
    band = single_band(DIVIDE * ref_hz, dco_gain_hz)
    tdc = Tdc(lsb_s=tdc_lsb_s, span_s=15 * tdc_lsb_s, centre_s=tdc_centre_s)
    description = {"bands": band.to_dict(), "bands_temperature": None, "tdc": asdict(tdc),
                   "switch_hits": None, "restart": None, "temperature": band.temperatures[0]}
    job = {"cases": [case(description, ref_hz, settings, start_error_s, cycles)]}
    result = run_job(job, workdir, LoopCosimPorts(settings))[0]
    return {key: np.asarray(result[key]) for key in ("ref_s", "error_s", "code", "fine", "lock")}
