"""Phase-domain model fitted to the blocks at the corner"""

import resource
import sys
from contextlib import contextmanager

import numpy as np

from model import coldstart, controller, drift, isf, limitcycle, loop, noise, timedomain
from model.harness import HarnessError, LoopCosimPorts, run_job
from model.parameters import (FINE_MAX, BandTable, DeviceNoise, OperatingPoint, ParameterError,
                              Parameters, Restart, Tdc)
from model.plant import DIVIDE, Plant
from sievephase import cosim, dco, divider, loopgain, ngspice, ringnoise, tdc
from sievephase.extras import extras_mode
from sievephase.ngspice import emit, progress

TARGETS = ((4.0e9, 250e6), (4.8e9, 300e6))
NEAR_BANDS = 2
# The band that holds 4.8 GHz moves by up to seven bands over the temperature range, so the
# corner's table reaches eight bands either side of the lock band for the drift runs.
DRIFT_BANDS = 8
TEMPERATURES = (-40.0, 0.0, 40.0, 85.0, 125.0)
# The ring's frequency moves by several percent over the temperature range at every corner,
# so a smaller move means that the deck's .temp line did not act.
LEAST_TEMPERATURE_MOVE = 0.01
DRIFT_HIGH = FINE_MAX - FINE_MAX // 8
DRIFT_LOW = FINE_MAX // 8
RESTART_POINTS = 8
# The first fb edge comes at most 1.1 ns after a release at the three corners, inside the four
# DCO periods and 0.5 ns that each release is given before rst rises again.
RESTART_WAIT = 0.5e-9
# The switch hit comes within 0.04 ps of its 30 ns figure by 15 ns after the switch at tt and
# ff_cold, so the model's switch runs stop there.
SWITCH_SPAN = 15e-9
ISF_KICKS = 24

LIMIT_SETTLE = 300
LIMIT_RECORD = 3000
KP_SCALES = (0.75, 0.82, 0.9, 1.0, 1.1, 1.2, 1.3)
KI_SCALES = (0.2, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8)
LATTICE_KP_SHIFT = 5
LATTICE_KI_SHIFT = 7
MOST_CANDIDATES = 60
LOCK_WINDOW = 16
BANDWIDTH_ROW = (6.4e6, 9.6e6)
MARGIN_ROW = 55.0

# Register page after calibration: operating and acquisition pairs, gain ratio, learned steps
PAGE = ("CAL_KP_MANT", "CAL_KP_SHIFT", "CAL_KI_MANT", "CAL_KI_SHIFT",
        "ACQ_KP_MANT", "ACQ_KP_SHIFT", "ACQ_KI_MANT", "ACQ_KI_SHIFT",
        "RATIO_LOW", "RATIO_HIGH", "STEP_UP", "STEP_DOWN")


class MissingPart(RuntimeError):
    pass


def cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in usage)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextmanager
def stage(name):
    """Print the CPU of one stage, its finished ngspice and Icarus runs apart from Python's own"""
    total, children = cpu(), children_cpu()
    yield
    total, children = cpu() - total, children_cpu() - children
    progress("cpu: %s took %.2f min (%.2f in simulators, %.2f in Python)"
             % (name, total / 60, children / 60, (total - children) / 60))


def near(band):
    return [b for b in range(band - NEAR_BANDS, band + NEAR_BANDS + 1) if 0 <= b <= dco.COARSE_MAX]


def drift_step(table, band, fine, up, temperature):
    """Fine step that keeps the frequency when drift tracking moves one band up or down"""
    target = table.frequency(band, fine, temperature)
    other = band + 1 if up else band - 1
    low, high = table.ends(other, temperature)
    if not low <= target <= high:
        raise ParameterError("band %d does not reach %.4g Hz" % (other, target))
    share = (1 / low - 1 / target) / (1 / low - 1 / high)
    return abs(fine - int(round(FINE_MAX * share)))


def switch_band(table, lock, up):
    """Band that a drift switch leaves: the lock band, or its neighbour at the end of the table"""
    if up:
        return lock if lock + 1 in table.bands else lock - 1
    return lock if lock - 1 in table.bands else lock + 1


