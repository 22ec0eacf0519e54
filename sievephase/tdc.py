"""TDC code counting and sweeps"""

import numpy as np

from sievephase import ngspice
from sievephase.waveform import MeasurementError, crossings

STAGES = 16
CENTRE = 8
EDGE = 30e-12
SOURCE_OHMS = 50.0

# The centre is swept at the loop's reference period, because the samplers' inner
# nodes recover through the whole low half of fb, which moves their decision by
# about half a picosecond between a 500 ps sweep and the 300 MHz reference.
REFERENCE_PERIOD = 1 / 300e6
CENTRE_STEP = 1e-12
# The code-8 edges move by up to a few ps between the fine sweep's 500 ps spacing and the
# reference period, so the centre sweep reaches 4 ps beyond them.
CENTRE_MARGIN = 4e-12
CENTRE_SEED = 11

# Levels between these shares of vdd are neither 0 nor 1
LOW_SHARE = 0.25
HIGH_SHARE = 0.75


def bits_from_levels(levels, vdd):
    """Logic values of q0..q15 from their voltages at the sampling instant"""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (STAGES,):
        raise MeasurementError("expected %d q levels, got shape %s" % (STAGES, levels.shape))
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("q levels hold NaN or infinity")
    garbled = (levels > LOW_SHARE * vdd) & (levels < HIGH_SHARE * vdd)
    if garbled.any():
        raise MeasurementError("q%s between logic levels: %s V" % (
            ",".join(str(i) for i in np.nonzero(garbled)[0]), np.array2string(levels[garbled], precision=3)))
    return levels > vdd / 2


def thermometer_code(bits):
    """Number of ones in q15..q0, which must be ones from q0 up and zeros above"""
    bits = np.asarray(bits, dtype=bool)
    if bits.shape != (STAGES,):
        raise MeasurementError("expected %d bits, got shape %s" % (STAGES, bits.shape))
    code = int(bits.sum())
    if not (bits[:code].all() and not bits[code:].any()):
        raise MeasurementError("bubble in thermometer code %s (q0 first)" % "".join("1" if b else "0" for b in bits))
    return code


def sorted_transfer(deltas, codes):
    """Time differences in rising order with their codes, which must not fall as fb lags more"""
    deltas = np.asarray(deltas, dtype=float)
    codes = np.asarray(codes)
    if deltas.ndim != 1 or deltas.shape != codes.shape or deltas.size < 2:
        raise MeasurementError("need matching time differences and codes, at least two")
    if not np.all(np.isfinite(deltas)):
        raise MeasurementError("time differences hold NaN or infinity")
    if np.any((codes < 0) | (codes > STAGES)) or not np.all(codes == np.round(codes)):
        raise MeasurementError("codes must be whole numbers from 0 to %d" % STAGES)
    order = np.argsort(deltas, kind="stable")
    deltas = deltas[order]
    codes = codes[order].astype(int)
    falls = np.nonzero(np.diff(codes) < 0)[0]
    if falls.size:
        at = falls[0]
        raise MeasurementError("code falls from %d to %d as the time difference rises from %.3g to %.3g s" % (
            codes[at], codes[at + 1], deltas[at], deltas[at + 1]))
    return deltas, codes


def missing_codes(codes):
    """Codes 0 to 16 that never appear"""
    seen = set(int(c) for c in np.asarray(codes).ravel())
    return [k for k in range(STAGES + 1) if k not in seen]


def transitions(deltas, codes):
    """Time difference at which the code first reaches each k, halfway between the sweep points around it.

    Returns a dict from k (1 to 16) to seconds; a k that the sweep never
    crosses is absent.
    """
    deltas, codes = sorted_transfer(deltas, codes)
    found = {}
    for k in range(1, STAGES + 1):
        below = deltas[codes < k]
        above = deltas[codes >= k]
        if below.size and above.size:
            found[k] = 0.5 * (below.max() + above.min())
    return found


def ordered_transitions(found):
    """Transition times into codes 1 to 16 in order; every one must be present"""
    missing = [k for k in range(1, STAGES + 1) if k not in found]
    if missing:
        raise MeasurementError("the sweep does not cross into codes %s" % missing)
    return np.array([found[k] for k in range(1, STAGES + 1)])


def lsb(found):
    """Mean LSB: distance from the first to the last transition over the 15 codes between"""
    edges = ordered_transitions(found)
    return (edges[-1] - edges[0]) / (STAGES - 1)


def span(found):
    """Time difference from the 0-to-1 to the 15-to-16 transition, beyond which the code is saturated"""
    edges = ordered_transitions(found)
    return edges[-1] - edges[0]


