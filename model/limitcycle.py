"""Period and excursion of the locked limit cycle"""

import math
from dataclasses import dataclass

import numpy as np

from .parameters import ParameterError

LONGEST = 30
# A period repeats when every error recurs within a quarter TDC LSB, and every window of
# one period reaches the whole excursion within the same tolerance.
TOLERANCE_LSB = 0.25


@dataclass
class LimitCycle:
    period: int
    repeats: bool
    mismatch_s: float
    peak_to_peak_s: float


def checked(errors, least):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < least or not np.all(np.isfinite(errors)):
        raise ParameterError("need at least %d finite phase errors" % least)
    return errors


def mismatch(errors, period):
    """max |e[n + P] - e[n]| over the record"""
    return float(np.max(np.abs(errors[period:] - errors[:-period])))


def window_shortfall(errors, period):
    """How far the smallest peak-to-peak of any P-cycle window falls short of the whole record's"""
    whole = np.ptp(errors)
    windows = np.lib.stride_tricks.sliding_window_view(errors, period)
    return float(whole - np.min(np.ptp(windows, axis=1)))


def find(errors, lsb_s, codes, longest=LONGEST):
    """Shortest period P <= longest over which the phase error and the TDC code repeat.

    The TDC code is the loop's only feedback, so a record whose code never
    changes has no correction in it and shows a drift, not a cycle: its period
    is taken as longer than the record. With no period, the P with the
    smallest mismatch is returned with repeats False. The peak-to-peak is that
    of the whole record, which a repeating period covers within the tolerance.
    """
    errors = checked(errors, 3 * longest)
    codes = np.asarray(codes)
    if codes.shape != errors.shape or not np.all((codes >= 0) & (codes <= 16)):
        raise ParameterError("need one TDC code from 0 to 16 for each phase error")
    if not lsb_s > 0:
        raise ParameterError("LSB must be positive")
    whole = float(np.ptp(errors))
    if np.all(codes == codes[0]):
        return LimitCycle(errors.size, False, math.inf, whole)
    tolerance = TOLERANCE_LSB * lsb_s
    scores = []
    for period in range(1, longest + 1):
        score = max(mismatch(errors, period), window_shortfall(errors, period))
        if score <= tolerance and np.array_equal(codes[period:], codes[:-period]):
            return LimitCycle(period, True, score, whole)
        scores.append(score)
    best = int(np.argmin(scores)) + 1
    return LimitCycle(best, False, scores[best - 1], whole)


def cover(errors, lsb_s):
    """Shortest window W such that every W consecutive cycles reach the whole excursion.

    This is how long a run in lock must be to pass through the largest phase
    error, within a quarter LSB, wherever it starts. Found by bisection, since
    a longer window never falls further short.
    """
    errors = checked(errors, 3)
    if not lsb_s > 0:
        raise ParameterError("LSB must be positive")
    tolerance = TOLERANCE_LSB * lsb_s
    low, high = 1, errors.size
    if window_shortfall(errors, low) <= tolerance:
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if window_shortfall(errors, middle) <= tolerance:
            high = middle
        else:
            low = middle
    return high