def measure(corner, missing):
    """Every parameter of the model, from transistor runs at this corner"""
    points = []
    codes = []
    with stage("codes near 4.0 and 4.8 GHz"):
        # run the code space's corners once for both targets
        try:
            span = dco.code_span(corner)
        except dco.DcoError as error:
            # at ff_cold the search's first window, after the step to band 63, can fail to settle
            progress("the code span run stopped (%s), so the codes are searched from the slow end"
                     % error)
            span = None
        for target, ref in TARGETS:
            code = None
            if span is not None:
                try:
                    code = dco.nearest_code(corner, target, span=span)
                except dco.DcoError as error:
                    progress("dco.nearest_code stopped (%s), so the code is searched from the "
                             "slow end" % error)
            if code is None:
                code = ringnoise.slow_end_code(corner, target,
                                               name="model_code_%.0f" % (target / 1e8))
            progress("near %.1f GHz: band %d fine %d at %.4f GHz, %.3f MHz per fine LSB"
                     % (target / 1e9, code.coarse, code.fine, code.frequency / 1e9, code.gain / 1e6))
            codes.append(code)
            points.append(OperatingPoint(target, ref, code.coarse, code.fine, code.frequency,
                                         code.gain))

    # band tables at the corner
    reach = range(points[1].coarse - DRIFT_BANDS, points[1].coarse + DRIFT_BANDS + 1)
    bands = sorted(set(near(points[0].coarse)) | {b for b in reach if 0 <= b <= dco.COARSE_MAX})
    with stage("band table"):
        table = ringnoise.band_run(corner, bands, TARGETS[0][0], "model_bands")
    for band, (low, high) in zip(bands, table):
        progress("band %d: %.4f to %.4f GHz" % (band, low / 1e9, high / 1e9))
    corner_bands = BandTable(bands, [corner.temp], table[:, :1], table[:, 1:])

    # bands near 4.8 GHz over temperature
    top = near(points[1].coarse)
    lows, highs = [], []
    for temperature in TEMPERATURES:
        with stage("bands at %+.0f C" % temperature):
            table = ringnoise.band_run(corner, top, TARGETS[1][0],
                                       "model_bands_%+.0fC" % temperature, temperature=temperature)
        lows.append(table[:, 0])
        highs.append(table[:, 1])
        progress("%+.0f C: band %d from %.4f to %.4f GHz" % (
            temperature, points[1].coarse, table[top.index(points[1].coarse), 0] / 1e9,
            table[top.index(points[1].coarse), 1] / 1e9))
    hot_cold = BandTable(top, list(TEMPERATURES), np.array(lows).T, np.array(highs).T)
    row = hot_cold.row(points[1].coarse)
    move = abs(hot_cold.high[row, -1] / hot_cold.high[row, 0] - 1)
    progress("check: band %d moves %.1f %% from -40 to 125 C (at least %.0f %% needed)"
             % (points[1].coarse, 100 * move, 100 * LEAST_TEMPERATURE_MOVE))
    if move < LEAST_TEMPERATURE_MOVE:
        raise ParameterError("the DCO frequency does not move with the deck's .temp line")
    at_corner = hot_cold.ends(points[1].coarse, corner.temp)[1]
    measured = corner_bands.ends(points[1].coarse, corner.temp)[1]
    progress("check: band %d top at %g C is %.4f GHz from the temperature runs, %.4f GHz measured"
             % (points[1].coarse, corner.temp, at_corner / 1e9, measured / 1e9))

    # TDC
    with stage("TDC"):
        fit = tdc.measure_windows(corner, name="model_tdc")
    tdc_model = Tdc(lsb_s=fit["lsb"], span_s=fit["span"], centre_s=fit["offset"])
    progress("TDC: LSB %.3f ps, span %.2f ps, centre %.2f ps (%d fine points)"
             % (fit["lsb"] * 1e12, fit["span"] * 1e12, fit["offset"] * 1e12, fit["fine_points"]))

    # drift-switch hit and divider restart, from the blocks' own functions
    lock = points[1]
    hits = {}
    for up, fine in ((True, DRIFT_HIGH), (False, DRIFT_LOW)):
        band = switch_band(corner_bands, lock.coarse, up)
        step = drift_step(corner_bands, band, fine, up, corner.temp)
        progress("drift switch %s from band %d fine %d, fine step %d"
                 % ("up" if up else "down", band, fine, step))
        if not hasattr(dco, "switch_hit"):
            missing.append("sievephase.dco.switch_hit is missing, so the drift-switch hit is not measured")
            break
        with stage("drift switch %s" % ("up" if up else "down")):
            hits[up] = dco.switch_hit(corner, band, fine, up, step,
                                      "model_switch_%s" % ("up" if up else "down"),
                                      span=SWITCH_SPAN)
        progress("drift switch %s: hit %.2f ps" % ("up" if up else "down", hits[up] * 1e12))
    restart = None
    if not hasattr(divider, "retimed_spread"):
        missing.append("sievephase.divider.retimed_spread is missing, so the restart spread is not measured")
    else:
        # reuse the 4.8 GHz code, which is the code that restart_spread would search for again
        with stage("divider restart"):
            spread = divider.retimed_spread(corner, codes[1], points=RESTART_POINTS,
                                            name="model_restart", wait=RESTART_WAIT)
        restart = Restart(delays_s=spread["delays"])
        progress("divider restart: mean %.2f ps, spread %.2f ps"
                 % (spread["mean"] * 1e12, spread["spread"] * 1e12))

    # ring ISF from kicks, and the stage's noise at the cycle's bias points
    with stage("ISF kicks"):
        edges, kicks, charges, raw = ringnoise.kick_run(corner, lock.coarse, lock.fine,
                                                        1 / lock.frequency_hz, count=ISF_KICKS)
    sensitivity = isf.extract(edges, kicks, charges, nodes=dco.PHASES)
    progress("ISF from %d kicks of %.1f fC: period %.2f ps, shift from %.3f to %.3f ps per fC"
             % (ISF_KICKS, charges[0] * 1e15, sensitivity.period_s * 1e12,
                sensitivity.shift_per_charge.min() * 1e-3, sensitivity.shift_per_charge.max() * 1e-3))
    x, voltages = ringnoise.cycle_bias(raw, edges, kicks[0])
    with stage("stage noise"):
        white, flicker, _ = ringnoise.stage_noise(corner, voltages)
    device_noise = DeviceNoise(x=x, white=white, flicker=flicker)

    return Parameters(corner=corner.name, temperature=corner.temp, points=points,
                      bands=corner_bands, bands_temperature=hot_cold, tdc=tdc_model,
                      isf=sensitivity, device_noise=device_noise,
                      switch_hit_up_s=hits.get(True), switch_hit_down_s=hits.get(False),
                      restart=restart, source="benches/model.py at %s" % corner.name)


