"""Start alignment, counts and lock prediction of the closed loop"""

import math

import numpy as np

from .waveform import MeasurementError, rising

CENTRE = 8
SPAN = 16


def sample_bus(time, bits, level, instants):
    """Integer value of a bus (bits[0] is the LSB) at each instant"""
    instants = np.asarray(instants, dtype=float)
    if len(bits) == 0:
        raise MeasurementError("empty bus")
    value = np.zeros(instants.size, dtype=int)
    for weight, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time):
            raise MeasurementError("bus bit %d differs in length from time" % weight)
        level_at = np.interp(instants, time, wave)
        value += (level_at > level).astype(int) << weight
    return value


def thermometer_codes(time, bits, level, instants):
    """Number of ones of a thermometer code at each instant"""
    if len(bits) == 0:
        raise MeasurementError("empty code")
    instants = np.asarray(instants, dtype=float)
    ones = np.zeros(instants.size, dtype=int)
    for index, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time):
            raise MeasurementError("code bit %d differs in length from time" % index)
        ones += (np.interp(instants, time, wave) > level).astype(int)
    return ones


def reference_delay(fb_edges, first_ref, period, target_error):
    """Shift of a reference edge at first_ref so that the first feedback edge
    after it lags the shifted edge by target_error; in [0, period)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    later = fb_edges[fb_edges > first_ref]
    if later.size == 0:
        raise MeasurementError("no feedback edge after %.4g s" % first_ref)
    wanted = later[0] - target_error
    return float((wanted - first_ref) % period)


def counts_match(ref_edges, fb_edges, period):
    """True when fb has exactly one edge per reference period over the reference edges"""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasurementError("too few reference edges to count")
    start = ref_edges[0] - period / 2
    stop = ref_edges[-1] + period / 2
    inside = fb_edges[(fb_edges >= start) & (fb_edges < stop)]
    return inside.size == ref_edges.size


def mean_power(time, supply_current, vdd, start):
    """Average power drawn from a supply source after start.

    ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("current holds NaN or infinity")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples after %.4g s" % start)
    t = time[inside]
    charge = np.trapezoid(current[inside], t)
    return -vdd * charge / (t[-1] - t[0])


def record_complete(time, flag, level, after, tstop, span):
    """True when a run reached span past the flag's first rise after `after`, or tstop.

    A run that ends itself a set time after its lock flag rises must still
    reach tstop when the flag never rises.
    """
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if time.size < 2 or time.shape != flag.shape:
        raise MeasurementError("time and flag differ in shape")
    if not (span > 0 and tstop > 0):
        raise MeasurementError("span and stop time must be positive")
    rises = rising(time, flag, level, after=after)
    needed = tstop if rises.size == 0 else min(tstop, rises[0] + span)
    return bool(time[-1] >= needed * (1 - 1e-6))


def predict_lock_cycles(loop, gains, start_error, lsb, window, limit=400):
    """Reference cycles from closing to the lock flag in the sampled loop.

    The loop of loopgain.Loop is run in time: the TDC quantises and saturates,
    the code acts after the loop's delay, and lock needs `window` codes in a
    row within +-2 of the centre, plus three cycles for the synchronisers.
    """
    if not (lsb > 0 and window > 0):
        raise MeasurementError("LSB and window must be positive")
    step = loop.plant_gain * lsb
    delay = int(math.ceil(loop.delay_cycles))
    error = start_error
    integral = 0.0
    pending = [0.0] * (delay + 1)
    applied = 0.0
    inside = 0
    for cycle in range(limit):
        code = min(max(int(round(error / lsb)) + CENTRE, 0), SPAN)
        offset = code - CENTRE
        inside = inside + 1 if abs(offset) <= 2 else 0
        if inside >= window:
            return cycle + 3
        integral += gains.ki * offset
        pending.append(integral + gains.kp * offset)
        applied = pending.pop(0)
        # a higher code shortens the fb period, which moves fb earlier
        error -= step * applied
    raise MeasurementError("no lock within %d cycles of the sampled loop" % limit)


def code_centre(errors, codes, centre=CENTRE):
    """Middle of a code in the loop, from the edge error and TDC code of each cycle.

    Each edge of the code lies halfway between the largest error with a lower
    code and the smallest error with this code or above (and likewise for
    the next code), so the loop's own cycles bracket the TDC's transitions.
    Returns the middle and the half-width of its uncertainty, in seconds.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if errors.ndim != 1 or errors.shape != codes.shape or errors.size == 0:
        raise MeasurementError("need one code for each edge error")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("edge errors hold NaN or infinity")
    edges = []
    for k in (centre, centre + 1):
        below = errors[codes < k]
        above = errors[codes >= k]
        if below.size == 0 or above.size == 0:
            raise MeasurementError("the loop's cycles do not cross into code %d" % k)
        low, high = below.max(), above.min()
        if low > high:
            raise MeasurementError("code %d starts before a lower code ends (%.3g > %.3g s)" % (k, low, high))
        edges.append((low, high))
    (low8, high8), (low9, high9) = edges
    return 0.25 * (low8 + high8 + low9 + high9), 0.25 * ((high8 - low8) + (high9 - low9))