def dnl(found):
    """Width of each inner code 1 to 15 in LSB, less one"""
    edges = ordered_transitions(found)
    return np.diff(edges) / lsb(found) - 1.0


def offset(found):
    """Middle of code 8, between its 7-to-8 and 8-to-9 transitions"""
    if CENTRE not in found or CENTRE + 1 not in found:
        raise MeasurementError("the sweep does not bound code %d" % CENTRE)
    return 0.5 * (found[CENTRE] + found[CENTRE + 1])


def saturation_errors(deltas, codes, found):
    """Points beyond the first or last transition that do not give the end code"""
    edges = ordered_transitions(found)
    deltas = np.asarray(deltas, dtype=float)
    codes = np.asarray(codes)
    early = (deltas < edges[0]) & (codes != 0)
    late = (deltas > edges[-1]) & (codes != STAGES)
    return int(np.count_nonzero(early) + np.count_nonzero(late))


def pwl_clock(rising, period, vdd, invert=False):
    """PWL text of a square wave with a rising edge at each given time, half a period high"""
    rising = np.asarray(rising, dtype=float)
    if rising.size == 0 or np.any(np.diff(rising) < period / 2 + 2 * EDGE):
        raise MeasurementError("edges too close for the clock period")
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for edge in rising:
        for at, start, stop in ((edge, low, high), (edge + period / 2, high, low)):
            points.append((at - EDGE / 2, start))
            points.append((at + EDGE / 2, stop))
    return "PWL(" + " ".join("%.12g %.6g" % point for point in points) + ")"


# fb driver at the sizes of the divider's TSPC output path
# Bench tdc has no divider cells, so the driver is written out here: the converter's
# two-fin inverter gives the div8 edge, a one-fin stage with a two-high pull-down gives
# the edge of the TSPC's outb, and the TSPC's two-fin output inverter drives fb. Gate-only
# devices stand for the TSPC gates that load div8 and outb.
FB_DRIVER = [
    "Ncp ck fin vddb vddb pmos_rvt l=20n nfin=2",
    "Ncn ck fin 0 0 nmos_rvt l=20n nfin=2",
    "Nkp1 vddb ck vddb vddb pmos_rvt l=20n nfin=1",
    "Nkn1 0 ck 0 0 nmos_rvt l=20n nfin=1",
    "Nbp outb ck vddb vddb pmos_rvt l=20n nfin=1",
    "Nbn1 outb ck st 0 nmos_rvt l=20n nfin=1",
    "Nbn2 st vddb 0 0 nmos_rvt l=20n nfin=1",
    "Nlp vddb outb vddb vddb pmos_rvt l=20n nfin=1",
    "Nln 0 outb 0 0 nmos_rvt l=20n nfin=1",
    "Nop fb outb vddb vddb pmos_rvt l=20n nfin=2",
    "Non fb outb 0 0 nmos_rvt l=20n nfin=2",
    "Cck ck 0 {cwire*wire*cscale}",
    "Cst st 0 {cwire*wire*cscale}",
    "Coutb outb 0 {cwire*wire*cscale}",
]
FB_LEAD = 30e-12


def rest_hold(vdd):
    """Four line nodes held at their rest values while the operating point is found.

    With ref and fb low the ref buffer's output and the offset chain's first
    node sit at vdd and stage 8 of both lines at 0. Holding them keeps the
    Newton iterates out of the lines' high-gain region, and the hold ends at
    time 0 with every node at the solution it would have found.
    """
    return ".ic v(xtdc.rb1)=%g v(xtdc.o1)=%g v(xtdc.r8)=0 v(xtdc.f8)=0" % (vdd, vdd)