def read_pairs(missing):
    """(name, address) of the register page that the cold starts read, or None where the map lacks it"""
    absent = [name for name in PAGE if name not in controller.REGISTERS]
    if not hasattr(controller, "calibration_values"):
        absent.append("calibration_values")
    if absent:
        missing.append("model.controller has no %s, so the calibrated gains are not read and the "
                       "loop rows and the jitter estimate are not printed" % ", ".join(absent))
        return None
    return [(name, controller.REGISTERS[name]) for name in PAGE]


def shipped_cases(parameters, starts, missing):
    """Loop cases of the operating pair that each locked cold start read, and those at its lock code.

    Both come as dicts by reference frequency.
    """
    table, _ = controller.complete_bands(parameters.bands)
    found, at_lock = {}, {}
    for start in starts:
        cases, locks = [], []
        for delay, took, ordered, codes, reads in zip(start.delays_s, start.lock_s, start.ordered,
                                                      start.codes, start.registers):
            if took is None or not ordered or codes is None:
                continue
            values = controller.calibration_values(reads)
            label = "%.0f MHz, restart %.1f ps" % (start.ref_hz / 1e6, delay * 1e12)
            progress("%s: operating pair kp %d/2^%d ki %d/2^%d, acquisition kp %d/2^%d ki %d/2^%d, "
                     "ratio %.4f, steps up %d down %d, lock at band %d fine %d"
                     % (label, values["kp_mant"], values["kp_shift"], values["ki_mant"],
                        values["ki_shift"], values["acquire_kp_mant"], values["acquire_kp_shift"],
                        values["acquire_ki_mant"], values["acquire_ki_shift"], values["ratio"],
                        values["step_up"], values["step_down"], codes[0], codes[1]))
            low, lock, high = loop.shipped_cases(label, values, table, codes[0], codes[1],
                                                 parameters.tdc.lsb_s, start.ref_hz,
                                                 parameters.temperature)
            cases += [low, lock, high]
            locks.append(lock)
        if not cases:
            missing.append("no cold start at %.0f MHz locked after its calibration, so its gains "
                           "were not read" % (start.ref_hz / 1e6))
        found[start.ref_hz] = cases
        at_lock[start.ref_hz] = locks
    return found, at_lock


