"""Model against transistor loop on a phase step"""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError


@dataclass
class Agreement:
    error_pct: float
    worst_cycle: int
    step: float
    transistor_mean: float
    model_mean: float


def settled_mean(errors, settled_from):
    """Mean of the errors from cycle settled_from to the end"""
    errors = np.asarray(errors, dtype=float)
    tail = errors[settled_from:]
    if tail.size == 0:
        raise MeasurementError("no settled cycles after cycle %d" % settled_from)
    return float(np.mean(tail))


def step_agreement(transistor, model, judged, transistor_settled, model_settled):
    """Largest model error over the judged cycles, as a share of the step.

    Both responses are per-cycle phase errors from the loop closing (cycle 0).
    Each has its own settled mean removed, which takes the TDC centre and the
    static offset out of the comparison. Cycles 0 to judged-1 (closing to the
    lock flag) are compared, and the largest difference is divided by the
    transistor step, its start less its settled mean.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if not (isinstance(judged, (int, np.integer)) and judged >= 2):
        raise MeasurementError("at least two judged cycles are needed, not %r" % (judged,))
    if transistor.size < judged or model.size < judged:
        raise MeasurementError("responses of %d and %d cycles are shorter than the %d judged"
                               % (transistor.size, model.size, judged))
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasurementError("a response holds a missing value")
    transistor_mean = settled_mean(transistor, transistor_settled)
    model_mean = settled_mean(model, model_settled)
    step = transistor[0] - transistor_mean
    if abs(step) < 1e-15:
        raise MeasurementError("the transistor step is zero, so no share can be formed")
    difference = (transistor[:judged] - transistor_mean) - (model[:judged] - model_mean)
    worst = int(np.argmax(np.abs(difference)))
    return Agreement(error_pct=float(100 * abs(difference[worst]) / abs(step)), worst_cycle=worst,
                     step=float(step), transistor_mean=transistor_mean, model_mean=model_mean)