def deck(corner, delays, period, first=0.5e-9, step=2e-12, hold=False):
    """Deck with the TDC driven and loaded as in the loop deck.

    ref comes from a 50 ohm source with 30 ps edges through rxbuf, and fb from
    the TSPC output path (FB_DRIVER); both nets carry their 2 fF wire and no
    other load, and each q only its local wire, since the logic's bridges
    load nothing. Each pair of edges is placed so that fb follows ref by
    about the requested delay. With hold, rest_hold sets the start of the
    operating point. Returns the deck body and the stop time.
    """
    qs = " ".join("q%d" % i for i in range(STAGES))
    ref_edges = first + period * np.arange(len(delays))
    # Lead the fb source by the driver's delay at tt less the receiver's, so that the
    # sweeps' reach stays centred at every corner.
    fb_edges = ref_edges + np.asarray(delays, dtype=float) - FB_LEAD
    tstop = ref_edges[-1] + period
    lines = [
        "* the TDC and receiver alone on vddt",
        "VDDT vddt 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "* reference from a 50 ohm source",
        "Vref sref 0 " + pwl_clock(ref_edges, period, corner.vdd),
        "Rref sref rin {%g*rscale}" % SOURCE_OHMS,
        "Crin rin 0 {cwire*wire*cscale}",
        "Xrx rin ref vddt 0 rxbuf",
        "Cref ref 0 {2f*wire*cscale}",
        "* feedback from the TSPC output path",
        "Vfb sfb 0 " + pwl_clock(fb_edges, period, corner.vdd, invert=True),
        "Rfb sfb fin {%g*rscale}" % SOURCE_OHMS,
        "Cfin fin 0 {cwire*wire*cscale}",
    ] + FB_DRIVER + [
        "Cfb fb 0 {2f*wire*cscale}",
        "Xtdc ref fb %s vddt 0 tdc" % qs,
    ]
    for i in range(STAGES):
        lines.append("Cq%d q%d 0 {cwire*wire*cscale}" % (i, i))
    lines.append(".option method=trap")
    if hold:
        lines.append(rest_hold(corner.vdd))
    lines.append(".tran 0.5p %.12g 0 %g" % (tstop, step))
    return "\n".join(lines), tstop


def read_sweep(raw, vdd, count, period, at_fall=False):
    """Measured time difference, code and settling time of each edge pair.

    Each code is read just before the next pair of edges, after the whole
    line has settled. With at_fall it is also read at fb's falling edge,
    where the logic samples it, and the two readings must agree. The
    settling time runs from the later rising edge to the last crossing of
    half the supply by any q before the next pair.
    """
    t = raw["time"]
    ref_rise = crossings(t, raw["v(ref)"], vdd / 2, "rise")
    fb_rise = crossings(t, raw["v(fb)"], vdd / 2, "rise")
    fb_fall = crossings(t, raw["v(fb)"], vdd / 2, "fall")
    if not (ref_rise.size == fb_rise.size == fb_fall.size == count):
        raise MeasurementError("expected %d edges of ref and fb, found %d, %d and %d" % (
            count, ref_rise.size, fb_rise.size, fb_fall.size))
    q = [raw["v(q%d)" % i] for i in range(STAGES)]
    deltas = fb_rise - ref_rise
    codes = np.zeros(count, dtype=int)
    settle = np.zeros(count)
    for k in range(count):
        later = max(ref_rise[k], fb_rise[k])
        end = min(ref_rise[k], fb_rise[k]) + period - EDGE
        codes[k] = thermometer_code(bits_from_levels([np.interp(end, t, wave) for wave in q], vdd))
        if at_fall:
            sampled = thermometer_code(bits_from_levels([np.interp(fb_fall[k], t, wave) for wave in q], vdd))
            if sampled != codes[k]:
                raise MeasurementError("code %d at fb's falling edge becomes %d before the next edges (pair at %.4g s)" % (
                    sampled, codes[k], ref_rise[k]))
        last = later
        for wave in q:
            moves = crossings(t, wave, vdd / 2, "both", after=later, before=end)
            if moves.size:
                last = max(last, moves[-1])
        settle[k] = last - later
    return deltas, codes, settle


def supply_power(raw, vdd, start, stop):
    """Mean power drawn from vddt between two times"""
    t = raw["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to average the supply current")
    current = -raw["i(vddt)"][inside]
    return float(np.trapezoid(current, t[inside]) / (t[inside][-1] - t[inside][0]) * vdd)


def sweep(corner, name, delays, period, step=2e-12, at_fall=False, hold=False):
    """Run one transient with one pair of edges per period and read every pair.

    A corner with a seed runs with threshold mismatch drawn from that seed.
    The run leads with one pair that is not returned, because the samplers'
    inner nodes start fully charged at the operating point, which moves the
    first decision by more than a picosecond. hold is passed to deck.
    """
    delays = np.asarray(delays, dtype=float)
    body, tstop = deck(corner, np.concatenate([delays[:1], delays]), period, step=step, hold=hold)
    save = ["v(ref)", "v(fb)", "i(vddt)"] + ["v(q%d)" % i for i in range(STAGES)]
    result = ngspice.run(corner, name, body, levels=("tdc",), save=save, tstop=tstop,
                         seed=corner.seed, mismatch=corner.seed is not None)
    deltas, codes, settle = read_sweep(result.raw, corner.vdd, delays.size + 1, period, at_fall)
    return deltas[1:], codes[1:], settle[1:], result.raw


