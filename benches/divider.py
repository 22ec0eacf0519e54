"""Divider chain driven by the ring DCO"""

import sys

import numpy as np

from sievephase import dco
from sievephase import divider as measure
from sievephase import ngspice
from sievephase import waveform as wf
from sievephase.extras import extras_mode
from sievephase.waveform import MeasurementError

TARGETS_HZ = (4.0e9, 4.8e9)
FINE_MID = 128
START_HOLD = 0.5e-9
RESTART_HOLD = 0.5e-9
SETTLE_CYCLES = 4
START_CYCLES = 4
SWITCH_SETTLE = 3e-9
GUESS_LOW = 0.6e-9
GUESS_HIGH = 0.2e-9
COUNT_CYCLES = 40
POWER_WINDOW = "4.8 GHz"
FASTEST_WINDOW = "highest"
RESTART_POINTS = 16
RETRY_STEP = 0.7
STAGE_NODES = (("xdut.ckp", "xdut.ckn", "xdut.o1p", "xdut.o1n"),
               ("xdut.o1n", "xdut.o1p", "xdut.o2p", "xdut.o2n"),
               ("xdut.o2n", "xdut.o2p", "xdut.o3p", "xdut.o3n"))
SAVE = ["v(p0)", "v(p4)", "v(div8)", "v(fb)", "i(vdiv)", "v(xdut.ckp)", "v(xdut.ckn)",
        "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)",
        "v(xdut.o3p)", "v(xdut.o3n)"]


class Window:
    """One DCO code held for a while, with its counting span"""

    def __init__(self, label, coarse, fine, period, start, restart,
                 settle_cycles=SETTLE_CYCLES, count_cycles=COUNT_CYCLES):
        self.label = label
        self.coarse = coarse
        self.fine = fine
        self.period = period
        self.start = start
        self.restart = restart
        hold = (START_HOLD if start == 0.0 else RESTART_HOLD) if restart else 0.0
        self.release = start + hold if restart else None
        # A code jump or a restart moves the divider's delay for a few ns, since
        # the CML swings and the converter settle differently at the new rate;
        # counting through that drift would report a 7 or a 9 that is not a lost
        # or extra edge.
        if start == 0.0:
            settle_cycles += START_CYCLES
        self.settle = start + hold + SWITCH_SETTLE + settle_cycles * period
        self.stop = self.settle + count_cycles * period


def centred(input_edges, output_edges):
    """Output edges moved by one constant so that they fall midway between input edges.

    The chain delay is fixed, so moving every output edge alike cannot hide a
    lost or extra edge, yet an output edge that lands within a step of an
    input edge would be counted on either side of it at random.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.ndim != 1 or input_edges.size < 3 or not np.all(np.diff(input_edges) > 0):
        raise MeasurementError("garbled input edges")
    if output_edges.ndim != 1 or not np.all(np.isfinite(output_edges)):
        raise MeasurementError("garbled output edges")
    inside = output_edges[(output_edges > input_edges[0]) & (output_edges < input_edges[-1])]
    if inside.size == 0:
        return output_edges
    before = np.searchsorted(input_edges, inside) - 1
    spans = input_edges[before + 1] - input_edges[before]
    phase = float(np.median((inside - input_edges[before]) / spans))
    period = float(np.median(np.diff(input_edges)))
    return output_edges + (0.5 - phase) * period


def near_code(period_low, period_high, target):
    """Band at mid fine code whose planned period is nearest the target's"""
    codes = [(coarse, FINE_MID) for coarse in range(dco.COARSE_MAX + 1)]
    periods = dco.plan_periods(period_low, period_high, codes)
    best = int(np.argmin([abs(p - 1.0 / target) for p in periods]))
    return codes[best], periods[best]


def schedule(entries):
    """Windows back to back; the first one of a run always starts from reset"""
    windows = []
    at = 0.0
    for label, (coarse, fine), period, restart in entries:
        window = Window(label, coarse, fine, period, at, restart or at == 0.0)
        windows.append(window)
        at = window.stop
    return windows