def report_loop(found):
    cases = [case for ref in sorted(found) for case in found[ref]]
    for case in cases:
        progress("loop %s: %.3f MHz per LSB, kp %d/2^%d ki %d/2^%d, bandwidth %.2f MHz, margin %.1f deg"
                 % (case.label, case.fine_gain_hz / 1e6, case.gains.kp_mant, case.gains.kp_shift,
                    case.gains.ki_mant, case.gains.ki_shift, case.bandwidth_hz / 1e6, case.margin_deg))
    low, high = loop.bandwidth_ends(cases)
    progress("loop bandwidth from %.2f MHz (%s) to %.2f MHz (%s)"
             % (low.bandwidth_hz / 1e6, low.label, high.bandwidth_hz / 1e6, high.label))
    worst = loop.worst_margin(cases)
    progress("least margin %.1f deg (%s)" % (worst.margin_deg, worst.label))
    emit("bandwidth_mhz", loop.worst_bandwidth(cases).bandwidth_hz / 1e6)
    emit("phase_margin_deg", worst.margin_deg)


def report_noise(corner, parameters, cases):
    """Jitter at 4.8 GHz, worst over the operating pairs read at 300 MHz, each at its lock code.

    The loop sees the plant's fine gain, on which the pair was calibrated,
    and the fine modulator's steps take the gain measured at the 4.8 GHz code.
    """
    point = parameters.point(TARGETS[1][0])
    white = noise.dco_white(parameters.isf, parameters.device_noise)
    flicker = noise.dco_flicker(parameters.isf, parameters.device_noise)
    f = noise.grid()
    budgets = {}
    for case in cases:
        pair = (case.gains.kp_mant, case.gains.kp_shift, case.gains.ki_mant, case.gains.ki_shift)
        if pair in budgets:
            continue
        closed = loop.closed_loop(case.fine_gain_hz, parameters.tdc.lsb_s, point.ref_hz, case.gains)
        budgets[pair] = noise.budget(closed, f, parameters.tdc.lsb_s, point.ref_hz,
                                     DIVIDE * point.ref_hz, point.fine_gain_hz, white, flicker)
        progress("estimate: %.3f ps with kp %d/2^%d ki %d/2^%d (%s)"
                 % ((budgets[pair].total * 1e12,) + pair + (case.label,)))
    budget = max(budgets.values(), key=lambda b: b.total)
    for offset in (1e5, 1e6, 1e7):
        progress("estimate: free-running DCO %.1f dBc/Hz at %.0e Hz offset"
                 % (noise.jitter_to_dbc(noise.dco_density(offset, white, flicker), 4.8e9), offset))
    progress("estimate (model, not a measurement): random jitter 10 kHz to 100 MHz at 4.8 GHz")
    emit("rj_ps", budget.total * 1e12)
    for name in ("tdc", "dco", "fine", "ref"):
        emit("rj_%s_ps" % name, budget.rms[name] * 1e12)
    plot_noise(corner, budget, 4.8e9)


