"""Ring DCO measurements"""

import math
from dataclasses import dataclass

import numpy as np

from sievephase import ngspice
from sievephase import waveform as wf

PHASES = 8
COARSE_BITS = 6
FINE_BITS = 8
COARSE_MAX = (1 << COARSE_BITS) - 1
FINE_MAX = (1 << FINE_BITS) - 1

LANES = ngspice.ROOT / "benches" / "lanes.inc"

CODE_EDGE = 10e-12
EN_EDGE = 20e-12
SETTLE_FIXED = 20e-12
# The starve filters recover from the ring's start over about 2 ns.
RING_SETTLE = 3e-9
SETTLE_PERIODS = 1.0
SETTLE_OFF_PERIODS = 1.5
SETTLE_OFF_MOST = 3.0
MEASURE_PERIODS = 1.3
STEPS_PER_PERIOD = 40
LONGEST_STEP = 8e-12
PLAN_STEP = 5e-12
# The code search's first run reaches 9.3 GHz at ff_cold, where the 8 ps step planned from
# a guessed period let single periods wander by 3 %.
SPAN_STEP = 2.5e-12
SETTLED = 0.01
SPREAD = 0.04
BANDS_PER_RUN = 16

GUESS_PERIOD = 0.6e-9
SUPPLY_EDGE = 50e-12
SUPPLY_SETTLE = 0.5e-9
SUPPLY_PERIODS = 4
RAMP = 0.5e-9
RAMP_HOLD = 2.5e-9
# The bias is still starting when en rises after the ramp and the ring runs slowly at first.
RAMP_RUN = 4e-9
COMMON_MODE_HOLD = 0.4e-9
START_PERIODS = 10

# Band step over fine range, used only to plan window lengths before anything is measured
PLAN_FINE_IN_BANDS = 4.0


class DcoError(RuntimeError):
    pass


@dataclass
class Window:
    coarse: int
    fine: int
    start: float
    settle: float
    stop: float


@dataclass
class NearestCode:
    coarse: int
    fine: int
    frequency: float
    gain: float
    step: int = 0
    bands: list | None = None
    table: np.ndarray | None = None
    span: tuple | None = None


# Deck text

def bias_lines(vdd):
    """The bias with the divider's diodes as its loads"""
    lines = [
        "Xbias it1 it2 it3 il1 il2 il3 istarve vdd 0 bias",
        # every bias core node, since two of them alone lose the operating point at -40 C
        ".nodeset v(istarve)=0.5 v(xbias.vn)=0.3 v(xbias.vp)=%g v(xbias.vm)=0.46 "
        "v(xbias.xs)=0 v(xbias.src)=0.06" % (vdd - 0.4),
    ]

    # divider bias inputs as the DIV2 diodes
    for k in (1, 2, 3):
        lines.append("Npt%d it%d it%d vdd vdd pmos_slvt l=20n nfin=2" % (k, k, k))
        lines.append("Cit%d it%d 0 {cwire*wire*cscale}" % (k, k))
    for k, fins in zip((1, 2, 3), (4, 1, 1)):
        lines.append("Nnl%d il%d il%d 0 0 nmos_lvt l=20n nfin=%d" % (k, k, k, fins))
        lines.append("Cil%d il%d 0 {cwire*wire*cscale}" % (k, k))
    lines.append("Cist istarve 0 {2f*wire*cscale}")
    return lines