def run_chain(corner, name, windows, low_bias=False, shorter=False):
    """Raw vectors of one chain run, and whether it and later runs start the bias low and
    take the shorter largest step"""
    step = min(measure.LONGEST_STEP, min(w.period for w in windows) / measure.STEPS_PER_PERIOD)
    stop = float("%.6g" % windows[-1].stop)
    resets = [(w.start, w.release) for w in windows if w.restart]

    # Start a run at the shorter step where an earlier run of the corner stalled at the
    # longer one, since at ff -40 C both chain runs stall there and the full-step try
    # only adds CPU.
    if shorter:
        raw = measure.run_chain(corner, name + "_retry", windows, resets, RETRY_STEP * step, stop,
                                SAVE, low_bias)
        return raw, low_bias, True
    try:
        raw = measure.run_chain(corner, name, windows, resets, step, stop, SAVE, low_bias)
        return raw, low_bias, False
    except ngspice.SimulationError as error:
        if measure.no_operating_point(error) and not low_bias:
            ngspice.progress("%s found no operating point, so it and the later runs start the "
                             "bias near its low-current levels" % name)
            return run_chain(corner, name + "_low", windows, True)
        if measure.no_operating_point(error) or "timestep too small" not in str(error).lower():
            raise

        # rerun with a shorter largest step, which moves the time points off the one that stalled
        ngspice.progress("%s stopped (timestep too small), so it and the later runs take a %.3g ps "
                         "largest step" % (name, RETRY_STEP * step * 1e12))
        raw = measure.run_chain(corner, name + "_retry", windows, resets, RETRY_STEP * step, stop,
                                SAVE, low_bias)
        return raw, low_bias, True


def spread_at(corner, code, low_bias, name="divider_restart"):
    """Restart spread from the one-run deck, or from the two transients where that deck fails"""
    try:
        return measure.retimed_spread(corner, code, points=RESTART_POINTS, name=name)
    except ngspice.SimulationError as error:
        # Fall back to the two plain transients, whose deck holds no XSPICE bridge. The one-run
        # deck is not retried from the low bias levels, because there its restart delays scattered
        # over 1.7 ns at ff -40 C with high passives against 0.2 ns from the two transients.
        ngspice.progress("restart spread: the one-run deck failed (%s), so the held run and "
                         "the release run measure it" % str(error).splitlines()[0])
        return measure.restart_spread(corner, points=RESTART_POINTS, code=code, low_bias=low_bias)


def stage_delays(raw, window):
    """t_CKQ, input period and half-period margin of each DIV2 in the window"""
    t = raw["time"]
    rows = []
    for clock_plus, clock_minus, out_plus, out_minus in STAGE_NODES:
        delay, period = measure.stage_delay(
            t, raw["v(%s)" % clock_plus], raw["v(%s)" % clock_minus],
            raw["v(%s)" % out_plus], raw["v(%s)" % out_minus], window.settle, window.stop)
        rows.append((delay, period, measure.half_period_margin(delay, period)))
    for stage, (delay, period, margin) in enumerate(rows, 1):
        ngspice.progress("%s window: DIV2 %d t_CKQ %.1f ps against T_in/2 %.1f ps, margin %.1f %%"
                         % (window.label, stage, delay * 1e12, period * 0.5e12, margin * 100))
    return rows


def judge(corner, windows, raw, extras=False):
    """Wrong counts, measured periods, and with extras the power and restart count of the 4.8 GHz window"""
    vdd = corner.vdd
    t = raw["time"]
    inputs = measure.clean_rising(t, raw["v(p0)"], vdd / 2, 0.1 * vdd)
    div8 = measure.clean_rising(t, raw["v(div8)"], vdd / 2, 0.1 * vdd)
    fb = measure.clean_rising(t, raw["v(fb)"], vdd / 2, 0.1 * vdd)
    errors = 0
    periods = []
    restart = None
    power = None
    delays = {}
    for window in windows:
        freq = wf.frequency(inputs[(inputs >= window.settle) & (inputs < window.stop)])
        periods.append(1.0 / freq)
        inside = inputs[(inputs >= window.start) & (inputs < window.stop)]
        wrong8 = measure.count_errors(inputs, centred(inside, div8), 8, window.settle, window.stop)
        wrong16 = measure.count_errors(inputs, centred(inside, fb), 16, window.settle, window.stop)
        errors += wrong8 + wrong16
        ngspice.progress("%s: code %d/%d, %.3f GHz, %d wrong div8 and %d wrong fb counts"
                         % (window.label, window.coarse, window.fine, freq / 1e9, wrong8, wrong16))
        if not extras:
            continue
        if window.label in (POWER_WINDOW, FASTEST_WINDOW):
            delays[window.label] = stage_delays(raw, window)
        if window.label == POWER_WINDOW:
            restart = measure.restart_edges(inputs, fb, window.release)
            inside = (t >= window.settle) & (t <= window.stop)
            span = t[inside]
            drawn = -raw["i(vdiv)"][inside]
            current = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(span)) / (span[-1] - span[0])
            power = vdd * current * 1e3
            first = fb[fb > window.release][0]
            lag = first - inputs[inputs < first][-1]
            ngspice.progress("divider power %.3f mW at %.3f GHz, fb after %d input edges, "
                             "%.1f ps behind the last of them" % (power, freq / 1e9, restart, lag * 1e12))
    return errors, periods, power, restart, delays


