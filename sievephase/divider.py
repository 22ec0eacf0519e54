"""Divider measurements, searches and chain runs"""

import math

import numpy as np

from sievephase import dco
from sievephase import ngspice
from sievephase.waveform import MeasurementError
from sievephase.waveform import checked as _signal

# chain deck timing
EN_AT = 50e-12
EN_EDGE = 20e-12
RST_EDGE = 10e-12
CODE_AT = 0.1e-9
STEPS_PER_PERIOD = 30
LONGEST_STEP = 5e-12

# restart spread
RESTART_TARGET_HZ = 4.8e9
RESTART_LEAD = 4e-9
RESTART_PLAN = 1.05
RESTART_HOLD = 2e-9
RESTART_EDGES = 4
RESTART_WAIT = 1.5e-9
RESTART_TAIL = 0.1e-9
RESTART_SAVE = ["v(p0)", "v(rst)", "v(fb)"]
# one-run restart spread: XSPICE delays, the ph0 window after each request in periods, and
# the widest gap allowed between release phases in points
RETIME_DELAY = 1e-12
RETIME_PERIODS = 3
RETIME_GAP = 1.5


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times are garbled")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times do not rise")
    return edges


def clean_rising(t, v, level, hysteresis):
    """Rising crossings of level, each armed only after v fell below level - hysteresis.

    A ripple around the level that never leaves the hysteresis band gives no
    edge, so a stalled divider output is not counted as toggling.
    """
    if hysteresis < 0:
        raise MeasurementError("hysteresis must not be negative")
    t, v = _signal(t, v)
    edges = []
    armed = v[0] < level - hysteresis
    start = None
    for i in range(1, v.size):
        if armed and start is None and v[i - 1] <= level < v[i]:
            start = i
        if start is not None and v[i] > level + hysteresis:
            j = start
            edges.append(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))
            armed = False
            start = None
        elif start is not None and v[i] <= level:
            start = None
        if not armed and v[i] < level - hysteresis:
            armed = True
    return np.array(edges)


def period_counts(input_edges, output_edges, start, stop):
    """Input edges inside each whole output period that lies in [start, stop]"""
    input_edges = _edges(input_edges)
    output_edges = _edges(output_edges)
    inside = output_edges[(output_edges >= start) & (output_edges <= stop)]
    return [int(np.count_nonzero((input_edges >= a) & (input_edges < b)))
            for a, b in zip(inside[:-1], inside[1:])]