def centre_delays(found, shift, step=CENTRE_STEP, margin=CENTRE_MARGIN, seed=CENTRE_SEED):
    """Requested delays across code 8 for the centre sweep, in a fixed shuffled order.

    found holds measured transitions, and shift is the measured less the
    requested delay of the earlier sweep. The delays run from the 7-to-8 to
    the 8-to-9 transition with a margin on each side.
    """
    if CENTRE not in found or CENTRE + 1 not in found:
        raise MeasurementError("no transitions around code %d to centre a sweep on" % CENTRE)
    low, high = found[CENTRE], found[CENTRE + 1]
    if not (np.isfinite(low) and np.isfinite(high) and np.isfinite(shift) and high > low):
        raise MeasurementError("code %d runs from %.3g to %.3g s, which bounds no sweep" % (CENTRE, low, high))
    if not (step > 0 and margin >= step):
        raise MeasurementError("the centre sweep needs a positive step and a margin of at least one step")
    delays = np.arange(low - margin, high + margin + step / 2, step) - shift
    np.random.default_rng(seed).shuffle(delays)
    return delays


def measure_centre(corner, name, found, shift, hold=False):
    """Middle of code 8 with the edge pairs one reference period apart, as in the loop"""
    delays = centre_delays(found, shift)
    deltas, codes, _, _ = sweep(corner, name, delays, REFERENCE_PERIOD, hold=hold)
    return offset(transitions(deltas, codes))


def measure_lsb(corner, name="tdc_lsb", coarse=6e-12, fine=2e-12, reach=66e-12, period=500e-12):
    """LSB and centre of the TDC at the corner, from a coarse, a fine and a centre sweep.

    The coarse sweep finds the span; the fine sweep covers it with a few
    steps to spare on each side, and the centre sweep crosses code 8 at the
    reference period. Returns a dict in seconds, the centre under 'offset'.
    """
    coarse_delays = np.arange(-reach, reach + coarse / 2, coarse)
    deltas, codes, _, _ = sweep(corner, name + "_coarse", coarse_delays, period)
    found = transitions(deltas, codes)
    edges = ordered_transitions(found)
    shift = np.mean(deltas - coarse_delays)
    fine_delays = np.arange(edges[0] - shift - 2 * coarse, edges[-1] - shift + 2 * coarse, fine)
    deltas, codes, settle, _ = sweep(corner, name + "_fine", fine_delays, period)
    found = transitions(deltas, codes)
    shift = np.mean(deltas - fine_delays)
    centre = measure_centre(corner, name + "_centre", found, shift)
    return {"lsb": lsb(found), "offset": centre, "span": span(found),
            "first": found[1], "last": found[STAGES], "settle": float(settle.max())}


# Fine windows for the model

WINDOW_KEYS = (1, CENTRE, CENTRE + 1, STAGES)


def window_delays(found, shift, start, stop, step, half, keys=WINDOW_KEYS):
    """Requested delays of a fine grid that lie within half of a coarse transition in keys.

    The grid runs from start to stop by step, as np.arange gives it, and
    found holds transitions in measured time, which lies shift later than
    the requested delay.
    """
    missing = [k for k in keys if k not in found]
    if missing:
        raise MeasurementError("no coarse transitions into codes %s to window" % missing)
    centres = np.array([found[k] for k in keys], dtype=float) - shift
    if not (np.all(np.isfinite(centres)) and np.isfinite(start) and np.isfinite(stop)):
        raise MeasurementError("transitions, shift or grid ends are not finite")
    if not (step > 0 and half >= step and stop > start):
        raise MeasurementError("the fine windows need a positive step, a half-width of at least "
                               "one step and a grid that rises")
    grid = np.arange(start, stop, step)
    near = np.min(np.abs(grid[:, None] - centres[None, :]), axis=1) <= half * (1 + 1e-9)
    return grid[near]


def bracketed(deltas, codes, keys, widest):
    """Transitions into each code in keys, each halfway between sweep points at most widest apart"""
    deltas, codes = sorted_transfer(deltas, codes)
    found = {}
    for k in keys:
        below = deltas[codes < k]
        above = deltas[codes >= k]
        if not (below.size and above.size):
            raise MeasurementError("the sweep does not cross into code %d" % k)
        if above.min() - below.max() > widest:
            raise MeasurementError("the sweep crosses into code %d over %.2f ps, more than %.2f ps"
                                   % (k, (above.min() - below.max()) * 1e12, widest * 1e12))
        found[k] = 0.5 * (below.max() + above.min())
    return found