def ring_and_loads(corner, supply="vdco", supply_wave=None):
    """Bias, DCO, phase buffers and the four lanes of sampler loads"""
    vdd = corner.vdd
    wave = supply_wave if supply_wave is not None else "%g" % vdd
    lines = [
        '.include "%s"' % LANES,
        "Vdco %s 0 %s" % (supply, wave),
        "Vrest vdd 0 %s" % wave,
    ]
    lines += bias_lines(vdd)

    # ring, buffers and lanes
    ports = " ".join("r%d" % k for k in range(PHASES))
    coarse = " ".join("c%d" % k for k in range(COARSE_BITS))
    fine = " ".join("f%d" % k for k in range(FINE_BITS))
    lines.append("Xdco %s en istarve %s %s %s 0 dco" % (ports, coarse, fine, supply))
    for k in range(PHASES):
        lines.append("Cr%d r%d 0 {1f*wire*cscale}" % (k, k))
        lines.append("Xbuf%d r%d p%d vdd 0 phase_buffer" % (k, k, k))
    lines.append("Xlanes %s vdd 0 lanes" % " ".join("p%d" % k for k in range(PHASES)))
    for k in range(COARSE_BITS):
        lines.append("Ccc%d c%d 0 {cwire*wire*cscale}" % (k, k))
    for k in range(FINE_BITS):
        lines.append("Cfc%d f%d 0 {cwire*wire*cscale}" % (k, k))
    lines.append("Cen en 0 {cwire*wire*cscale}")
    return lines


def code_sources(windows, vdd):
    """PWL code bits, each changing with a real edge at the start of its window"""
    lines = []
    for name, width, pick in (("c", COARSE_BITS, lambda w: w.coarse),
                              ("f", FINE_BITS, lambda w: w.fine)):
        for bit in range(width):
            points = []
            level = None
            for window in windows:
                new = vdd if (pick(window) >> bit) & 1 else 0.0
                if level is None:
                    points.append((0.0, new))
                elif new != level:
                    points.append((window.start, level))
                    points.append((window.start + CODE_EDGE, new))
                level = new
            text = " ".join("%.12g %.6g" % p for p in points)
            lines.append("V%s%d %s%d 0 pwl(%s)" % (name, bit, name, bit, text))
    return lines


# A tenfold gmin, more iterations and a 1 Gohm shunt on every node let the operating point
# converge at -40 C, where it is lost for a change of one fine code without them.
OPTIONS = ".options method=%s gmin=1e-10 itl1=500 rshunt=1e9"


def whole_steps(stop, step):
    """stop rounded up to a whole number of steps"""
    if step <= 0 or stop <= 0:
        raise DcoError("step %g s and stop %g s must be positive" % (step, stop))
    return float("%.12g" % (math.ceil(stop / step - 1e-6) * step))