def count_errors(input_edges, output_edges, ratio, start, stop):
    """Wrong counts of a divide-by-ratio output over [start, stop].

    Each output period whose count of input edges is not ratio is one error.
    Input edges before the first or after the last output edge of the window
    that would fill a whole period are periods the output missed, and each of
    them is one error too, so a stopped output counts as failing throughout.
    """
    if ratio < 1 or stop <= start:
        raise MeasurementError("bad ratio or window")
    input_edges = _edges(input_edges)
    window = input_edges[(input_edges >= start) & (input_edges < stop)]
    if window.size < 2 * ratio:
        raise MeasurementError("%d input edges are too few for a divide-by-%d window"
                               % (window.size, ratio))
    output_edges = _edges(output_edges)
    inside = output_edges[(output_edges >= start) & (output_edges <= stop)]
    if inside.size == 0:
        return window.size // ratio
    errors = sum(1 for n in period_counts(input_edges, inside, start, stop) if n != ratio)

    # count missed periods in the open ends of the window
    leading = np.count_nonzero(window < inside[0])
    trailing = np.count_nonzero(window >= inside[-1])
    errors += max(0, -(-(leading - ratio) // ratio))
    errors += max(0, -(-(trailing - ratio) // ratio))
    return errors


def period_swings(t, v, edges):
    """Peak-to-peak of v inside each period between consecutive edges"""
    t, v = _signal(t, v)
    edges = np.asarray(edges, dtype=float)
    swings = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = v[(t >= a) & (t < b)]
        if inside.size < 2:
            raise MeasurementError("period from %.4g s holds too few points" % a)
        swings.append(float(inside.max() - inside.min()))
    return np.array(swings)


def divides(input_edges, output_edges, ratio, start, stop, least):
    """True when every output period in the window spans exactly ratio input edges"""
    if least < 1:
        raise MeasurementError("least must be at least one period")
    counts = period_counts(input_edges, output_edges, start, stop)
    if len(counts) < least:
        return False
    return count_errors(input_edges, output_edges, ratio, start, stop) == 0


def restart_edges(input_edges, output_edges, release):
    """Input edges after release up to the first output edge"""
    input_edges = _edges(input_edges)
    output_edges = _edges(output_edges)
    after = output_edges[output_edges > release]
    if after.size == 0:
        raise MeasurementError("no output edge after the release at %.4g s" % release)
    return int(np.count_nonzero((input_edges > release) & (input_edges < after[0])))


def search_highest(passes, low, high, resolution, steps):
    """Highest value in [low, high] for which passes() holds, by bisection.

    passes(low) must hold. The search stops after steps probes or once the
    bracket is narrower than resolution, whichever comes first, and fails if
    the bracket is still too wide then.
    """
    if not low < high or resolution <= 0:
        raise MeasurementError("bad search range")
    if not passes(low):
        raise MeasurementError("the start of the search at %g does not pass" % low)
    if passes(high):
        return high
    for _ in range(steps):
        if high - low <= resolution:
            return low
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    if high - low <= resolution:
        return low
    raise MeasurementError("search did not reach %g in %d steps" % (resolution, steps))


def search_lowest(passes, low, high, resolution, steps):
    """Lowest value in [low, high] for which passes() holds; passes(high) must hold"""
    if not low < high or resolution <= 0:
        raise MeasurementError("bad search range")
    if not passes(high):
        raise MeasurementError("the start of the search at %g does not pass" % high)
    if passes(low):
        return low
    for _ in range(steps):
        if high - low <= resolution:
            return high
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    if high - low <= resolution:
        return high
    raise MeasurementError("search did not reach %g in %d steps" % (resolution, steps))


def fit_level_shifter(ratios, delays):
    """tau_B and tau_LB from level-shifter delays t_pLS = ln2 (tau_B + tau_LB / K_LS)"""
    ratios = np.asarray(ratios, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if ratios.size < 2 or ratios.shape != delays.shape:
        raise MeasurementError("need two or more K_LS points with one delay each")
    if np.any(ratios <= 0) or not np.all(np.isfinite(delays)):
        raise MeasurementError("K_LS must be positive and delays finite")
    if np.unique(ratios).size < 2:
        raise MeasurementError("K_LS points must differ")
    slope, intercept = np.polyfit(1.0 / ratios, delays / math.log(2), 1)
    return intercept, slope


def shifter_ratios(tau_lb, tau_mos, tau_b, first, stages):
    """K_LS of each stage so that each t_CKQ is twice the one before it"""
    if min(tau_lb, tau_mos + tau_b) <= 0 or first <= 0 or stages < 1:
        raise MeasurementError("time constants and the first K_LS must be positive")
    ratios = [first]
    for _ in range(stages - 1):
        ratios.append(tau_lb / (tau_mos + tau_b + 2 * tau_lb / ratios[-1]))
    return ratios


# Stage delays

def differential_edges(t, plus, minus, start, stop, edge="rise"):
    """Zero crossings of plus - minus inside [start, stop].

    The hysteresis is a fifth of the signal's amplitude in the window, so
    that one threshold serves a rail-to-rail clock and a 0.15 V CML swing.
    """
    if edge not in ("rise", "fall"):
        raise MeasurementError("edge must be rise or fall")
    t, plus = _signal(t, plus)
    _, minus = _signal(t, minus)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("window from %.4g s to %.4g s holds too few points" % (start, stop))
    span = t[inside]
    difference = plus[inside] - minus[inside]
    amplitude = 0.5 * (difference.max() - difference.min())
    if amplitude <= 0:
        raise MeasurementError("differential signal is flat in the window")
    sign = 1.0 if edge == "rise" else -1.0
    return clean_rising(span, sign * difference, 0.0, 0.2 * amplitude)


def clock_to_output(clock_edges, output_edges):
    """Delay from each rising clock edge to the output transition that it causes.

    output_edges holds both transitions of a DIV2 output. Each transition is
    taken as caused by the latest clock edge before it, so exactly one clock
    edge must lie between two transitions; otherwise the stage does not
    divide by two, or its delay exceeds a clock period, and nothing is read.
    """
    clock_edges = _edges(clock_edges)
    output_edges = _edges(output_edges)
    caused = output_edges[output_edges > clock_edges[0]]
    if caused.size < 2:
        raise MeasurementError("fewer than two output transitions after the first clock edge")
    between = np.searchsorted(clock_edges, caused[1:]) - np.searchsorted(clock_edges, caused[:-1])
    if np.any(between != 1):
        raise MeasurementError("output does not toggle once per rising clock edge")
    last = clock_edges[np.searchsorted(clock_edges, caused) - 1]
    return caused - last


def half_period_margin(delay, input_period):
    """(T_in/2 - t_CKQ) / (T_in/2), the share of half the input period left over"""
    if input_period <= 0 or not np.isfinite(delay):
        raise MeasurementError("input period must be positive and the delay finite")
    half = 0.5 * input_period
    return (half - delay) / half


def least_margin(margins):
    """Smallest margin of a {window: [margin of each stage]} map, with its window and stage"""
    rows = [(float(value), label, stage)
            for label, values in margins.items() for stage, value in enumerate(values, 1)]
    if not rows or not all(np.isfinite(row[0]) for row in rows):
        raise MeasurementError("no margins, or a margin that is not finite")
    return min(rows)


def stage_delay(t, clock_plus, clock_minus, out_plus, out_minus, start, stop):
    """Largest clock-to-output delay of one DIV2 in [start, stop], and its input period"""
    clock = differential_edges(t, clock_plus, clock_minus, start, stop)
    rises = differential_edges(t, out_plus, out_minus, start, stop, "rise")
    falls = differential_edges(t, out_plus, out_minus, start, stop, "fall")
    if clock.size < 3:
        raise MeasurementError("fewer than three clock edges in the window")
    delays = clock_to_output(clock, np.sort(np.concatenate([rises, falls])))
    return float(delays.max()), float(np.median(np.diff(clock)))


# Restart spread

def release_instants(edges, points, cycles):
    """One release every cycles input periods, each 1/points of its period later than the last.

    Release k lies in the period that starts at edge (k + 1) * cycles, at
    k/points of that period's own length, so a slow drift of the clock
    does not bunch the phases. The period from edge 0 is left to a release
    that is not measured.
    """
    edges = _edges(edges)
    if points < 2 or cycles < 1:
        raise MeasurementError("bad point count or spacing")
    index = (np.arange(points) + 1) * cycles
    if index[-1] + 1 >= edges.size:
        raise MeasurementError("%d edges are too few for %d releases %d periods apart"
                               % (edges.size, points, cycles))
    start = edges[index]
    return start + np.arange(points) / points * (edges[index + 1] - start)


def release_delays(releases, asserts, output_edges):
    """Delay from each release to the first output edge after it.

    That edge must come before the reset is raised again, so a restart that
    gives no edge in its span fails instead of borrowing a later one.
    """
    releases = _edges(releases)
    asserts = np.asarray(asserts, dtype=float)
    if asserts.shape != releases.shape or not np.all(np.isfinite(asserts)):
        raise MeasurementError("one reset edge is needed for each release")
    if np.any(asserts <= releases) or np.any(asserts[:-1] > releases[1:]):
        raise MeasurementError("reset edges and releases do not alternate")
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.ndim != 1 or not np.all(np.isfinite(output_edges)):
        raise MeasurementError("edge times are garbled")
    delays = []
    for release, raised in zip(releases, asserts):
        after = output_edges[(output_edges > release) & (output_edges < raised)]
        if after.size == 0:
            raise MeasurementError("no output edge between the release at %.4g s and the "
                                   "next reset" % release)
        delays.append(after.min() - release)
    return np.array(delays)


def release_phases(releases, input_edges):
    """Phase of each release after the input edge before it, in periods"""
    releases = _edges(releases)
    input_edges = _edges(input_edges)
    index = np.searchsorted(input_edges, releases)
    if np.any(index < 1) or np.any(index >= input_edges.size):
        raise MeasurementError("a release lies outside the input edges")
    before = input_edges[index - 1]
    return (releases - before) / (input_edges[index] - before)


def spread_summary(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("need two or more finite delays")
    return float(delays.mean()), float(delays.max() - delays.min())


# Chain deck

def reset_source(resets, vdd):
    """Inverted reset for the kit inverter that drives rst, as the logic's output does.

    resets lists (raise, release) pairs; a raise at 0 means rst is high from the start.
    """
    points = [(0.0, 0.0)]
    for raised, release in resets:
        if raised > 0.0:
            points += [(raised, vdd), (raised + RST_EDGE, 0.0)]
        points += [(release, 0.0), (release + RST_EDGE, vdd)]
    return ["Vrstb rstb 0 pwl(%s)" % " ".join("%.12g %.6g" % p for p in points),
            "Xdrvr 0 vdd rstb rst INVx2_ASAP7_75t_R"]


def bias_nodeset(vdd, low_bias=False):
    """Start the operating point near the running bias.

    Without every core node set, the solver failed at ss -40 C or spent
    minutes in gmin and source stepping; a power-up run instead settles the
    starving voltage only after tens of nanoseconds. With low_bias the
    levels are those of the bias at about 14 uA of tail current (ff -40 C
    with resistors at 1.15), where the usual levels failed with doubled
    wiring and in the one-run restart deck.
    """
    starve, mirror, drop = (0.44, 0.42, 0.385) if low_bias else (0.5, 0.46, 0.4)
    return (".nodeset v(istarve)=%g v(xbias.vn)=0.3 v(xbias.vp)=%g v(xbias.vm)=%g "
            "v(xbias.xs)=0 v(xbias.src)=0.06" % (starve, vdd - drop, mirror))


def no_operating_point(error):
    """Whether a run stopped before its first time point, in the operating point"""
    return "transient op failed" in str(error).lower()


def chain_deck(corner, codes, resets, step, stop, reset_lines=None, solver=None, low_bias=False):
    """Bias, DCO, phase buffers with lane loads, detector tap and divider.

    codes lists dco.Window entries; every run solves its operating point at
    code 0 and steps to the first of them at CODE_AT at the earliest, since
    the operating point of the whole deck failed at ff -40 C with other codes
    at time zero. reset_lines, when given, drive rstb in place of the source
    that resets describes, solver names a linear solver option (klu), and
    low_bias picks the nodeset of bias_nodeset.
    """
    vdd = corner.vdd
    steps = [dco.Window(0, 0, 0.0, 0.0, 0.0)]
    steps += [dco.Window(w.coarse, w.fine, max(w.start, CODE_AT), w.settle, w.stop) for w in codes]
    coarse = " ".join("c%d" % k for k in range(dco.COARSE_BITS))
    fine = " ".join("f%d" % k for k in range(dco.FINE_BITS))
    rings = " ".join("r%d" % k for k in range(dco.PHASES))
    phases = " ".join("p%d" % k for k in range(dco.PHASES))
    lines = [
        '.include "%s"' % dco.LANES,
        "Vdco vdco 0 %g" % vdd,
        "Vdiv vdiv 0 %g" % vdd,
        "Vrest vdd 0 %g" % vdd,
        "Xbias it1 it2 it3 il1 il2 il3 istarve vdd 0 bias",
        "Xdco %s en istarve %s %s vdco 0 dco" % (rings, coarse, fine),
        "Xphases %s %s vdd 0 phases" % (rings, phases),
        "Xlanes %s vdd 0 lanes" % phases,
        "Xdcd p0 0 tap_dcd",
        "Xdut p0 p4 rst div8 fb it1 it2 it3 il1 il2 il3 vdiv 0 divider",
        "Ven en 0 pwl(0 0 %.6g 0 %.6g %g)" % (EN_AT, EN_AT + EN_EDGE, vdd),
    ]
    lines += reset_source(resets, vdd) if reset_lines is None else list(reset_lines)
    lines += dco.code_sources(steps, vdd)

    # wire loads of the nets joined here
    for net in ["it1", "it2", "it3", "il1", "il2", "il3", "en", "rst", "rstb"]:
        lines.append("C%s %s 0 {cwire*wire*cscale}" % (net, net))
    for k in range(dco.COARSE_BITS):
        lines.append("Cc%d c%d 0 {cwire*wire*cscale}" % (k, k))
    for k in range(dco.FINE_BITS):
        lines.append("Cf%d f%d 0 {cwire*wire*cscale}" % (k, k))
    lines += ["Cistarve istarve 0 {2f*wire*cscale}",
              "Cdiv8 div8 0 {2f*wire*cscale}",
              "Cfb fb 0 {2f*wire*cscale}",
              ".options method=trap itl1=2000 itl2=2000"]
    if solver is not None:
        lines.append(".options %s" % solver)
    lines += [bias_nodeset(vdd, low_bias),
              ".tran %.4g %.12g 0 %.4g" % (step, stop, step)]
    return "\n".join(lines)


def run_chain(corner, name, codes, resets, step, stop, save, low_bias=False):
    text = chain_deck(corner, codes, resets, step, stop, low_bias=low_bias)
    result = ngspice.run(corner, name, text, levels=("dco", "phases", "divider"),
                         save=save, tstop=stop)
    return result.raw


def read_restarts(raw, vdd, points):
    """Delays and release phases of the measured restarts of a run, with rst's edges.

    rst must fall once for the warm-up release and once for each point, and
    rise after each of them. Returns the delays and phases of the measured
    releases, and every time at which rst fell and rose.
    """
    t = raw["time"]
    inputs = clean_rising(t, raw["v(p0)"], vdd / 2, 0.1 * vdd)
    fb = clean_rising(t, raw["v(fb)"], vdd / 2, 0.1 * vdd)
    falls = clean_rising(t, -raw["v(rst)"], -vdd / 2, 0.1 * vdd)
    rises = clean_rising(t, raw["v(rst)"], vdd / 2, 0.1 * vdd)
    if falls.size != points + 1 or rises.size != points + 1:
        raise MeasurementError("rst fell %d and rose %d times, not %d"
                               % (falls.size, rises.size, points + 1))
    delays = release_delays(falls[1:], rises[1:], fb)
    phases = release_phases(falls[1:], inputs)
    return delays, phases, falls, rises


def restart_spread(corner, points=16, name="divider_restart", code=None, low_bias=False):
    """Delay from a divider release to the first fb edge, over the DCO phase at release.

    The DCO runs at the code nearest 4.8 GHz in the divider bench's deck, as
    dco.nearest_code finds it unless code gives a band, fine code and
    frequency already measured. A first run holds the divider in reset and
    records every ph0 edge. A second run, the same deck up to its first
    release, releases div_rst at points instants that step evenly over one
    DCO period, each after rst has been high for RESTART_HOLD, and raises it
    again once the first fb edge must have come; a first release before
    them is not measured. The delays run from each release (rst falling
    through vdd/2) to the first fb rising edge. low_bias goes to chain_deck.
    """
    if points < 2:
        raise MeasurementError("need two or more release points")
    vdd = corner.vdd
    if code is None:
        code = dco.nearest_code(corner, RESTART_TARGET_HZ)
    guess = 1.0 / code.frequency
    step = min(LONGEST_STEP, guess / STEPS_PER_PERIOD)
    ngspice.progress("restart spread: code %d/%d, %.3f GHz before the run"
                     % (code.coarse, code.fine, code.frequency / 1e9))
    window = [dco.Window(code.coarse, code.fine, CODE_AT, 0.0, 0.0)]

    # find every ph0 edge with rst held high
    # The second run is the same deck until its first release, so its edges
    # fall where these do; a period measured early and extrapolated left the
    # phases bunched at ss -40 C, where the ring still drifts by 0.02 %.
    busy = RESTART_HOLD + RESTART_EDGES * guess + RESTART_WAIT
    cycles = int(math.ceil(busy / guess)) + 1
    held = float("%.6g" % (RESTART_LEAD + ((points + 2) * cycles + 2) * guess * RESTART_PLAN))
    raw = run_chain(corner, name + "_held", window, [(0.0, 2 * held)], step, held, ["v(p0)"],
                    low_bias=low_bias)
    inputs = clean_rising(raw["time"], raw["v(p0)"], vdd / 2, 0.1 * vdd)
    settled = inputs[inputs >= RESTART_LEAD]
    if settled.size < 2:
        raise MeasurementError("no ph0 edges after %.3g s with rst held" % RESTART_LEAD)
    period = float(np.mean(np.diff(settled)))

    # release once per span, one point of the period later each time
    # A first release only warms up: after the long reset from power-up its
    # delay came about 50 ps later at ss -40 C than after the 2 ns holds, so
    # every measured release follows the same hold after a run.
    warm = float(settled[0])
    releases = release_instants(settled, points, cycles)
    busy = RESTART_HOLD + RESTART_EDGES * period + RESTART_WAIT
    if cycles * period < busy:
        raise MeasurementError("releases %d periods apart leave too little time" % cycles)
    raises = np.append(releases - RESTART_HOLD, releases[-1] + busy - RESTART_HOLD)
    stop = float("%.6g" % (raises[-1] + RESTART_TAIL))
    if stop > held:
        raise MeasurementError("the held run ended at %.4g s, before %.4g s" % (held, stop))
    resets = [(0.0, warm)] + list(zip(raises[:-1], releases)) + [(raises[-1], 2 * stop)]
    raw = run_chain(corner, name, window, resets, step, stop, RESTART_SAVE, low_bias=low_bias)
    delays, phases, _, _ = read_restarts(raw, vdd, points)
    mean, spread = spread_summary(delays)
    ngspice.progress("restart spread: %.3f GHz in the chain deck, %d releases %d periods "
                     "apart, release phases %.3f to %.3f, delays %.1f to %.1f ps"
                     % (1e-9 / period, points, cycles, phases.min(), phases.max(),
                        delays.min() * 1e12, delays.max() * 1e12))
    return {"delays": delays, "mean": mean, "spread": spread, "phases": phases,
            "period": period, "coarse": code.coarse, "fine": code.fine}


# Restart spread in one run

def retimed_requests(period, points, start, hold=RESTART_HOLD, edges=RESTART_EDGES,
                     wait=RESTART_WAIT, lag=0.0):
    """Request times and ph0 offsets of the raises of rst in a one-run restart spread.

    There are points + 2 raises. The first starts the hold of a warm-up
    release, the next points start the holds of the measured releases, and
    the last ends the last release. Raise j comes at the first or second
    rising ph0 edge after request j, delayed by its offset, so it lies less
    than three periods after the request. The offsets place measured release
    k, hold after its raise and lag after the ph0 edge's own offset,
    k/points of a period after a ph0 edge, as restart_spread places it. The
    spacing leaves the hold and then edges periods and wait after each
    release.
    """
    if points < 2 or not (period > 0 and hold > 0 and wait >= 0 and edges >= 1 and lag >= 0):
        raise MeasurementError("bad period, point count, hold, wait or lag for the restart spread")
    spacing = hold + (edges + RETIME_PERIODS) * period + wait
    requests = start + spacing * np.arange(points + 2)
    shares = np.mod(np.arange(points) / points - (hold + lag) / period, 1.0)
    offsets = np.concatenate([[0.0], shares * period, [0.0]])
    return requests, offsets


def retimed_reset(requests, offsets, hold, period, vdd, keep_trtol=True):
    """XSPICE lines that drive rstb, and rst through the kit inverter, from ph0's own edges.

    ph0 reaches the bridge only through a window of RETIME_PERIODS periods
    after each request, so that the bridge adds few time points. A window
    may open while ph0 is high, which looks like an edge, so a first flop
    arms on the first rising edge in the window and raise j comes on the
    second, offsets[j] later. Release j follows raise j by hold and lasts
    until raise j + 1. rst is high from the start, so the first raise
    changes nothing and the last one only ends the last release. ngspice
    lowers trtol from 7 to 1 when it meets A devices, which shortened the
    steps of the whole run and moved the ring's frequency by 0.2 %, so
    keep_trtol sets it back to 7.
    """
    requests = _edges(requests)
    offsets = np.asarray(offsets, dtype=float)
    if requests.size < 3 or offsets.shape != requests.shape:
        raise MeasurementError("one offset is needed for each of three or more requests")
    if not np.all(np.isfinite(offsets)) or np.any(offsets < 0) or not (hold > 0 and period > 0):
        raise MeasurementError("offsets must be finite and not negative, and the hold and "
                               "period positive")
    length = RETIME_PERIODS * period
    if np.any(np.diff(requests) <= length + 3 * RST_EDGE):
        raise MeasurementError("requests closer than a window of %d periods" % RETIME_PERIODS)
    count = requests.size
    tiny = RETIME_DELAY
    window = [(0.0, 0.0)]
    for at in requests:
        opened = at + 2 * RST_EDGE
        window += [(opened, 0.0), (opened + RST_EDGE, vdd), (opened + length, vdd),
                   (opened + length + RST_EDGE, 0.0)]
    lines = ["* rst raised and released on ph0 edges"]
    if keep_trtol:
        lines += [".control", "set xtrtol=7", ".endc"]
    lines += [
        "Vretime_window retime_window 0 pwl(%s)" % " ".join("%.12g %.6g" % p for p in window),
        "Bretime_gate retime_gated 0 v=v(p0)*v(retime_window)/%g" % vdd,
        ".model retime_adc adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g"
        % (vdd / 2, vdd / 2, tiny, tiny),
        ".model retime_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g"
        % (vdd, vdd / 2, RST_EDGE, RST_EDGE),
        ".model retime_arm d_dff clk_delay=%g set_delay=%g reset_delay=%g rise_delay=%g "
        "fall_delay=%g ic=0" % (tiny, tiny, tiny, tiny, tiny),
        ".model retime_hold d_buffer rise_delay=%.12g fall_delay=%.12g" % (hold, hold),
        ".model retime_gate d_and rise_delay=%g fall_delay=%g" % (tiny, tiny),
        ".model retime_any d_or rise_delay=%g fall_delay=%g" % (tiny, tiny),
    ]
    for j, offset in enumerate(offsets):
        lines.append(".model retime_flop%d d_dff clk_delay=%.12g set_delay=%g reset_delay=%g "
                     "rise_delay=%g fall_delay=%g ic=0" % (j, offset + tiny, tiny, tiny, tiny, tiny))
    for j, at in enumerate(requests):
        lines.append("Vretime_ask%d retime_ask%d 0 pwl(0 0 %.12g 0 %.12g %g)"
                     % (j, j, at, at + RST_EDGE, vdd))
    lines.append("Aretime_in [retime_gated %s] [retime_clock %s] retime_adc"
                 % (" ".join("retime_ask%d" % j for j in range(count)),
                    " ".join("retime_asked%d" % j for j in range(count))))
    for j in range(count):
        lines.append("Aretime_arm%d retime_asked%d retime_clock NULL NULL retime_armed%d NULL "
                     "retime_arm" % (j, j, j))
        lines.append("Aretime_flop%d retime_armed%d retime_clock NULL NULL retime_raise%d "
                     "retime_low%d retime_flop%d" % (j, j, j, j, j))
    for j in range(count - 1):
        lines.append("Aretime_hold%d retime_raise%d retime_release%d retime_hold" % (j, j, j))
        lines.append("Aretime_gate%d [retime_release%d retime_low%d] retime_open%d retime_gate"
                     % (j, j, j + 1, j))
    lines += [
        "Aretime_any [%s] retime_rstb retime_any"
        % " ".join("retime_open%d" % j for j in range(count - 1)),
        # Round the bridge's ramp with 1 kOhm and 4 fF (4 ps). The end of the bridge's ramp is
        # no breakpoint, so trap rang through it, and at ff_cold the run stopped with
        # 'timestep too small' at the bias core as a release began.
        "Aretime_dac [retime_rstb] [retime_driven] retime_dac",
        "Rretime retime_driven rstb 1k",
        "Cretime rstb 0 4f",
        "Xdrvr 0 vdd rstb rst INVx2_ASAP7_75t_R",
    ]
    return lines


def largest_phase_gap(phases):
    """Widest gap between release phases around the DCO cycle, in periods"""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasurementError("need two or more finite release phases")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("release phases must lie in [0, 1)")
    ordered = np.sort(phases)
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1))))


def retimed_spread(corner, code, points=8, name="restart_retimed", wait=RESTART_WAIT,
                   low_bias=False):
    """Restart spread as restart_spread measures it, from one run with rst timed by ph0.

    The held run is not needed, because each raise of rst waits for a rising
    ph0 edge and then for its own share of the period at code, and each
    release follows its raise by RESTART_HOLD. The release phases therefore
    step evenly over one period wherever the ring's edges fall. A first
    release only warms the chain up. wait is the time left after the last
    of RESTART_EDGES periods that follow each release, before the next
    hold. The run uses KLU, which took about a quarter less CPU on this deck
    than the default solver and gave the same delays to 0.01 ps at tt.
    low_bias goes to chain_deck.
    """
    if points < 2:
        raise MeasurementError("need two or more release points")
    vdd = corner.vdd
    guess = 1.0 / code.frequency
    step = min(LONGEST_STEP, guess / STEPS_PER_PERIOD)
    ngspice.progress("restart spread: code %d/%d, %.3f GHz before the run"
                     % (code.coarse, code.fine, code.frequency / 1e9))
    window = [dco.Window(code.coarse, code.fine, CODE_AT, 0.0, 0.0)]
    # Take off the bridges' and gates' delays and half a step of the bridge's lag, so that
    # the phases fall where restart_spread puts them.
    lag = 4 * RETIME_DELAY + step / 2
    requests, offsets = retimed_requests(guess, points, RESTART_LEAD - RESTART_HOLD, wait=wait,
                                         lag=lag)
    stop = float("%.6g" % (requests[-1] + (RETIME_PERIODS + 1) * guess + RESTART_TAIL))
    try:
        lines = retimed_reset(requests, offsets, RESTART_HOLD, guess, vdd)
        text = chain_deck(corner, window, [], step, stop, reset_lines=lines, solver="klu",
                          low_bias=low_bias)
        result = ngspice.run(corner, name, text, levels=("dco", "phases", "divider"),
                             save=RESTART_SAVE, tstop=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # repeat with the shorter steps of trtol 1, which ran where trtol 7 stopped
        ngspice.progress("restart spread: the run stopped (timestep too small), so it is "
                         "repeated with ngspice's trtol of 1 for A devices")
        lines = retimed_reset(requests, offsets, RESTART_HOLD, guess, vdd, keep_trtol=False)
        text = chain_deck(corner, window, [], step, stop, reset_lines=lines, solver="klu",
                          low_bias=low_bias)
        result = ngspice.run(corner, name + "_trtol", text, levels=("dco", "phases", "divider"),
                             save=RESTART_SAVE, tstop=stop)
    delays, phases, falls, rises = read_restarts(result.raw, vdd, points)

    # check that each hold lasted RESTART_HOLD and that the phases cover the period
    holds = falls[1:] - rises[:-1]
    if np.any(np.abs(holds - RESTART_HOLD) > 0.5 * guess):
        raise MeasurementError("rst was held for %.1f to %.1f ps, not %.1f ps"
                               % (holds.min() * 1e12, holds.max() * 1e12, RESTART_HOLD * 1e12))
    gap = largest_phase_gap(phases)
    if gap > RETIME_GAP / points:
        raise MeasurementError("release phases leave a gap of %.3f of a period, more than %.3f"
                               % (gap, RETIME_GAP / points))
    inputs = clean_rising(result.raw["time"], result.raw["v(p0)"], vdd / 2, 0.1 * vdd)
    period = float(np.mean(np.diff(inputs[inputs >= RESTART_LEAD])))
    mean, spread = spread_summary(delays)
    ngspice.progress("restart spread: %.3f GHz in the chain deck, %d releases in one run, "
                     "release phases %.3f to %.3f (widest gap %.3f), delays %.1f to %.1f ps"
                     % (1e-9 / period, points, phases.min(), phases.max(), gap,
                        delays.min() * 1e12, delays.max() * 1e12))
    return {"delays": delays, "mean": mean, "spread": spread, "phases": phases,
            "period": period, "coarse": code.coarse, "fine": code.fine}