def plot_noise(corner, budget, dco_hz):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    labels = {"tdc": "TDC quantisation", "dco": "DCO (ISF and .noise)",
              "fine": "fine-code modulator", "ref": "reference floor"}
    for name, density in budget.densities.items():
        axis.semilogx(budget.f, noise.jitter_to_dbc(density, dco_hz), lw=1.0,
                      label="%s, %.2f ps" % (labels[name], budget.rms[name] * 1e12))
    total = sum(budget.densities.values())
    axis.semilogx(budget.f, noise.jitter_to_dbc(total, dco_hz), "k", lw=1.2,
                  label="total, %.2f ps rms" % (budget.total * 1e12))
    axis.set_ylim(-180, None)
    axis.set_xlabel("offset from 4.8 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Closed-loop phase noise at %s, model estimate" % corner.name, fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    path = corner.workdir / "phase_noise.png"
    figure.savefig(path, dpi=72)
    plt.close(figure)
    progress("phase noise plot %s" % path)


def lattice_gains(low, high, finest_shift):
    """Register gains m 2^-s in [low, high] with s at most finest_shift, smallest shift first.

    A gain on a coarse lattice keeps the integrator's fraction, and with it the
    modulator's dither, on few values, which shortens the locked limit cycle.
    """
    values = []
    for shift in range(finest_shift + 1):
        for mant in range(1, loopgain.MANTISSA_MAX + 1):
            value = mant * 2.0 ** -shift
            if low <= value <= high and (mant % 2 == 1 or shift == 0):
                values.append((mant, shift))
    return values


def limit_candidates(parameters, point):
    """Register gains around the calibrated ones that keep the bandwidth and margin rows.

    The candidates are the calibrated gains scaled on a grid, and gains on a
    coarse lattice near them.
    """
    designed = loop.calibrated(point, parameters.tdc.lsb_s)
    table = parameters.bands_temperature
    gains_over = loop.roaming_gains(table, point, parameters.temperature).values()
    pairs = [(loopgain.quantise(designed.kp * a), loopgain.quantise(designed.ki * b))
             for a in KP_SCALES for b in KI_SCALES]
    pairs += [(kp, ki)
              for kp in lattice_gains(designed.kp * KP_SCALES[0], designed.kp * KP_SCALES[-1],
                                      LATTICE_KP_SHIFT)
              for ki in lattice_gains(designed.ki * KI_SCALES[0], designed.ki * KI_SCALES[-1],
                                      LATTICE_KI_SHIFT)]
    seen = []
    for kp, ki in pairs:
        if (kp, ki) in seen:
            continue
        kp_value, ki_value = kp[0] * 2.0 ** -kp[1], ki[0] * 2.0 ** -ki[1]
        try:
            results = [loopgain.response(loop.plant(k, parameters.tdc.lsb_s, point.ref_hz),
                                         kp_value, ki_value) for k in gains_over]
        except loopgain.GainError:
            continue
        if all(BANDWIDTH_ROW[0] <= r.bandwidth_hz <= BANDWIDTH_ROW[1]
               and r.margin_deg >= MARGIN_ROW for r in results):
            seen.append((kp, ki))
        if len(seen) >= MOST_CANDIDATES:
            break
    return seen


def report_limit_cycle(corner, parameters):
    point = parameters.point(TARGETS[1][0])
    candidates = limit_candidates(parameters, point)
    if not candidates:
        raise ParameterError("no register gains keep the bandwidth and margin rows")
    plant = Plant.from_parameters(parameters, point.ref_hz, point.coarse, point.fine)
    coarse, fine = plant.code_for(DIVIDE * point.ref_hz)
    plant = Plant.from_parameters(parameters, point.ref_hz, coarse, fine)
    progress("limit cycle from band %d fine %d, %.4f GHz in the plant"
             % (coarse, fine, plant.frequency / 1e9))
    cases = []
    for (kp_mant, kp_shift), (ki_mant, ki_shift) in candidates:
        settings = cosim.Settings(kp_mant, kp_shift, ki_mant, ki_shift, LOCK_WINDOW, coarse, fine)
        cases.append(timedomain.case(plant.describe(), point.ref_hz, settings, 0.0,
                                     LIMIT_SETTLE + LIMIT_RECORD))
    progress("limit cycle: %d gain settings in one Icarus run of the shipped loop logic" % len(cases))
    results = run_job({"cases": cases}, corner.workdir / "model_cosim",
                      LoopCosimPorts(cosim.Settings(**cases[0]["settings"])))
    found = []
    for (kp, ki), result in zip(candidates, results):
        errors = np.asarray(result["error_s"])[LIMIT_SETTLE:]
        codes = np.asarray(result["code"])[LIMIT_SETTLE:]
        if np.any((codes == 0) | (codes == 16)):
            progress("gains kp %d/2^%d ki %d/2^%d: TDC saturated in lock, left out" % (kp + ki))
            continue
        cycle = limitcycle.find(errors, parameters.tdc.lsb_s, codes)
        found.append((cycle, kp, ki, errors))
        if np.isinf(cycle.mismatch_s):
            progress("gains kp %d/2^%d ki %d/2^%d: TDC code %d throughout %d cycles, so the cycle is "
                     "longer than the record; peak-to-peak %.2f ps"
                     % (kp + ki + (codes[0], codes.size, cycle.peak_to_peak_s * 1e12)))
            continue
        progress("gains kp %d/2^%d ki %d/2^%d: period %d (%s), mismatch %.2f ps, peak-to-peak %.2f ps"
                 % (kp + ki + (cycle.period, "repeats" if cycle.repeats else "does not repeat",
                                cycle.mismatch_s * 1e12, cycle.peak_to_peak_s * 1e12)))
    if not found:
        raise ParameterError("the TDC saturated in lock with every gain setting")
    repeating = [item for item in found if item[0].repeats]
    moving = [item for item in found if np.isfinite(item[0].mismatch_s)]
    if repeating:
        cycle, kp, ki, errors = min(repeating, key=lambda item: item[0].peak_to_peak_s)
    elif moving:
        cycle, kp, ki, errors = min(moving, key=lambda item: item[0].mismatch_s)
        progress("no gain setting within the bandwidth and margin rows repeats within %d cycles; "
                 "the best is printed" % limitcycle.LONGEST)
    else:
        cycle, kp, ki, errors = min(found, key=lambda item: item[0].peak_to_peak_s)
        progress("with every gain setting the TDC code stays put through the record, so the limit "
                 "cycle is longer than %d cycles" % errors.size)
    progress("limit cycle chosen: kp %d/2^%d ki %d/2^%d" % (kp + ki))
    response = loopgain.response(loop.plant(point.fine_gain_hz, parameters.tdc.lsb_s, point.ref_hz),
                                 kp[0] * 2.0 ** -kp[1], ki[0] * 2.0 ** -ki[1])
    emit("limit_cycle_cycles", cycle.period)
    emit("limit_cycle_repeats", int(cycle.repeats))
    emit("limit_cycle_pp_ps", cycle.peak_to_peak_s * 1e12)
    emit("limit_cycle_cover_cycles", limitcycle.cover(errors, parameters.tdc.lsb_s))
    emit("limit_cycle_kp_mant", kp[0])
    emit("limit_cycle_kp_shift", kp[1])
    emit("limit_cycle_ki_mant", ki[0])
    emit("limit_cycle_ki_shift", ki[1])
    emit("limit_cycle_bandwidth_mhz", response.bandwidth_hz / 1e6)
    emit("limit_cycle_margin_deg", response.margin_deg)


# Controller around the plant

def report_cold_start(parameters, workdir, reads):
    """Cold start over the restart spread at both references, each start reading the register page.

    Each start writes the operating pair for its reference, as the datasheet asks.
    """
    starts = []
    for _, ref in TARGETS:
        with stage("cold starts at %.0f MHz" % (ref / 1e6)):
            writes = controller.operating_writes(ref)
            progress("cold starts at %.0f MHz: operating pair %s written after reset"
                     % (ref / 1e6, ", ".join("%d" % w["value"] for w in writes if w["op"] == "write")))
            starts.append(coldstart.cold_start(parameters, ref, workdir, reads=reads or (),
                                               writes=writes))
    for start in starts:
        if not start.locked:
            progress("cold start at %.0f MHz: a start did not lock, or locked before calibration and "
                     "learning ended; lock_time_us is the run's length where it did not lock"
                     % (start.ref_hz / 1e6))
    emit("lock_time_us", max(start.worst_s for start in starts) * 1e6)
    return starts


def report_ramp(parameters, workdir):
    """Temperature ramp at 300 MHz"""
    with stage("temperature ramp"):
        ramp = drift.temperature_ramp(parameters, workdir, ref_hz=TARGETS[1][1])
    emit("drift_error_ps", ramp.peak_error_s * 1e12)
    emit("drift_lol_flags", ramp.lol_flags)


def main(extras=False):
    corner = ngspice.Corner.from_env()
    progress("model %s at %s, %g C, vdd %g V: parameters from schematic runs of the DCO, TDC and "
             "ring stage at this corner" % ("extras" if extras else "bench", corner.name, corner.temp,
                                           corner.vdd))
    started = cpu()
    missing = []
    parameters = measure(corner, missing)
    parameters.save(corner.workdir / "parameters.json")
    progress("parameters measured in %.1f minutes of CPU" % ((cpu() - started) / 60))

    if extras:
        with stage("limit cycle"):
            report_limit_cycle(corner, parameters)
    elif parameters.missing():
        # the controller runs need the restart spread and the drift-switch hits
        missing.append("the cold start, the loop rows, the jitter estimate and the temperature ramp "
                       "need %s" % ", ".join(parameters.missing()))
    else:
        reads = read_pairs(missing)
        starts = report_cold_start(parameters, corner.workdir, reads)
        if reads is not None:
            with stage("loop response and noise estimate"):
                found, at_lock = shipped_cases(parameters, starts, missing)
                if all(found.values()):
                    report_loop(found)
                    report_noise(corner, parameters, at_lock[TARGETS[1][1]])
        report_ramp(parameters, corner.workdir)
    emit("cpu_min", (cpu() - started) / 60)
    if missing:
        raise MissingPart("; ".join(missing))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(extras_mode(sys.argv[1:])))
    except MissingPart as error:
        print("model bench incomplete: %s" % error, file=sys.stderr)
        sys.exit(1)
    except (ngspice.SimulationError, ParameterError, dco.DcoError, tdc.MeasurementError,
            ringnoise.RingError, loopgain.GainError, HarnessError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
