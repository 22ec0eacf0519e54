"""Cold start of the whole controller over the divider's restart spread"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sievephase.ngspice import progress

from . import controller
from .parameters import ParameterError

RESET_CYCLES = 4
START_CYCLES = 1600
HELD_CYCLES = 20


@dataclass
class ColdStart:
    """Lock times from reset release, one for each restart delay, at one reference"""

    ref_hz: float
    delays_s: list = field(default_factory=list)
    lock_s: list = field(default_factory=list)
    ordered: list = field(default_factory=list)
    run_s: float = 0.0
    codes: list = field(default_factory=list)
    registers: list = field(default_factory=list)

    @property
    def locked(self):
        return all(t is not None for t in self.lock_s) and all(self.ordered)

    @property
    def worst_s(self):
        """Worst lock time, or the run's length (a lower bound) where a start failed.

        A start fails when it never locks, or when lock rises before the
        calibration and learning ended or with cal_fail raised, which is a
        lock on the uncalibrated gains.
        """
        if not self.lock_s:
            raise ParameterError("no cold start was run")
        return max(t if t is not None and ordered else self.run_s
                   for t, ordered in zip(self.lock_s, self.ordered))


def spread_indices(delays):
    """Every measured restart delay, earliest first, so that both ends and the middle are run"""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 3:
        raise ParameterError("the restart spread holds %d delays, fewer than its ends and middle"
                             % delays.size)
    return [int(i) for i in np.argsort(delays, kind="stable")]


def lock_codes(record):
    """Band and fine code on the first ref cycle after the last release that reads lock high"""
    _, cycle = controller.last_release(record)
    lock = controller.column(record, "lock")[cycle:]
    if lock.size == 0 or not np.any(lock == 1):
        return None
    first = cycle + int(np.argmax(lock == 1))
    return (int(controller.column(record, "coarse")[first]),
            int(controller.column(record, "fine")[first]))


def register_reads(record, names):
    """The last value read from each named register, or ParameterError for one not read"""
    reads = record.get("reads") or {}
    missing = [name for name in names if not reads.get(name)]
    if missing:
        raise ParameterError("the run read no %s" % ", ".join(missing))
    return {name: int(reads[name][-1]) for name in names}


def cold_start(parameters, ref_hz, workdir, reads=(), writes=()):
    """Run the controller from reset at ref_hz once for each delay of the restart spread.

    Every divider restart of a run takes the same delay. reads lists
    (name, address) pairs of registers that each run reads once its lock has
    held. writes are write steps made after the reset, during the bias wait. Returns a ColdStart whose worst_s is the worst time from the
    release of rst_n to the rise of lock, with the codes at lock and the
    register reads of each run.
    """
    description, filled = controller.plant_description(parameters)
    if filled:
        progress("cold start: bands %d to %d not run on transistors take a straight-line fit "
                 "of the period over the band number (%d bands)" % (min(filled), max(filled),
                                                                    len(filled)))
    delays = parameters.restart.delays_s
    cases = []
    for index in spread_indices(delays):
        steps = [{"op": "reset", "cycles": RESET_CYCLES}] + list(writes)
        steps += [{"op": "run", "cycles": START_CYCLES, "until": "lock", "after": HELD_CYCLES}]
        steps += [{"op": "read", "name": name, "address": int(address)} for name, address in reads]
        cases.append(controller.case("restart_%02d" % index, description, ref_hz, steps, [index]))
    records = controller.run_cases(cases, Path(workdir) / ("cold_start_%.0f" % (ref_hz / 1e6)))

    result = ColdStart(ref_hz=float(ref_hz), run_s=START_CYCLES / float(ref_hz))
    for job, record in zip(cases, records):
        index = job["restart_indices"][0]
        took = controller.lock_time(record)
        ordered = controller.lock_order(record) and not controller.rises(record, "cal_fail")
        result.delays_s.append(float(delays[index]))
        result.lock_s.append(took)
        result.ordered.append(ordered)
        result.codes.append(lock_codes(record))
        result.registers.append(register_reads(record, [name for name, _ in reads]))
        progress("cold start at %.0f MHz, restart delay %.1f ps: %s, band %d fine %d%s"
                 % (ref_hz / 1e6, delays[index] * 1e12,
                    "lock %.3f us after release" % (took * 1e6) if took is not None
                    else "no lock in %.2f us" % (result.run_s * 1e6),
                    controller.column(record, "coarse")[-1], controller.column(record, "fine")[-1],
                    "" if ordered else ", lock before calibration and learning ended, or cal_fail"))
    return result
