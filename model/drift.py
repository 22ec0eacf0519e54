"""Temperature ramp in lock with drift tracking"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sievephase.ngspice import progress

from . import controller
from .parameters import ParameterError

REF_HZ = 300e6
COLD = -40.0
HOT = 125.0
RAMP_S = 1e-3
RESET_CYCLES = 4
START_CYCLES = 1600
SETTLED_CYCLES = 50
TAIL_CYCLES = 200
RESTART_INDEX = 0


@dataclass
class Ramp:
    """Figures of one ramp, from the first lock to the end of the run"""

    lock_s: float
    peak_error_s: float
    lol_flags: int
    moves_up: int
    moves_down: int
    bands: tuple
    fine: tuple
    lock_kept: bool


def measure(record):
    """Peak phase error, lol rises and band moves from the first lock on"""
    took = controller.lock_time(record)
    if took is None:
        raise ParameterError("the controller did not lock before the ramp")
    lock = controller.column(record, "lock")
    first = int(np.argmax(lock == 1))
    coarse = controller.column(record, "coarse")[first:]
    fine = controller.column(record, "fine")[first:]
    steps = np.diff(coarse)
    lol = controller.column(record, "lol")[first:]
    return Ramp(lock_s=took, peak_error_s=controller.peak_error(record, first),
                lol_flags=controller.rises(record, "lol", first) + int(lol[0] == 1),
                moves_up=int(np.sum(steps > 0)), moves_down=int(np.sum(steps < 0)),
                bands=(int(coarse.min()), int(coarse.max())), fine=(int(fine.min()), int(fine.max())),
                lock_kept=bool(np.all(lock[first:] == 1)))


def temperature_ramp(parameters, workdir, ref_hz=REF_HZ):
    """Lock at 16 x ref_hz and -40 C, then ramp the plant to 125 C in 1 ms with drift tracking on.

    The operating pair for the reference is written after the reset. The plant interpolates the band table at its measured temperatures and
    adds the measured drift-switch hit at each band switch. Returns a Ramp.
    """
    if parameters.bands_temperature is None:
        raise ParameterError("the ramp needs the band table over temperature")
    temperatures = parameters.bands_temperature.temperatures
    if temperatures[0] > COLD or temperatures[-1] < HOT:
        raise ParameterError("the band table covers %.0f to %.0f C, not %.0f to %.0f C"
                             % (temperatures[0], temperatures[-1], COLD, HOT))
    description, _ = controller.plant_description(parameters)
    cycles = int(round(RAMP_S * ref_hz)) + TAIL_CYCLES
    steps = [{"op": "reset", "cycles": RESET_CYCLES}] + controller.operating_writes(ref_hz)
    steps += [{"op": "run", "cycles": START_CYCLES, "until": "lock", "after": SETTLED_CYCLES},
             {"op": "ramp", "points": [[0.0, COLD], [RAMP_S, HOT]]},
             {"op": "run", "cycles": cycles}]
    progress("temperature ramp: lock at %.2f GHz and %.0f C, then %.0f to %.0f C in %.1f ms "
             "(%d reference cycles at %.0f MHz)" % (16 * ref_hz / 1e9, COLD, COLD, HOT, RAMP_S * 1e3,
                                                    cycles, ref_hz / 1e6))
    job = controller.case("temperature_ramp", description, ref_hz, steps, [RESTART_INDEX],
                          temperature=COLD)
    record = controller.run_cases([job], Path(workdir) / "temperature_ramp")[0]
    ramp = measure(record)
    progress("temperature ramp: lock %.3f us after release, bands %d to %d (%d up, %d down), "
             "fine %d to %d, peak error %.2f ps, %d lol flags, lock kept %s"
             % (ramp.lock_s * 1e6, ramp.bands[0], ramp.bands[1], ramp.moves_up, ramp.moves_down,
                ramp.fine[0], ramp.fine[1], ramp.peak_error_s * 1e12, ramp.lol_flags,
                "yes" if ramp.lock_kept else "no"))
    return ramp