def main(extras=False):
    corner = ngspice.Corner.from_env()
    ngspice.progress("divider chain%s at %s, %.3f V, %g C, wire x%g"
                     % (" extras" if extras else "", corner.name, corner.vdd, corner.temp,
                        corner.params["wire"]))

    # run the code ends first, then the codes that they point to
    ends = schedule([("lowest", (0, 0), GUESS_LOW, True),
                     ("highest", (dco.COARSE_MAX, dco.FINE_MAX), GUESS_HIGH, False)])
    raw, low_bias, shorter = run_chain(corner, "divider_ends", ends)
    errors, periods, _, _, delays = judge(corner, ends, raw, extras)
    entries = []
    for target in TARGETS_HZ:
        code, period = near_code(periods[0], periods[1], target)
        label = "%.1f GHz" % (target / 1e9)
        entries.append((label, code, period, label == POWER_WINDOW))
    targets = schedule(entries)
    raw, low_bias, shorter = run_chain(corner, "divider_targets", targets, low_bias, shorter)
    more, measured, power, restart, more_delays = judge(corner, targets, raw, extras)
    errors += more

    # stop here in CI, since no row judges the figures below
    if not extras:
        ngspice.emit("count_errors", errors)
        return
    at = [w.label for w in targets].index(POWER_WINDOW)
    restart_code = (targets[at].coarse, targets[at].fine)
    restart_period = measured[at]
    delays.update(more_delays)
    if power is None or set(delays) != {POWER_WINDOW, FASTEST_WINDOW}:
        raise MeasurementError("no %s or %s window was run" % (POWER_WINDOW, FASTEST_WINDOW))

    # least half-period margin over stages and both windows
    margin, label, stage = measure.least_margin(
        {label: [row[2] for row in rows] for label, rows in delays.items()})
    ngspice.progress("least t_CKQ margin %.1f %% in DIV2 %d, %s window; tckq figures "
                     "from the %s window" % (margin * 100, stage, label, POWER_WINDOW))

    # restart at the 4.8 GHz window's code
    # The DCO's own search for its nearest code still stops at ff -40 C, so the
    # code that the counts ran, within about 1 % of 4.8 GHz, serves here. The
    # releases are timed from ph0 in one run, which needs no held run to find
    # the edges first and covers the period with the same 16 points.
    near = dco.NearestCode(restart_code[0], restart_code[1], 1.0 / restart_period, float("nan"))
    spread = spread_at(corner, near, low_bias)

    ngspice.emit("power_mw", power)
    ngspice.emit("restart_edges", restart)
    for stage, (delay, _, _) in enumerate(delays[POWER_WINDOW], 1):
        ngspice.emit("tckq%d_ps" % stage, delay * 1e12)
    ngspice.emit("tckq_margin_pct", margin * 100)
    ngspice.emit("restart_spread_ps", spread["spread"] * 1e12)
    ngspice.emit("restart_mean_ps", spread["mean"] * 1e12)


if __name__ == "__main__":
    try:
        main(extras_mode(sys.argv[1:]))
    except (ngspice.SimulationError, MeasurementError, dco.DcoError) as exc:
        print("divider: %s" % exc, file=sys.stderr)
        sys.exit(1)
