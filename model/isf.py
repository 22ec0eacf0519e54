"""Impulse sensitivity of the ring from charge kicks"""

import numpy as np

from .parameters import Isf, ParameterError

# Periods after a kick that are left out while the amplitude settles
SETTLE_PERIODS = 2
LEAST_QUIET = 2
# The ring's bias is still settling after its start, so its period drifts slowly through
# the record; a polynomial in the edge number takes up that drift.
DRIFT_DEGREE = 6


def checked_edges(edges):
    """Consecutive like edges of one node, with no missing or extra edge"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)):
        raise ParameterError("the edge list is short or garbled")
    periods = np.diff(edges)
    median = np.median(periods)
    if median <= 0 or np.any(np.abs(periods / median - 1) > 0.2):
        raise ParameterError("an edge is missing, extra or out of order")
    return edges


def kick_shifts(edges, kick_times, settle=SETTLE_PERIODS):
    """Shift d_k of the edges caused by each kick, with the free period T.

    Solves t_i = t_0 + i T + sum_p c_p u_i^p + sum over kicks k before edge i
    of d_k by least squares, with u the edge number scaled to [-1/2, 1/2] and
    p from 2 to DRIFT_DEGREE, leaving out the edges within `settle` periods
    after each kick. A positive d_k means that the kick delayed the edges that
    follow.
    """
    edges = checked_edges(edges)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0 or not np.all(np.isfinite(kick_times)):
        raise ParameterError("kick times are missing or garbled")
    if np.any(np.diff(kick_times) <= 0):
        raise ParameterError("kick times do not rise")
    period = np.median(np.diff(edges))
    if kick_times[0] < edges[0] + period or kick_times[-1] > edges[-1] - (settle + LEAST_QUIET) * period:
        raise ParameterError("a kick lies outside the edges' record")

    index = np.arange(edges.size)
    after = edges[:, None] > kick_times[None, :]
    # leave out edges close after a kick
    since = edges[:, None] - kick_times[None, :]
    near = np.any((since > 0) & (since < settle * period), axis=1)
    segment = after.sum(axis=1)
    counts = np.array([np.count_nonzero(~near & (segment == k)) for k in range(kick_times.size + 1)])
    if np.any(counts < LEAST_QUIET):
        raise ParameterError("kicks lie too close together to settle between them")

    scaled = (index - index.mean()) / (index[-1] - index[0])
    drift = [scaled ** power for power in range(2, DRIFT_DEGREE + 1)]
    design = np.column_stack([np.ones(edges.size), index] + drift + [after.astype(float)])[~near]
    solution, *_ = np.linalg.lstsq(design, edges[~near], rcond=None)
    return solution[DRIFT_DEGREE + 1:], float(solution[1])


def kick_phases(edges, kick_times, period):
    """Instant of each kick in the node's cycle, x = 2 pi (t - last rising edge) / T, in [0, 2 pi)"""
    edges = checked_edges(edges)
    before = np.searchsorted(edges, kick_times) - 1
    if np.any(before < 0):
        raise ParameterError("a kick precedes the first edge")
    return np.mod(2 * np.pi * (np.asarray(kick_times) - edges[before]) / period, 2 * np.pi)


def extract(edges, kick_times, charges, nodes):
    """ISF of a node as timing shift per charge, dt/dq, over the cycle x"""
    charges = np.asarray(charges, dtype=float)
    shifts, period = kick_shifts(edges, kick_times)
    if charges.shape != shifts.shape or np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise ParameterError("one non-zero charge is needed for each kick")
    x = kick_phases(edges, kick_times, period)
    order = np.argsort(x)
    x = x[order]
    if np.any(np.diff(x) <= 0):
        raise ParameterError("two kicks fall on the same instant of the cycle")
    return Isf(x=x, shift_per_charge=(shifts / charges)[order], period_s=period, nodes=nodes)


def gamma(isf, charge_swing):
    """Normalised ISF Gamma(x) = -2 pi / T * q_max * dt/dq, in the form Hajimiri and Lee give"""
    return -2 * np.pi / isf.period_s * charge_swing * isf.shift_per_charge
