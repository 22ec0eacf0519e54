"""Vernier TDC codes, saturation, LSB and power"""

import sys

import numpy as np

from sievephase import ngspice
from sievephase import tdc
from sievephase.extras import extras_mode

# Sweeps repeat an edge pair every 500 ps, since a code depends only on its own
# pair and the line has settled well before the next one. Pairs beyond the span
# are 1 ns apart, because with fb leading by over 150 ps the last stages at ss_hot
# would still see the ref pulse of the pair before. Hold and power come from a
# separate run at the 300 MHz reference.
SWEEP_PERIOD = 500e-12
BEYOND_PERIOD = 1e-9
COARSE_STEP = 8e-12
COARSE_REACH = 64e-12
FINE_STEP = 1e-12
FINE_MARGIN = 5e-12
BEYOND = (10e-12, 20e-12, 40e-12, 70e-12, 100e-12, 150e-12)
SHUFFLE_SEED = 7
WIDENINGS = 2

# Every deck holds four line nodes at their rest values for its operating point,
# which otherwise fails at ff -40 C with resistors and capacitors at 1.15.
HOLD = True


def widened(coarse, low_found, high_found):
    """Further coarse delays, one reach beyond each end of the sweep whose end code is missing"""
    coarse = np.asarray(coarse, dtype=float)
    if coarse.ndim != 1 or coarse.size < 2 or not np.all(np.isfinite(coarse)):
        raise tdc.MeasurementError("garbled coarse sweep")
    if low_found and high_found:
        raise tdc.MeasurementError("both end codes are found, so nothing needs adding")
    steps = np.arange(1, int(round(COARSE_REACH / COARSE_STEP)) + 1) * COARSE_STEP
    parts = []
    if not low_found:
        parts.append(coarse.min() - steps[::-1])
    if not high_found:
        parts.append(coarse.max() + steps)
    return np.concatenate(parts)


def main(extras=False):
    corner = ngspice.Corner.from_env()
    ngspice.progress("tdc%s at %s, %.3f V, %g C, wire x%g"
                     % (" extras" if extras else "", corner.name, corner.vdd, corner.temp,
                        corner.params["wire"]))
    if corner.seed is not None:
        ngspice.progress("threshold mismatch from seed %d" % corner.seed)

    # Locate the span, reaching further out on a side whose end code is missing
    coarse = np.arange(-COARSE_REACH, COARSE_REACH + COARSE_STEP / 2, COARSE_STEP)
    deltas, codes, _, _ = tdc.sweep(corner, "tdc_coarse", coarse, SWEEP_PERIOD, hold=HOLD)
    for extra in range(WIDENINGS + 1):
        found = tdc.transitions(deltas, codes)
        if 1 in found and tdc.STAGES in found:
            break
        if extra == WIDENINGS:
            raise tdc.MeasurementError("the coarse sweep from %.0f to %.0f ps does not reach both end codes"
                                       % (coarse[0] * 1e12, coarse[-1] * 1e12))
        more = widened(coarse, 1 in found, tdc.STAGES in found)
        ngspice.progress("coarse sweep: an end code is missing, so %.0f to %.0f ps are added"
                         % (more.min() * 1e12, more.max() * 1e12))
        more_deltas, more_codes, _, _ = tdc.sweep(
            corner, "tdc_coarse_%d" % (extra + 1), more, SWEEP_PERIOD, hold=HOLD)
        order = np.argsort(np.concatenate([coarse, more]))
        coarse = np.concatenate([coarse, more])[order]
        deltas = np.concatenate([deltas, more_deltas])[order]
        codes = np.concatenate([codes, more_codes])[order]
    first, last = found[1], found[tdc.STAGES]
    path = float(np.mean(deltas - coarse))
    ngspice.progress("coarse sweep: transitions from %.1f to %.1f ps" % (first * 1e12, last * 1e12))

    # Sweep the span finely, in a shuffled order so that each pair follows an unrelated one
    fine = np.arange(first - path - FINE_MARGIN, last - path + FINE_MARGIN, FINE_STEP)
    np.random.default_rng(SHUFFLE_SEED).shuffle(fine)
    fine_deltas, fine_codes, fine_settle, _ = tdc.sweep(corner, "tdc_fine", fine, SWEEP_PERIOD, hold=HOLD)
    found = tdc.transitions(fine_deltas, fine_codes)
    ngspice.progress("fine sweep: %d pairs, %d transitions" % (fine.size, len(found)))

    # Cross code 8 at the reference period for the centre, which only the extras report
    path = float(np.mean(fine_deltas - fine))
    if extras:
        centre = tdc.measure_centre(corner, "tdc_centre", found, path, hold=HOLD)
        ngspice.progress("centre sweep at the reference period: middle of code 8 at %+.2f ps"
                         % (centre * 1e12))

    # Step beyond each end of the span
    ends = tdc.ordered_transitions(found)
    beyond = np.concatenate([ends[0] - path - np.array(BEYOND)[::-1], ends[-1] - path + np.array(BEYOND)])
    far_deltas, far_codes, _, _ = tdc.sweep(corner, "tdc_beyond", beyond, BEYOND_PERIOD, hold=HOLD)
    ngspice.progress("beyond the span: codes %s" % " ".join(str(c) for c in far_codes))

    # Hold the codes through a 300 MHz period and take the power
    held = np.array([ends[0] - path - 30e-12, ends[7] - path, 0.0 - path, ends[-1] - path + 30e-12, ends[11] - path])
    hold_deltas, hold_codes, hold_settle, raw = tdc.sweep(
        corner, "tdc_hold", held, tdc.REFERENCE_PERIOD, at_fall=True, hold=HOLD)
    ngspice.progress("300 MHz run: codes %s held to the next edges" % " ".join(str(c) for c in hold_codes))

    # Check for a falling code inside the span, and count wrong end codes beyond it
    # (the 300 MHz pairs count only beyond the span, since one sits on a transition on purpose)
    all_deltas = np.concatenate([deltas, fine_deltas, far_deltas, hold_deltas])
    all_codes = np.concatenate([codes, fine_codes, far_codes, hold_codes])
    swept = np.concatenate([np.ones(deltas.size + fine_deltas.size + far_deltas.size, dtype=bool),
                            np.zeros(hold_deltas.size, dtype=bool)])
    inside = (all_deltas >= ends[0]) & (all_deltas <= ends[-1])
    tdc.sorted_transfer(all_deltas[inside & swept], all_codes[inside & swept])
    all_deltas = all_deltas[swept | ~inside]
    all_codes = all_codes[swept | ~inside]
    settle = max(fine_settle.max(), hold_settle.max())

    # Report the judged figures, or else the rest with the centre as the middle of code 8
    if not extras:
        ngspice.emit("missing_codes", len(tdc.missing_codes(all_codes)))
        ngspice.emit("saturation_errors", tdc.saturation_errors(all_deltas, all_codes, found))
        ngspice.emit("lsb_ps", tdc.lsb(found) * 1e12)
        return 0
    start = 0.5e-9 + tdc.REFERENCE_PERIOD - tdc.EDGE
    power = tdc.supply_power(raw, corner.vdd, start, start + (held.size - 1) * tdc.REFERENCE_PERIOD)
    ngspice.emit("centre_ps", centre * 1e12)
    ngspice.emit("dnl_lsb_max", float(np.max(np.abs(tdc.dnl(found)))))
    ngspice.emit("span_ps", tdc.span(found) * 1e12)
    ngspice.emit("settle_ps", settle * 1e12)
    ngspice.emit("power_mw", power * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main(extras_mode(sys.argv[1:])))