def measure_windows(corner, name="tdc_windows", coarse=6e-12, fine=2e-12, reach=66e-12,
                    period=500e-12):
    """LSB, span and centre as measure_lsb finds them, from fewer edge pairs.

    The coarse sweep and the fine grid are measure_lsb's, but the fine sweep
    runs only the grid points within one coarse step of the coarse
    transitions into codes 1, 8, 9 and 16, the only ones that the LSB, the
    span and the centre sweep use. The coarse grid, the fine windows and
    the centre sweep's grid each run in two passes (sweep_passes), and each
    of those transitions must fall between neighbouring points of its grid.
    Returns a dict in seconds, the centre under 'offset'.
    """
    coarse_grid = np.arange(-reach, reach + coarse / 2, coarse)
    deltas, codes, asked = sweep_passes(corner, name + "_coarse", coarse_grid, period)
    found = transitions(deltas, codes)
    edges = ordered_transitions(found)
    found.update(bracketed(deltas, codes, WINDOW_KEYS, 1.5 * coarse))
    shift = np.mean(deltas - asked)

    # fine points near the transitions used
    fine_grid = window_delays(found, shift, edges[0] - shift - 2 * coarse,
                              edges[-1] - shift + 2 * coarse, fine, coarse)
    deltas, codes, asked = sweep_passes(corner, name + "_fine", fine_grid, period)
    found = bracketed(deltas, codes, WINDOW_KEYS, 1.5 * fine)
    shift = np.mean(deltas - asked)

    centre = measure_centre_passes(corner, name + "_centre", found, shift)
    first, last = found[1], found[STAGES]
    return {"lsb": (last - first) / (STAGES - 1), "offset": centre, "span": last - first,
            "first": first, "last": last, "fine_points": int(fine_grid.size)}


def between_points(grid, codes, keys=(CENTRE, CENTRE + 1)):
    """Grid points halfway between the even-indexed points that bracket each transition in keys.

    grid is a rising grid, and codes the codes of grid[::2] in the same
    order, which must not fall. Returns the odd-indexed points that
    lie between the last point below each code and the first one at or
    above it, in rising order.
    """
    grid = np.asarray(grid, dtype=float)
    codes = np.asarray(codes)
    if grid.ndim != 1 or grid.size < 3 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise MeasurementError("the grid must rise through three or more finite points")
    if codes.shape != grid[::2].shape:
        raise MeasurementError("one code is needed for each even-indexed grid point")
    if np.any(np.diff(codes) < 0):
        raise MeasurementError("codes fall along the grid: %s" % " ".join(str(c) for c in codes))
    points = set()
    for k in keys:
        above = np.nonzero(codes >= k)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasurementError("the first pass does not cross into code %d" % k)
        points.add(2 * above[0] - 1)
    return grid[sorted(points)]


def sweep_passes(corner, name, grid, period, keys=WINDOW_KEYS, seed=None):
    """Sweep a rising grid in two runs: its even-indexed points, then the points between them.

    The second run takes the odd-indexed points that between_points finds
    for keys. The first run goes in rising order, or shuffled with seed.
    Returns the measured differences and codes of both runs and the
    requested delays.
    """
    grid = np.asarray(grid, dtype=float)
    first = grid[::2]
    order = np.arange(first.size)
    if seed is not None:
        order = np.random.default_rng(seed).permutation(first.size)
    deltas, codes, _, _ = sweep(corner, name + "_first", first[order], period)
    ranked = np.empty_like(codes)
    ranked[order] = codes
    second = between_points(grid, ranked, keys)
    more_deltas, more_codes, _, _ = sweep(corner, name + "_second", second, period)
    return (np.concatenate([deltas, more_deltas]), np.concatenate([codes, more_codes]),
            np.concatenate([first[order], second]))


def measure_centre_passes(corner, name, found, shift):
    """Middle of code 8 as measure_centre finds it, from its own grid in two runs.

    The first run takes every other point of the 1 ps grid, in a fixed
    shuffled order, which brackets each edge of code 8 within 2 ps, and the
    second the grid points in those brackets, so that each edge again lies
    between neighbouring points of the grid, from fewer edge pairs.
    """
    grid = np.sort(centre_delays(found, shift))
    deltas, codes, _ = sweep_passes(corner, name, grid, REFERENCE_PERIOD, (CENTRE, CENTRE + 1),
                                    seed=CENTRE_SEED)
    return offset(bracketed(deltas, codes, (CENTRE, CENTRE + 1), 1.5 * CENTRE_STEP))
