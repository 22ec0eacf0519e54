"""Ring DCO bench"""

import sys

from sievephase import dco, ngspice
from sievephase.extras import extras_mode
from sievephase.ngspice import progress

TARGET = 4.8e9
# Drift tracking switches once the fine code passes 7/8 of its range or falls below 1/8.
SWITCH_UP_FROM = 225
SWITCH_DOWN_FROM = 31


def main(extras=False):
    corner = ngspice.Corner.from_env()
    progress("dco %s at %s, %g C, vdd %g V, schematic with bias, buffers and lanes"
             % ("extras" if extras else "bench", corner.name, corner.temp, corner.vdd))

    # find the code ends
    period_low, period_high = dco.end_periods(corner)
    progress("ends: %.4f GHz at the lowest code, %.4f GHz at the highest"
             % (1e-9 / period_low, 1e-9 / period_high))

    # sweep every band at both fine ends
    table, runs = dco.sweep(corner, (period_low, period_high))
    for band, (low, high) in enumerate(table):
        progress("band %2d: %.4f to %.4f GHz" % (band, low / 1e9, high / 1e9))
    overlaps = dco.run_overlaps(runs)
    steps = dco.run_band_steps(runs)
    worst = int(overlaps.argmin())
    progress("least overlap between bands %d and %d, largest step between bands %d and %d"
             % (worst, worst + 1, int(steps.argmax()), int(steps.argmax()) + 1))

    # stop here in CI, since no row judges the figures below
    if not extras:
        ngspice.emit("fmin_ghz", table[0, 0] / 1e9)
        ngspice.emit("fmax_ghz", table[-1, 1] / 1e9)
        ngspice.emit("overlap_pct", 100 * overlaps.min())
        return

    # measure at the code nearest 4.8 GHz
    coarse, fine = dco.closest_code(table, TARGET)
    if not table[0, 0] <= TARGET <= table[-1, 1]:
        progress("4.8 GHz lies outside the range, so the end code %d/%d stands in" % (coarse, fine))
    lsb = dco.fine_lsb(table, coarse)
    period = 1 / (table[coarse, 0] + (table[coarse, 1] - table[coarse, 0]) * fine / dco.FINE_MAX)
    (nominal, raised, lowered), power = dco.supply_run(corner, coarse, fine, period)
    progress("code %d/%d: %.4f GHz, %.4f GHz at +1 %% supply, %.4f GHz at -1 %%"
             % (coarse, fine, nominal / 1e9, raised / 1e9, lowered / 1e9))

    # start from rest and from the common-mode latch
    started = 1
    for common_mode, name in ((False, "dco_start_ramp"), (True, "dco_start_latched")):
        try:
            held, lags, frequency = dco.startup_run(corner, coarse, fine, 1 / nominal,
                                                    common_mode, name)
        except dco.DcoError as error:
            # a ring that does not run is a result of this check, not a failed measurement
            progress("%s: no start, %s" % (name, error))
            started = 0
            continue
        ordered = dco.phase_order_ok(lags)
        # after the ramp the bias is still settling, so only the latched start is held to the frequency
        near = abs(frequency / nominal - 1) < 0.02 or not common_mode
        progress("%s: rest state held %s, lags %s deg, %.4f GHz"
                 % (name, held, " ".join("%.0f" % x for x in lags), frequency / 1e9))
        if not (held and ordered and near):
            started = 0

    # measure the drift switch at the band nearest 4.8 GHz and at the carry near it
    carry = dco.carry_band(coarse)
    cases = [(coarse, SWITCH_UP_FROM, True), (coarse, SWITCH_DOWN_FROM, False),
             (carry, SWITCH_UP_FROM, True), (carry + 1, SWITCH_DOWN_FROM, False)]
    cases = [c for c in cases if 0 <= (c[0] + 1 if c[2] else c[0] - 1) <= dco.COARSE_MAX]
    hits = []
    for band, fine, up in dict.fromkeys(cases):
        step = dco.drift_step(table, band, fine, up)
        after = dco.switch_codes(band, fine, up, step)
        name = "dco_switch_%d_%d_%s" % (band, fine, "up" if up else "down")
        hit = dco.switch_hit(corner, band, fine, up, step, name)
        progress("switch %d/%d to %d/%d (step %d codes): hit %+.2f ps"
                 % (band, fine, after[0], after[1], step, hit * 1e12))
        hits.append(hit)

    ngspice.emit("fine_lsb_mhz", lsb / 1e6)
    ngspice.emit("band_step_max_pct", 100 * steps.max())
    ngspice.emit("supply_mhz_per_pct", (raised - lowered) / 2 / 1e6)
    ngspice.emit("power_mw", power * 1e3)
    ngspice.emit("started", started)
    ngspice.emit("switch_hit_ps", abs(dco.worst_hit(hits)) * 1e12)


if __name__ == "__main__":
    try:
        main(extras_mode(sys.argv[1:]))
    except (ngspice.SimulationError, dco.DcoError, ValueError) as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