def simulate(corner, name, lines, step, stop, save):
    """Run one transient under trap, or under gear at half the step when trap fails to converge.

    Trap keeps the ring's frequency error small at 40 steps a period, but
    at some corners the bias's weak-inversion core stops converging under it,
    so that run is repeated first without the bias nodeset and then under
    gear, whose error is then about the same.
    """
    # End on a whole number of steps. With the switch run's stop at 12567.5 steps, trap reached
    # the stop at tt 25 C and then failed there with 'timestep too small' on every try.
    stop = whole_steps(stop, step)
    try:
        deck = lines + [OPTIONS % "trap", ".tran %.4g %.12g" % (step, stop)]
        return ngspice.run(corner, name, "\n".join(deck), levels=("dco",), save=save, tstop=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise

    # drop the bias nodeset, which loses the operating point at some codes at ff_cold and -40 C
    free = [line for line in lines if not line.startswith(".nodeset")]
    try:
        deck = free + [OPTIONS % "trap", ".tran %.4g %.12g" % (step, stop)]
        return ngspice.run(corner, name + "_free", "\n".join(deck), levels=("dco",), save=save,
                           tstop=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    deck = lines + [OPTIONS % "gear", ".tran %.4g %.12g" % (step / 2, stop)]
    return ngspice.run(corner, name + "_gear", "\n".join(deck), levels=("dco",),
                       save=save, tstop=stop)


def ring_nodes():
    return ["v(r%d)" % k for k in range(PHASES)]


# Edge measurements

def window_frequency(time, waves, start, stop, vdd, least=4):
    """Mean frequency of the eight phases between start and stop.

    Uses rising-to-rising and falling-to-falling intervals of every phase. A
    window is refused when the mean interval of its second half differs from
    that of its first half by more than half of SETTLED, which is a drift, or
    when any interval lies SPREAD from the mean. Single intervals scatter by
    about a percent with the time step at the fastest codes, so the drift and
    not the scatter tells a settled ring.
    """
    middles = []
    periods = []
    for wave in waves:
        for edge in ("rise", "fall"):
            edges = wf.crossings(time, wave, vdd / 2, edge, after=start, before=stop)
            middles.extend((edges[1:] + edges[:-1]) / 2)
            periods.extend(np.diff(edges))
    middles = np.asarray(middles)
    periods = np.asarray(periods)
    if periods.size < least:
        raise DcoError("window %.4g to %.4g s holds %d periods, fewer than %d"
                       % (start, stop, periods.size, least))
    mean = periods.mean()
    half = (start + stop) / 2
    early = periods[middles < half]
    late = periods[middles >= half]
    if early.size == 0 or late.size == 0:
        raise DcoError("window %.4g to %.4g s has no period in one half" % (start, stop))
    drift = abs(late.mean() - early.mean())
    if drift > SETTLED / 2 * mean or np.max(np.abs(periods - mean)) > SPREAD * mean:
        raise DcoError("window %.4g to %.4g s is not settled: periods %.4g to %.4g s"
                       % (start, stop, periods.min(), periods.max()))
    return 1.0 / mean


def phase_lags(time, waves, vdd, after):
    """Lag of each phase behind phase 0 in degrees, from the last whole period"""
    first = wf.rising(time, waves[0], vdd / 2, after=after)
    if first.size < 3:
        raise DcoError("phase 0 has %d rising edges after %.4g s" % (first.size, after))
    start, stop = first[-3], first[-2]
    period = stop - start
    lags = []
    for wave in waves:
        edges = wf.rising(time, wave, vdd / 2, after=start)
        if edges.size == 0:
            raise DcoError("a phase has no rising edge after %.4g s" % start)
        lags.append(360.0 * ((edges[0] - start) % period) / period)
    return np.array(lags)


def phase_order_ok(lags, tolerance=15.0):
    """True when phase k lags phase 0 by k x 45 degrees within tolerance"""
    lags = np.asarray(lags, dtype=float)
    if lags.shape != (PHASES,) or not np.all(np.isfinite(lags)):
        raise DcoError("eight finite phase lags are needed")
    expected = 45.0 * np.arange(PHASES)
    error = (lags - expected + 180.0) % 360.0 - 180.0
    return bool(np.all(np.abs(error) <= tolerance))


# Band table

def check_table(table):
    """A band table is one row per band, lowest band first: (f at fine 0, f at fine max)"""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise DcoError("band table needs two columns and at least two bands")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise DcoError("band table holds a missing or non-positive frequency")
    if np.any(table[:, 1] <= table[:, 0]):
        raise DcoError("a band does not rise with its fine code")
    return table


def overlaps(table):
    """Overlap of each pair of adjacent bands as a share of the larger fine range of the two"""
    table = check_table(table)
    low, high = table[:, 0], table[:, 1]
    span = np.maximum((high - low)[:-1], (high - low)[1:])
    return (high[:-1] - low[1:]) / span


def band_steps(table):
    """Step from each band to the next at equal fine code, as a share of the larger fine range"""
    table = check_table(table)
    low, high = table[:, 0], table[:, 1]
    span = np.maximum((high - low)[:-1], (high - low)[1:])
    return np.maximum(low[1:] - low[:-1], high[1:] - high[:-1]) / span


def least_overlap_pct(table):
    return 100.0 * float(np.min(overlaps(table)))


def largest_band_step_pct(table):
    return 100.0 * float(np.max(band_steps(table)))


def fine_lsb(table, band):
    table = check_table(table)
    return (table[band, 1] - table[band, 0]) / FINE_MAX


def pick_code(table, target):
    """Band whose fine range holds target nearest its middle, and the fine code by interpolation"""
    table = check_table(table)
    low, high = table[:, 0], table[:, 1]
    inside = np.nonzero((low <= target) & (target <= high))[0]
    if inside.size == 0:
        raise DcoError("%.4g Hz lies outside every band" % target)
    position = (target - low[inside]) / (high[inside] - low[inside])
    best = inside[np.argmin(np.abs(position - 0.5))]

    # interpolate in period, which is close to linear in switched capacitance
    share = (1 / low[best] - 1 / target) / (1 / low[best] - 1 / high[best])
    fine = int(round(FINE_MAX * share))
    return int(best), min(max(fine, 0), FINE_MAX)


def closest_code(table, target):
    """pick_code, or the end code nearest target when no band reaches it"""
    table = check_table(table)
    if target < table[0, 0]:
        return 0, 0
    if target > table[-1, 1]:
        return len(table) - 1, FINE_MAX
    return pick_code(table, target)


# Simulation

def plan_periods(period_low, period_high, codes):
    """Expected period of each code, linear in switched capacitance between the two ends"""
    span = COARSE_MAX + PLAN_FINE_IN_BANDS
    periods = []
    for coarse, fine in codes:
        load = (COARSE_MAX - coarse) + PLAN_FINE_IN_BANDS * (FINE_MAX - fine) / FINE_MAX
        periods.append(period_high + (period_low - period_high) * load / span)
    return periods


def units_off(before, after):
    """Coarse units whose capacitors a code change disconnects"""
    return sum(1 << bit for bit in range(COARSE_BITS)
               if (after >> bit) & 1 and not (before >> bit) & 1)


def schedule(codes, periods, start):
    """Windows of settling and measuring for each code.

    A capacitor that is disconnected while its node is high leaves its bottom
    plate below vss until its switch and resistor bring it back over a few
    periods, so a window after a large disconnection settles longer.
    """
    windows = []
    at = start
    previous = codes[0][0]
    for (coarse, fine), period in zip(codes, periods):
        extra = min(SETTLE_OFF_MOST, SETTLE_OFF_PERIODS * units_off(previous, coarse) / 16)
        settle = SETTLE_FIXED + (SETTLE_PERIODS + extra) * period
        previous = coarse
        stop = at + settle + MEASURE_PERIODS * period
        windows.append(Window(coarse, fine, at, at + settle, stop))
        at = stop
    return windows


def run_windows(corner, name, codes, periods, en_at=50e-12, step=None):
    """One transient stepping the codes through their windows; returns the frequency of each.

    The time step follows the shortest expected period, so that every run
    takes about the same number of steps per period.
    """
    start = en_at + EN_EDGE + max(1.5 * max(periods), RING_SETTLE)
    windows = schedule(codes, periods, start)
    stop = windows[-1].stop
    if step is None:
        step = min(LONGEST_STEP, min(periods) / STEPS_PER_PERIOD)
    vdd = corner.vdd
    lines = ring_and_loads(corner)
    lines.append("Ven en 0 pwl(0 0 %.12g 0 %.12g %g)" % (en_at, en_at + EN_EDGE, vdd))
    lines += code_sources(windows, vdd)
    result = simulate(corner, name, lines, step, stop, ring_nodes())
    raw = result.raw
    waves = [raw["v(r%d)" % k] for k in range(PHASES)]
    return [window_frequency(raw["time"], waves, w.settle, w.stop, vdd) for w in windows]


def end_periods(corner, name="dco_ends"):
    """Periods at the lowest and the highest code, with generous windows"""
    codes = [(0, 0), (COARSE_MAX, FINE_MAX)]
    freqs = run_windows(corner, name, codes, [GUESS_PERIOD] * 2, step=PLAN_STEP)
    return 1.0 / freqs[0], 1.0 / freqs[1]


def frequencies(corner, codes, name="dco_codes", ends=None):
    """Frequency at each (coarse, fine) code, in one transient"""
    period_low, period_high = ends if ends is not None else end_periods(corner)
    periods = plan_periods(period_low, period_high, codes)
    return run_windows(corner, name, codes, periods)


def frequency_at(corner, coarse, fine):
    return frequencies(corner, [(coarse, fine)], name="dco_at")[0]


def band_table(corner, bands=range(COARSE_MAX + 1), ends=None, name="dco_bands"):
    codes = []
    for band in bands:
        codes += [(band, 0), (band, FINE_MAX)]
    freqs = frequencies(corner, codes, name=name, ends=ends)
    return np.array(freqs).reshape(-1, 2)


def sweep(corner, ends):
    """Every band at both fine ends, in runs of 16 bands that share one band with the next.

    Returns the whole table and the tables of the single runs. Pairs of
    adjacent bands are judged within one run, since the time step, and with it
    the small frequency error of the integration, differs from run to run.
    """
    runs = []
    for first in range(0, COARSE_MAX + 1, BANDS_PER_RUN):
        bands = list(range(max(first - 1, 0), min(first + BANDS_PER_RUN, COARSE_MAX + 1)))
        table = band_table(corner, bands, ends=ends, name="dco_bands_%d" % first)
        runs.append((bands, table))
    whole = np.zeros((COARSE_MAX + 1, 2))
    for bands, table in runs:
        for band, row in zip(bands, table):
            whole[band] = row
    return whole, runs


def run_overlaps(runs):
    """Overlap of every adjacent pair, each pair taken from one run, lowest pair first"""
    pairs = {}
    for bands, table in runs:
        for band, value in zip(bands[:-1], overlaps(table)):
            pairs[band] = value
    return np.array([pairs[band] for band in sorted(pairs)])


def run_band_steps(runs):
    pairs = {}
    for bands, table in runs:
        for band, value in zip(bands[:-1], band_steps(table)):
            pairs[band] = value
    return np.array([pairs[band] for band in sorted(pairs)])


def code_span(corner):
    """Frequencies at three corners of the code space: (63, 255), (0, 255) and (63, 0)"""
    span_codes = [(COARSE_MAX, FINE_MAX), (0, FINE_MAX), (COARSE_MAX, 0)]
    return run_windows(corner, "dco_near_span", span_codes, [GUESS_PERIOD] * 3, step=SPAN_STEP)


def nearest_code(corner, target, span=None):
    """Band and fine code nearest target, with the frequency, fine gain and band step there.

    Three short runs: three corners of the code space (unless span gives
    what code_span measured), the fine ends of the bands around the
    estimate, and the chosen code with its neighbours eight codes away, from
    which the gain is taken and the fine code refined. A fourth run measures
    the refined code when it differs.
    """
    f = f_span = code_span(corner) if span is None else span
    per_band = (1 / f[1] - 1 / f[0]) / COARSE_MAX
    per_fine = (1 / f[2] - 1 / f[0]) / FINE_MAX
    ends = (1 / f[1] + per_fine * FINE_MAX, 1 / f[0])
    guess = COARSE_MAX - (1 / target - 1 / f[0] - per_fine * FINE_MAX / 2) / per_band
    centre = int(round(min(max(guess, 0), COARSE_MAX)))
    bands = [b for b in range(centre - 2, centre + 3) if 0 <= b <= COARSE_MAX]
    table = band_table(corner, bands, ends=ends, name="dco_near_bands")
    index, fine = pick_code(table, target)
    coarse = bands[index]

    fine = min(max(fine, 8), FINE_MAX - 8)
    codes = [(coarse, fine - 8), (coarse, fine), (coarse, fine + 8)]
    f = frequencies(corner, codes, name="dco_near_code", ends=ends)
    gain = (f[2] - f[0]) / 16
    if gain <= 0:
        raise DcoError("fine gain at band %d is not positive" % coarse)
    better = min(max(int(round(fine + (target - f[1]) / gain)), 0), FINE_MAX)
    frequency = f[1]
    if better != fine:
        frequency = frequencies(corner, [(coarse, better)], name="dco_near_final", ends=ends)[0]
    up = index + 1 < len(bands)
    step = drift_step(table, index, better, up)
    return NearestCode(coarse=coarse, fine=better, frequency=float(frequency), gain=float(gain),
                       step=step, bands=bands, table=table, span=tuple(float(x) for x in f_span))


def retune(code, coarse, fine, frequency, target):
    """Code that moves a ring measured at frequency to target.

    The fine code moves by the fine gain, and the band by one for every band
    step that the fine code would otherwise run off the array.
    """
    if not (code.gain > 0 and code.step > 0):
        raise DcoError("retuning needs a positive fine gain and band step")
    if not (frequency > 0 and target > 0):
        raise DcoError("retuning needs positive frequencies")
    wanted = fine + (target - frequency) / code.gain
    while wanted > FINE_MAX and coarse < COARSE_MAX:
        coarse += 1
        wanted -= code.step
    while wanted < 0 and coarse > 0:
        coarse -= 1
        wanted += code.step
    return coarse, min(max(int(round(wanted)), 0), FINE_MAX)


def supply_run(corner, coarse, fine, period, change=0.01, name="dco_supply"):
    """Frequency at nominal, raised and lowered supply, and the DCO power at nominal.

    The whole supply moves, bias included, and each level is held long enough
    for the bias decoupling to follow.
    """
    vdd = corner.vdd
    levels = [vdd, vdd * (1 + change), vdd * (1 - change)]
    hold = SUPPLY_SETTLE + SUPPLY_PERIODS * period
    start = 2 * period + SUPPLY_SETTLE
    points = ["0 %g" % vdd]
    windows = []
    at = start
    for level, before in zip(levels, [vdd] + levels[:-1]):
        if level != before:
            points.append("%.12g %g %.12g %g" % (at, before, at + SUPPLY_EDGE, level))
        windows.append((at + SUPPLY_SETTLE, at + hold))
        at += hold
    stop = at
    step = min(LONGEST_STEP, period / STEPS_PER_PERIOD)
    lines = ring_and_loads(corner, supply_wave="pwl(%s)" % " ".join(points))
    lines.append("Ven en 0 pwl(0 0 50p 0 %.12g %g)" % (50e-12 + EN_EDGE, vdd))
    lines += code_sources([Window(coarse, fine, 0.0, 0.0, stop)], vdd)
    result = simulate(corner, name, lines, step, stop, ring_nodes() + ["i(vdco)"])
    raw = result.raw
    time = raw["time"]
    waves = [raw["v(r%d)" % k] for k in range(PHASES)]
    freqs = [window_frequency(time, waves, a, b, vdd) for a, b in windows]
    power = vdd * average_current(time, -raw["i(vdco)"], waves[0], vdd, *windows[0])
    return freqs, power


def average_current(time, current, wave, vdd, start, stop):
    """Mean of current over the whole periods of wave between start and stop"""
    edges = wf.rising(time, wave, vdd / 2, after=start, before=stop)
    if edges.size < 2:
        raise DcoError("no whole period between %.4g and %.4g s" % (start, stop))
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 10:
        raise DcoError("too few points for the supply current")
    t, i = time[inside], current[inside]
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return float(charge / (t[-1] - t[0]))


def startup_run(corner, coarse, fine, period, common_mode, name):
    """Ring start when en alone rises, from a supply ramp or from the latched common-mode state.

    Returns (held, lags, frequency): held is True when en low had put the ring
    in its rest state (ph0..ph3 low, ph4..ph7 high) before en rose, and the
    frequency is that of the last whole period of phase 0. After a supply ramp
    the bias is still settling, so that frequency is below the nominal one.
    """
    vdd = corner.vdd
    if common_mode:
        supply = None
        en_at = COMMON_MODE_HOLD
    else:
        supply = "pwl(0 0 %.12g %g)" % (RAMP, vdd)
        en_at = RAMP + RAMP_HOLD
    stop = en_at + EN_EDGE + (START_PERIODS * period if common_mode else RAMP_RUN)
    step = min(LONGEST_STEP, period / STEPS_PER_PERIOD)
    lines = ring_and_loads(corner, supply_wave=supply)
    if common_mode:
        # The latched state is a DC solution with en high, so the operating point holds it
        # and en then falls before it rises alone.
        lines.append("Ven en 0 pwl(0 %g %.12g %g %.12g 0 %.12g 0 %.12g %g)"
                     % (vdd, EN_EDGE, vdd, 2 * EN_EDGE, en_at, en_at + EN_EDGE, vdd))
    else:
        lines.append("Ven en 0 pwl(0 0 %.12g 0 %.12g %g)" % (en_at, en_at + EN_EDGE, vdd))
    lines += code_sources([Window(coarse, fine, 0.0, 0.0, stop)], vdd)
    if common_mode:
        # stage 1 both high, stage 2 both low, stage 3 high, stage 4 low
        state = [vdd, 0, vdd, 0, vdd, 0, vdd, 0]
        lines.append(".ic " + " ".join("v(r%d)=%g" % (k, v) for k, v in enumerate(state)))
    result = simulate(corner, name, lines, step, stop, ring_nodes())
    raw = result.raw
    time = raw["time"]
    waves = [raw["v(r%d)" % k] for k in range(PHASES)]
    before = np.searchsorted(time, en_at) - 1
    rest = np.array([w[before] for w in waves])
    held = bool(np.all(rest[:4] < 0.3 * vdd) and np.all(rest[4:] > 0.7 * vdd))
    edges = wf.rising(time, waves[0], vdd / 2, after=en_at)
    if edges.size < 4:
        raise DcoError("%s: phase 0 rose %d times after en" % (name, edges.size))
    lags = phase_lags(time, waves, vdd, after=en_at)
    return held, lags, 1.0 / (edges[-1] - edges[-2])


# Drift switch

SWITCH_STEP = 4e-12
# The ring's frequency still creeps by a few MHz with a time constant of about 5 ns after its
# start, so the switch waits 14 ns, which leaves about half a picosecond of that in the hit.
SWITCH_RUN_IN = 14e-9
SWITCH_BEFORE = 2e-9
HIT_SPAN = 30e-9
HIT_WINDOW = 4e-9
# A settled final window fits a straight line of edge times to within this share of a period,
# and the mean periods of its halves differ by less than HIT_DRIFT.
HIT_RESIDUAL = 0.02
HIT_DRIFT = 0.002


def switch_codes(band, fine, up, step):
    """Code after a drift switch: the band by one and the fine code back by step"""
    if step <= 0:
        raise DcoError("band step of %d fine codes is not positive" % step)
    band_after = band + 1 if up else band - 1
    fine_after = fine - step if up else fine + step
    if not (0 <= band <= COARSE_MAX and 0 <= band_after <= COARSE_MAX):
        raise DcoError("band %d has no neighbour %s" % (band, "above" if up else "below"))
    if not (0 <= fine <= FINE_MAX and 0 <= fine_after <= FINE_MAX):
        raise DcoError("fine code %d moved by %d leaves the fine range" % (fine, step))
    return band_after, fine_after


def sequence_hit(edges, switch, span=HIT_SPAN, window=HIT_WINDOW):
    """Phase hit of one edge sequence against an ideal step to its final period at switch.

    The phase at the switch is extrapolated from the edges before it, and the
    final period and phase are a straight-line fit of the edges in the window
    that starts span after the switch. The hit is how much later the fitted
    edges come than those of the ideal step, positive for a lag.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise DcoError("an edge list is empty or holds a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise DcoError("edge times do not increase")
    before = edges[edges < switch]
    index = np.arange(edges.size)
    inside = (edges >= switch + span) & (edges <= switch + span + window)
    if before.size < 3:
        raise DcoError("%d edges before the switch, fewer than 3" % before.size)
    if np.count_nonzero(inside) < 4:
        raise DcoError("%d edges in the final window, fewer than 4" % np.count_nonzero(inside))

    # phase at the switch in edge counts
    period_before = np.mean(np.diff(before))
    phase = before.size - 1 + (switch - before[-1]) / period_before

    # final period and its fit
    n = index[inside]
    t = edges[inside]
    period, offset = np.polyfit(n, t, 1)
    residual = t - (offset + period * n)
    if np.max(np.abs(residual)) > HIT_RESIDUAL * period:
        raise DcoError("final window is not settled: edges stray %.3g s from a line"
                       % np.max(np.abs(residual)))
    half = t.size // 2
    early = (t[half] - t[0]) / (n[half] - n[0])
    late = (t[-1] - t[half]) / (n[-1] - n[half])
    if abs(late - early) > HIT_DRIFT * period:
        raise DcoError("final window is not settled: period drifts from %.4g to %.4g s"
                       % (early, late))
    ideal = switch + (n - phase) * period
    return float(np.mean(offset + period * n - ideal))


def hit_from_edges(sequences, switch, span=HIT_SPAN, window=HIT_WINDOW):
    """Mean phase hit over several edge sequences of one run (phases, rising and falling)"""
    if len(sequences) == 0:
        raise DcoError("no edge sequence")
    return float(np.mean([sequence_hit(s, switch, span, window) for s in sequences]))


def worst_hit(hits):
    """The signed hit of largest magnitude"""
    hits = np.asarray(hits, dtype=float)
    if hits.ndim != 1 or hits.size == 0 or not np.all(np.isfinite(hits)):
        raise DcoError("switch hits are missing or not finite")
    return float(hits[np.argmax(np.abs(hits))])


def switch_hit(corner, band, fine, up, step, name, span=HIT_SPAN):
    """Phase hit in seconds of a drift switch from (band, fine), positive when the output lags.

    The band moves by one (up or down) and the fine code by step the other
    way, all bits on one edge, after the ring has run at the first code. The
    hit is the phase that the ring loses over span (30 ns unless given)
    after the switch against an instantaneous step to the frequency it
    settles at.
    """
    band_after, fine_after = switch_codes(band, fine, up, step)
    vdd = corner.vdd
    en_at = 50e-12
    switch = en_at + EN_EDGE + SWITCH_RUN_IN + SWITCH_BEFORE
    stop = switch + span + HIT_WINDOW + 0.2e-9
    windows = [Window(band, fine, 0.0, 0.0, switch),
               Window(band_after, fine_after, switch, switch, stop)]
    lines = ring_and_loads(corner)
    lines.append("Ven en 0 pwl(0 0 %.12g 0 %.12g %g)" % (en_at, en_at + EN_EDGE, vdd))
    lines += code_sources(windows, vdd)
    result = simulate(corner, name, lines, SWITCH_STEP, stop, ring_nodes())
    raw = result.raw
    time = raw["time"]
    start = switch - SWITCH_BEFORE
    sequences = []
    for k in range(PHASES):
        for edge in ("rise", "fall"):
            sequences.append(wf.crossings(time, raw["v(r%d)" % k], vdd / 2, edge, after=start))
    return hit_from_edges(sequences, switch, span)


def fine_for(table, band, frequency):
    """Fine code of band at frequency, by interpolation in period, not clamped"""
    table = check_table(table)
    low, high = table[band]
    return FINE_MAX * (1 / low - 1 / frequency) / (1 / low - 1 / high)


def drift_step(table, band, fine, up):
    """Fine codes that keep the frequency when the band moves by one, as drift tracking learns it"""
    table = check_table(table)
    low, high = table[band]
    frequency = 1 / (1 / low - (1 / low - 1 / high) * fine / FINE_MAX)
    other = band + 1 if up else band - 1
    if not 0 <= other < len(table):
        raise DcoError("band %d has no neighbour %s" % (band, "above" if up else "below"))
    step = int(round(abs(fine - fine_for(table, other, frequency))))
    if step <= 0:
        raise DcoError("bands %d and %d do not step" % (band, other))
    return step


def carry_band(band, reach=8, bands=COARSE_MAX + 1):
    """Lower band of the pair near band whose switch toggles the most coarse bits, nearest first"""
    best = None
    for lower in sorted(range(max(band - reach, 0), min(band + reach, bands - 1)),
                        key=lambda b: abs(b - band)):
        toggled = bin(lower ^ (lower + 1)).count("1")
        if best is None or toggled > best[1]:
            best = (lower, toggled)
    if best is None:
        raise DcoError("no band pair near band %d" % band)
    return best[0]
