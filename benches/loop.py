"""Closed loop on transistors"""

import json
import os
import resource
import sys
from dataclasses import asdict, dataclass

import numpy as np

from benches import loop_calibration
from model import limitcycle, timedomain
from model.harness import HarnessError, LoopCosimPorts, run_job
from model.parameters import Tdc
from sievephase import agreement, cosim, dco, loopcheck, loopgain, netcount, ngspice, settling, tdc
from sievephase import waveform as wf
from sievephase.ngspice import ROOT, SimulationError
from sievephase.waveform import MeasurementError

LANES = ROOT / "benches" / "lanes.inc"

REF_HZ = 300e6
DIVIDE = 16
START_LSB = 5
LOCK_WINDOW = 16
HELD_CYCLES = 30
SPARE_CYCLES = 30
REF_EDGE = 30e-12
EN_AT = 0.2e-9
DIVIDER_RELEASE = 1.5e-9
# The starve bias recovers from the ring's start over about 15 ns, so the ring is measured
# from 16 to 18 ns and the loop closes on the first reference edge after 17.7 ns. The fb
# edges that placing the reference needs past 18 ns are carried on from the start run.
CLOSE_AFTER = 18e-9
PRE_STOP = 18e-9
RING_SETTLED = 16e-9
FIRST_REF = 1e-9
MAX_STEP = 3e-12
FALLBACK_STEPS = (2e-12,)
STOP_GRID = 6e-12
TOLERANCES = "reltol=3e-3 vntol=1e-4 abstol=1e-10"
FINE_STEP_TOLERANCES = "reltol=2e-3 vntol=1e-4 abstol=1e-10"
SAMPLER = "xlanes.s0_0"
MODEL_SETTLE = 300
MODEL_RECORD = 3000
RUN_RECORD = "loop_run.json"

TDC_NODES = ["q%d" % i for i in range(16)]
COARSE_NODES = ["c%d" % i for i in range(6)]
FINE_NODES = ["f%d" % i for i in range(8)]


def analog_lines(corner, ref_delay, release, top="sievephase"):
    """The transistor part of the deck: reference, drivers, the IP and its lane loads, reset"""
    period = 1 / REF_HZ
    vdd = corner.vdd
    ports = ("refin en div_rst %s %s ref fb div8 %s dcd_flag %s vdd 0"
             % (" ".join(COARSE_NODES), " ".join(FINE_NODES), " ".join(TDC_NODES),
                " ".join("p%d" % k for k in range(8))))
    lines = [
        '.include "%s"' % LANES,
        "Vdd vdd 0 {vdd}",

        "* reference from a 50 ohm source",
        "Vrefsrc refsrc 0 PULSE(0 {vdd} %.6g %g %g %.6g %.9g)"
        % (ref_delay, REF_EDGE, REF_EDGE, period / 2 - REF_EDGE, period),
        "Rref refsrc refin {50*rscale}",
        "Crefin refin 0 {cwire*wire*cscale}",

        "* DCO enable and divider restart through the logic's output drivers",
        "* Kit inverters drive them, since the kit's BUFx2 gives no operating point with its",
        "* input low.",
        "Venl enl 0 PWL(0 {vdd} %g {vdd} %g 0)" % (EN_AT, EN_AT + 10e-12),
        "Xenbuf 0 vdd enl en INVx1_ASAP7_75t_R",
        "Vdrl drl 0 PWL(0 0 %g 0 %g {vdd})" % (DIVIDER_RELEASE, DIVIDER_RELEASE + 10e-12),
        "Xdrbuf 0 vdd drl div_rst INVx1_ASAP7_75t_R",
        "Cenl enl 0 {cwire*wire*cscale}",
        "Cdrl drl 0 {cwire*wire*cscale}",

        "* the IP and its lane loads",
        "Xtop %s %s" % (ports, top),
        "Xlanes %s vdd 0 lanes" % " ".join("p%d" % k for k in range(8)),

        "* logic reset",
        "Vrst rst_n 0 PWL(0 0 %.6g 0 %.6g {vdd})" % (release, release + 10e-12),

        "* TDC line cuts for the operating point",
        "* Each TDC line runs about 36 inverters from the receiver or the divider, and at ff_cold",
        "* their gain overflows the Newton steps of the operating point. Its input buffers and",
        "* middle stages are held at their rest values (ref and fb low) and released at time 0.",
        ".ic v(xtop.xtdc.rb1)=%g v(xtop.xtdc.o1)=%g v(xtop.xtdc.r8)=0 v(xtop.xtdc.f8)=0" % (vdd, vdd),
    ]
    return "\n".join(lines) + "\n"


def top_lines(corner, ref_delay, release, settings):
    """The whole transistor deck with the logic in d_cosim"""
    body = analog_lines(corner, ref_delay, release)
    body += cosim.cosim_lines({"ref": "ref", "fb": "fb", "div8": "div8", "rst_n": "rst_n"},
                              TDC_NODES, COARSE_NODES, FINE_NODES, "lock", settings, corner.vdd,
                              lol="lol")
    for node in ("lock", "lol", "rst_n"):
        body += "Cw%s %s 0 {cwire*wire*cscale}\n" % (node, node)
    return body


def tran(tstop, step=MAX_STEP, tolerances=TOLERANCES):
    # A tenfold gmin and more iterations let the operating point converge at ff_cold, and
    # a 1 Gohm shunt on every node lets it converge at all, as in the DCO bench's decks.
    # XSPICE cuts trtol to 1, so at the default tolerances a tenth of the steps were
    # rejected. The looser ones below leave the TDC's transitions within 3 fs.
    return (".options klu method=trap gmin=1e-10 itl1=500 rshunt=1e9 %s\n" % tolerances
            + cosim.tran_line(tstop, step) + "\n")


def run_deck(corner, name, lines, tstop, save, step, commands=("run",), tolerances=TOLERANCES):
    """Run the deck at step, and again at each finer step of FALLBACK_STEPS while one fails.

    Returns the result and the step that ran through. The stop time is checked
    here only for the plain run command, since other commands may end the run
    early on purpose.
    """
    # end on a whole step of every step size, since trap stops short of a stop between steps
    tstop = dco.whole_steps(tstop, STOP_GRID)
    check = tstop if tuple(commands) == ("run",) else None
    # Keep only the written vectors in memory. Without the list ngspice holds every node
    # of the 890 devices at each point, about 1.5 GB by the end of a loop run.
    if save:
        lines = lines.rstrip("\n") + "\n.save %s\n" % " ".join(save)
    tries = [step] + [finer for finer in FALLBACK_STEPS if finer < step]
    for count, size in enumerate(tries):
        # At ff_cold a 3 ps step stops on a step too small at every TDC decision, where the
        # samplers regenerate, so the run is repeated at a finer step. A 2.5 ps step ran
        # through the starts but stopped in the loop run.
        if count:
            ngspice.progress("%s: step too small with %.1f ps steps, rerun with %.1f ps steps"
                             % (name, tries[count - 1] * 1e12, size * 1e12))
        try:
            result = ngspice.run(corner, name if count == 0 else "%s_%dfs" % (name, round(size * 1e15)),
                                 lines + tran(tstop, size, tolerances), levels=LEVELS, save=save, tstop=check,
                                 commands=commands)
            return result, size
        except SimulationError as error:
            if count == len(tries) - 1 or "timestep too small" not in str(error).lower():
                raise


def held_span(cycles=HELD_CYCLES):
    """Time that the run goes on after the lock flag: the held cycles and one to spare"""
    return (cycles + 1) / REF_HZ


def lock_stop(release, tstop, level, cycles=HELD_CYCLES):
    """Control lines that end the run a held span after the lock flag rises.

    The run pauses where the flag first passes level after release, and goes
    on to the first stop on the release grid that is a held span later, so that
    it ends a quarter period after a reference edge as a full run does. Without
    a flag it runs to tstop.
    """
    period = 1 / REF_HZ
    whole = int(round(held_span(cycles) * REF_HZ))
    # Resume only a run that the flag paused, with the flag up at its last point alone,
    # since resume after an aborted run starts the analysis again from time 0.
    return [
        "stop when time > %.12g when v(lock) > %.6g" % (release, level),
        "run",
        "let last = length(time) - 1",
        "let lock_seen = time[last]",
        "let flag_now = v(lock)[last]",
        "let flag_before = v(lock)[last - 1]",
        "if lock_seen < %.12g" % (tstop - period / 2),
        "  if flag_now > %.6g" % level,
        "    if flag_before <= %.6g" % level,
        "      delete all",
        "      let run_end = %.12g + (ceil((lock_seen - %.12g) / %.12g) + %d) * %.12g"
        % (release, release, period, whole, period),
        "      stop when time > $&run_end",
        "      resume",
        "    end",
        "  end",
        "end",
    ]


def cpu_minutes():
    """CPU time of every simulation so far"""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def start_run(corner, settings, name, step=MAX_STEP, deck=top_lines):
    """The deck with the logic held in reset: ref and fb edges, the settled DCO frequency and the step"""
    body = deck(corner, FIRST_REF, PRE_STOP * 2, settings)
    ngspice.progress("%s: %.0f ns with the logic held in reset, band %d fine %d"
                     % (name, PRE_STOP * 1e9, settings.preset_coarse, settings.preset_fine))
    result, step = run_deck(corner, name, body, PRE_STOP, ["v(ref)", "v(fb)", "v(p0)"], step)
    t = result.raw["time"]
    level = corner.vdd / 2
    ref_edges = wf.rising(t, result.raw["v(ref)"], level)
    fb_edges = wf.rising(t, result.raw["v(fb)"], level, after=DIVIDER_RELEASE)
    ring = wf.rising(t, result.raw["v(p0)"], level, after=RING_SETTLED)
    frequency = wf.frequency(ring, least=8)
    ngspice.progress("DCO at %.4f GHz in the whole deck, %.1f minutes of CPU so far"
                     % (frequency / 1e9, cpu_minutes()))
    return ref_edges, fb_edges, frequency, step


def scaled_edges(fb_edges, measured, expected):
    """fb edges of a start run moved to a ring at the expected frequency.

    fb counts ring edges from the divider's release, so each fb edge moves in
    proportion to its time since then.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not (measured > 0 and expected > 0):
        raise MeasurementError("ring frequencies must be positive")
    return DIVIDER_RELEASE + (fb_edges - DIVIDER_RELEASE) * measured / expected


def extended_edges(fb_edges, frequency, until):
    """fb edges carried on at the settled ring's fb period past the run's end, up to until"""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise MeasurementError("no feedback edges to carry on")
    fb_period = DIVIDE / frequency
    count = int(np.ceil((until - fb_edges[-1]) / fb_period))
    extra = fb_edges[-1] + fb_period * np.arange(1, max(count, 0) + 1)
    return np.concatenate([fb_edges, extra])


def place_reference(ref_edges, fb_edges, start_error, frequency):
    """Reference delay and logic release that put the first error near start_error"""
    period = 1 / REF_HZ
    anchor = ref_edges[ref_edges > CLOSE_AFTER - period]
    if anchor.size == 0:
        raise MeasurementError("no reference edge near the loop closing")
    fb_edges = extended_edges(fb_edges, frequency, anchor[0] + period)
    shift = loopcheck.reference_delay(fb_edges, anchor[0], period, start_error)
    release = anchor[0] + shift + period / 4
    return FIRST_REF + shift, release


def locked_tie(edges, period):
    """Time interval error of an edge train against an ideal clock of the given period.

    In lock the output's mean period is the reference's divided by 16, so the
    ideal clock has that period and only its offset is fitted (the mean).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise MeasurementError("TIE needs three or more finite edges")
    if not period > 0:
        raise MeasurementError("the ideal period must be positive")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise MeasurementError("an edge is missing or doubled in the train")
    tie = edges - edges[0] - count * period
    return tie - np.mean(tie)


def window_jitter(edges, start, cycles, ref_hz=REF_HZ, divide=DIVIDE):
    """Peak-to-peak TIE of the output edges in `cycles` reference periods from start"""
    edges = np.asarray(edges, dtype=float)
    stop = start + cycles / ref_hz
    inside = edges[(edges >= start) & (edges < stop)]
    # a window whose edges fall short of the count is cut off or holds a gap
    if inside.size < cycles * divide - 1:
        raise MeasurementError("%d output edges in %d reference cycles, %d expected"
                               % (inside.size, cycles, cycles * divide))
    return wf.peak_to_peak(locked_tie(inside, 1 / (ref_hz * divide)))


@dataclass
class LimitCycle:
    period: int
    cover: int
    peak_to_peak: float


def limit_cycle(errors, lsb, longest=limitcycle.LONGEST):
    """Period, covering window and peak-to-peak of a locked model record.

    The period is the shortest P up to `longest` over which every error recurs
    within the model's tolerance and every P-cycle window reaches the whole
    excursion. The TDC code is not asked to change, since the filter's dither
    moves the loop while the code holds. A record without such a period gets
    period 0.
    """
    errors = limitcycle.checked(errors, 3 * longest)
    if not lsb > 0:
        raise MeasurementError("LSB must be positive")
    tolerance = limitcycle.TOLERANCE_LSB * lsb
    period = 0
    for candidate in range(1, longest + 1):
        if (limitcycle.mismatch(errors, candidate) <= tolerance
                and limitcycle.window_shortfall(errors, candidate) <= tolerance):
            period = candidate
            break
    return LimitCycle(period, limitcycle.cover(errors, lsb), float(np.ptp(errors)))


LEVELS = ("dco", "divider", "tdc", "phases", "sievephase")

SAVE = (["v(ref)", "v(fb)", "v(lock)", "v(lol)", "v(%s)" % SAMPLER, "i(vdd)"]
        + ["v(%s)" % n for n in FINE_NODES + TDC_NODES])


@dataclass
class Outcome:
    locked: int
    reason: str
    lock_time: float
    settle_time: float
    held_cycles: int
    held_worst: float
    dj_pp: float
    dj_cycles: int
    power: float
    offset: float
    worst_code: int
    times: np.ndarray
    errors: np.ndarray
    codes: np.ndarray
    tdc_codes: np.ndarray


def measure(raw, corner, release, lsb):
    """Lock verdict of the run.

    The loop regulates its TDC code, so the phase error that lock is judged on
    is the code at each capture, half a reference period after the edges. The
    error between the ref and fb edges at the TDC inputs must also stay within
    2 LSB of its locked value, which differs from zero by the TDC's static
    offset in the deck's drive and loads.
    """
    level = corner.vdd / 2
    period = 1 / REF_HZ
    t = raw["time"]
    times, errors = settling.phase_errors(t, raw["v(ref)"], raw["v(fb)"], level, after=release)
    fine = loopcheck.sample_bus(t, [raw["v(%s)" % n] for n in FINE_NODES], level, times)
    codes = loopcheck.thermometer_codes(t, [raw["v(%s)" % n] for n in TDC_NODES], level,
                                        np.minimum(times + period / 2, t[-1]))
    bound = 2 * lsb
    lol = bool(np.any(raw["v(lol)"][t > release] > level))
    try:
        lock_at, fell = settling.flag_rise(t, raw["v(lock)"], level)
    except MeasurementError:
        return Outcome(0, "the lock flag never rose", np.nan, np.nan, 0, np.nan, np.nan, 0,
                       np.nan, np.nan, 0, times, errors, fine, codes)
    after = times > lock_at
    offset = float(np.mean(errors[after][-HELD_CYCLES:])) if np.any(after) else np.nan
    held = settling.held_lock(times, errors - offset, bound, lock_at)
    worst_code = int(np.max(np.abs(codes[after] - loopcheck.CENTRE))) if np.any(after) else 99
    ref_edges = wf.rising(t, raw["v(ref)"], level, after=lock_at)
    fb_edges = wf.rising(t, raw["v(fb)"], level, after=lock_at)
    count_ok = loopcheck.counts_match(ref_edges, fb_edges, period)
    try:
        settle = settling.settling_time(times, errors - offset, bound, release)
    except MeasurementError:
        settle = np.nan

    # jitter over the whole reference cycles held after the flag, and power
    sampler = wf.rising(t, raw["v(%s)" % SAMPLER], level, after=lock_at)
    dj_cycles = int(np.floor((t[-1] - lock_at) * REF_HZ + 1e-6))
    try:
        dj_pp = window_jitter(sampler, lock_at, dj_cycles)
    except MeasurementError as exc:
        ngspice.progress("no jitter over the held cycles: %s" % exc)
        dj_pp = np.nan
    power = loopcheck.mean_power(t, raw["i(vdd)"], corner.vdd, lock_at)

    checks = [(not fell, "the lock flag fell again"), (not lol, "loss of lock was flagged"),
              (held.cycles >= HELD_CYCLES, "only %d cycles follow the lock flag" % held.cycles),
              (worst_code <= 2, "a TDC code after lock lies %d from the centre" % worst_code),
              (held.unbroken, "an edge error after lock lies %.2f ps from its locked value"
               % (held.worst * 1e12)),
              (count_ok, "the fb count differs from the ref count after lock")]
    failed = [text for ok, text in checks if not ok]
    locked = 0 if failed else 1
    return Outcome(locked, "; ".join(failed) or "locked", lock_at - release, settle, held.cycles,
                   held.worst, dj_pp, dj_cycles, power, offset, worst_code, times, errors, fine, codes)


@dataclass
class ModelRun:
    errors: np.ndarray
    fine: np.ndarray
    lock_cycle: int
    agreement: agreement.Agreement
    shifted: np.ndarray
    limit: LimitCycle
    after_flag: float


def model_step(dco_gain, fit, gains, start_error, preset_error, workdir, cycles):
    """The model's per-cycle phase error and lock flag from the loop closing.

    As the model's step response, but its DCO sits preset_error off 16 times
    the reference at the preset code, as the deck's ring does.
    """
    settings = cosim.Settings(gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift,
                              LOCK_WINDOW, timedomain.PRESET_BAND, timedomain.PRESET_FINE)
    band = timedomain.single_band(DIVIDE * REF_HZ + preset_error, dco_gain)
    converter = Tdc(lsb_s=fit["lsb"], span_s=15 * fit["lsb"], centre_s=fit["offset"])
    description = {"bands": band.to_dict(), "bands_temperature": None, "tdc": asdict(converter),
                   "switch_hits": None, "restart": None, "temperature": band.temperatures[0]}
    job = {"cases": [timedomain.case(description, REF_HZ, settings, start_error, cycles)]}
    result = run_job(job, workdir, LoopCosimPorts(settings))[0]
    return {key: np.asarray(result[key]) for key in ("error_s", "fine", "lock")}


def compare_model(corner, outcome, release, dco_gain, fit, gains, preset_error):
    """The model's response to this run's phase step, the agreement of the two, and its limit cycle.

    The cycles from closing to the transistor lock flag are judged. The
    transistor run's settled mean is taken over its cycles after the flag, and
    the model's over as many cycles after its own flag. The same model run goes
    on for MODEL_RECORD locked cycles after MODEL_SETTLE, which give its limit
    cycle.
    """
    judged = int(np.count_nonzero(outcome.times < release + outcome.lock_time))
    compared = outcome.errors.size + SPARE_CYCLES
    cycles = max(compared, MODEL_SETTLE + MODEL_RECORD)
    ngspice.progress("model: %d cycles from a %.2f ps start and a %.3f MHz preset error with the "
                     "shipped loop logic in Icarus" % (cycles, outcome.errors[0] * 1e12, preset_error / 1e6))
    response = model_step(dco_gain, fit, gains, float(outcome.errors[0]), preset_error,
                          corner.workdir / "model_step", cycles)
    locked = np.nonzero(np.asarray(response["lock"])[:compared] > 0)[0]
    if locked.size == 0:
        raise MeasurementError("the model did not lock within %d cycles" % compared)
    lock_cycle = int(locked[0])
    whole = np.asarray(response["error_s"], dtype=float)
    after_flag = float(np.ptp(whole[lock_cycle:]))
    if np.any(np.asarray(response["lock"])[lock_cycle:] <= 0):
        limit = None
        ngspice.progress("model: the lock flag fell within %d cycles, so no limit cycle" % cycles)
    else:
        limit = limit_cycle(whole[MODEL_SETTLE:], fit["lsb"])
        ngspice.progress("model: limit cycle over %d locked cycles: period %s, every %d-cycle "
                         "window reaches the whole %.2f ps peak-to-peak"
                         % (whole.size - MODEL_SETTLE,
                            limit.period or "none within %d" % limitcycle.LONGEST,
                            limit.cover, limit.peak_to_peak * 1e12))
    errors = whole[:compared]
    result = agreement.step_agreement(outcome.errors, errors, judged, judged, lock_cycle)
    ngspice.progress("model: lock flag at cycle %d, transistors at cycle %d; largest difference "
                     "%.1f %% of the %.2f ps step at cycle %d"
                     % (lock_cycle, judged, result.error_pct, result.step * 1e12, result.worst_cycle))
    shifted = errors - result.model_mean + result.transistor_mean
    return ModelRun(errors, np.asarray(response["fine"])[:compared], lock_cycle, result, shifted,
                    limit, after_flag)


def write_step(corner, outcome, release):
    lines = ["cycle,time_ns,error_ps,fine,tdc_code"]
    for n, (at, error, code, tdc_code) in enumerate(zip(outcome.times, outcome.errors,
                                                          outcome.codes, outcome.tdc_codes)):
        lines.append("%d,%.4f,%.3f,%d,%d" % (n, (at - release) * 1e9, error * 1e12, code, tdc_code))
    (corner.workdir / "step_response.csv").write_text("\n".join(lines) + "\n")


def plot(corner, outcome, release, lsb, path, model=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    at = (outcome.times - release) * 1e9
    top.plot(at, outcome.errors * 1e12, ".-", lw=0.8, ms=3, label="transistors")
    if model is not None:
        # draw the model about the transistor run's settled mean, as the comparison does
        shown = model.shifted[: at.size]
        top.plot(at[: shown.size], shown * 1e12, "x--", lw=0.8, ms=3, color="C1",
                 label="model (phase-domain, shipped logic)")
        bottom.step(at[: shown.size], model.fine[: shown.size], where="post", lw=0.8,
                    color="C1", ls="--")
        top.legend(fontsize=7, loc="upper right")
    centre = outcome.offset if np.isfinite(outcome.offset) else 0.0
    top.axhspan((centre - 2 * lsb) * 1e12, (centre + 2 * lsb) * 1e12, color="0.9")
    top.set_ylabel("fb lag behind ref (ps)")
    if np.isfinite(outcome.lock_time):
        for axis in (top, bottom):
            axis.axvline(outcome.lock_time * 1e9, color="C3", lw=0.8)
    bottom.step(at, outcome.codes, where="post", lw=0.8)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time after the loop closes (ns)")
    top.set_title("Lock at %s, transistor loop (benches/loop.py)" % corner.name, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


@dataclass
class Preparation:
    """Measured gains, loop settings and reference placement of a loop run"""

    code: dco.NearestCode
    fit: dict
    loop: loopgain.Loop
    gains: loopgain.Gains
    settings: cosim.Settings
    ref_delay: float
    release: float
    cycles: int
    step: float

    @property
    def lsb(self):
        return self.fit["lsb"]


def prepare(corner, deck=top_lines):
    """Gains, presets and reference placement from the corner's short runs and two start runs"""
    # measure the DCO and the TDC at this corner
    ngspice.progress("DCO code nearest %.2f GHz" % (DIVIDE * REF_HZ / 1e9))
    code = dco.nearest_code(corner, DIVIDE * REF_HZ)
    ngspice.progress("band %d fine %d at %.4f GHz, %.3f MHz per fine LSB, %.1f minutes of CPU"
                     % (code.coarse, code.fine, code.frequency / 1e9, code.gain / 1e6, cpu_minutes()))
    fit = tdc.measure_lsb(corner)
    lsb = fit["lsb"]
    ngspice.progress("TDC LSB %.3f ps, centre %.2f ps, %.1f minutes of CPU so far"
                     % (lsb * 1e12, fit["offset"] * 1e12, cpu_minutes()))

    # The logic is held in reset through the start runs, so their gains never act.
    loop = loopgain.Loop(code.gain, lsb, REF_HZ, DIVIDE)
    idle = cosim.Settings(0, 0, 0, 0, LOCK_WINDOW, code.coarse, code.fine)

    # retune the fine code in the whole deck, whose loads and time step differ from the DCO
    # bench's, since a saturating TDC cannot pull in a frequency error of many LSB
    _, tune_fb, frequency, step = start_run(corner, idle, "loop_tune", deck=deck)
    fine = int(round(code.fine + (DIVIDE * REF_HZ - frequency) / code.gain))
    if not 0 <= fine <= dco.FINE_MAX:
        raise dco.DcoError("fine code %d for %.2f GHz is off the array" % (fine, DIVIDE * REF_HZ / 1e9))

    # run the shipped controller around this bench's plant and take the gains that it sets
    if tune_fb.size == 0:
        raise MeasurementError("no fb edge after the divider's release in the tune run")
    gains = loop_calibration.controller_gains(code, fit, float(tune_fb[0]) - DIVIDER_RELEASE,
                                              corner.temp, loop, corner.workdir / "controller")
    ngspice.progress("gains kp %d/2^%d ki %d/2^%d, bandwidth %.2f MHz, margin %.1f deg on the "
                     "measured %.3f MHz per LSB and %.3f ps LSB"
                     % (gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift,
                        gains.response.bandwidth_hz / 1e6, gains.response.margin_deg,
                        code.gain / 1e6, lsb * 1e12))
    settings = cosim.Settings.from_gains(gains, LOCK_WINDOW, code.coarse, fine)

    # place the reference, then run the whole deck
    tuned = frequency
    ref_edges, fb_edges, frequency, step = start_run(corner, settings, "loop_start", step, deck)

    # The DCO bench's gain comes from codes 8 apart and scatters, so where the first
    # retune missed by over half an LSB the gain between the two deck runs sets a second.
    # Its fb edges are scaled from the last start run instead of a third run, which
    # saves a start run's CPU, and the loop run measures its preset frequency itself.
    target = DIVIDE * REF_HZ
    if fine != code.fine and abs(frequency - target) > code.gain / 2:
        deck_gain = (frequency - tuned) / (fine - code.fine)
        if deck_gain > 0:
            better = int(round(fine + (target - frequency) / deck_gain))
            if better != fine and 0 <= better <= dco.FINE_MAX:
                expected = frequency + deck_gain * (better - fine)
                ngspice.progress("second retune: %.3f MHz per fine LSB in the deck, fine %d, "
                                 "%.4f GHz expected" % (deck_gain / 1e6, better, expected / 1e9))
                fb_edges = scaled_edges(fb_edges, frequency, expected)
                frequency = expected
                settings = cosim.Settings.from_gains(gains, LOCK_WINDOW, code.coarse, better)
    # start about 5 LSB behind the measured centre, inside the span at every corner
    start_error = fit["offset"] + START_LSB * lsb
    ref_delay, release = place_reference(ref_edges, fb_edges, start_error, frequency)
    cycles = loopcheck.predict_lock_cycles(loop, gains, START_LSB * lsb, lsb, LOCK_WINDOW)
    return Preparation(code, fit, loop, gains, settings, ref_delay, release, cycles, step)


def main():
    corner = ngspice.Corner.from_env()
    period = 1 / REF_HZ
    prep = prepare(corner)
    code, fit, lsb, gains, settings = prep.code, prep.fit, prep.lsb, prep.gains, prep.settings
    ref_delay, release, cycles, step = prep.ref_delay, prep.release, prep.cycles, prep.step
    tstop = dco.whole_steps(release + (cycles + HELD_CYCLES + SPARE_CYCLES) * period, STOP_GRID)
    ngspice.progress("loop run: reference delay %.2f ps, release at %.2f ns, lock expected after "
                     "%d cycles, %.1f ns in all" % (ref_delay * 1e12, release * 1e9, cycles, tstop * 1e9))
    body = top_lines(corner, ref_delay, release, settings)
    sources = [corner.netlist, LANES] + [ROOT / "circuits" / (level + ".sp") for level in LEVELS]
    devices = netcount.transistors(netcount.subcircuits(sources),
                                   ["sievephase", "lanes"] + ["INVx1_ASAP7_75t_R"] * 2)
    before = cpu_minutes()
    # The spare cycles allow for a late lock, and the run ends a held span after the flag.
    level = corner.vdd / 2
    # A loop run at the finer step tightens reltol as well. At ff_cold the 2 ps step with
    # reltol 3e-3 stopped on a step too small 112 ns into the loop run, at a TDC decision,
    # and reltol 2e-3 ran through at the same cost.
    tolerances = FINE_STEP_TOLERANCES if step < MAX_STEP else TOLERANCES
    result, step = run_deck(corner, "loop", body, tstop, SAVE, step,
                            commands=lock_stop(release, tstop, level), tolerances=tolerances)
    cpu = cpu_minutes() - before
    t = result.raw["time"]
    if not loopcheck.record_complete(t, result.raw["v(lock)"], level, release, tstop, held_span()):
        raise SimulationError("loop: run ended at %.4g s, short of its stop" % t[-1])
    ngspice.progress("loop run: %d transistors, %.1f minutes of CPU, largest step %.1f ps, "
                     "ended at %.1f ns" % (devices, cpu, step * 1e12, t[-1] * 1e9))
    preset = wf.frequency(wf.rising(t, result.raw["v(%s)" % SAMPLER], level, after=RING_SETTLED,
                                    before=release), least=8)
    ngspice.progress("DCO at %.4f GHz in the loop run before the release" % (preset / 1e9))
    ngspice.emit("preset_error_mhz", (preset - DIVIDE * REF_HZ) / 1e6)
    outcome = measure(result.raw, corner, release, lsb)
    record = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                         "temp": corner.temp, "params": corner.params, "seed": corner.seed,
                         "header": str(corner.header), "netlist": str(corner.netlist)},
              "ref_delay": ref_delay, "release": release, "settings": asdict(settings),
              "step": step, "lock_at": release + outcome.lock_time, "lsb": lsb,
              "spice_init": os.environ.get("SPICE_USERINIT_DIR", "")}
    (corner.workdir / RUN_RECORD).write_text(json.dumps(record, indent=1) + "\n")

    # run the model from this run's own gains and start
    model = (compare_model(corner, outcome, release, code.gain, fit, gains, preset - DIVIDE * REF_HZ)
             if outcome.locked else None)

    write_step(corner, outcome, release)
    plot(corner, outcome, release, lsb, corner.workdir / "lock_transient.png", model)
    for n, (at, error, fine, tdc_code) in enumerate(zip(outcome.times, outcome.errors,
                                                         outcome.codes, outcome.tdc_codes)):
        ngspice.progress("cycle %d at %.2f ns: error %.2f ps, TDC code %d, fine %d"
                         % (n, (at - release) * 1e9, error * 1e12, tdc_code, fine))
    ngspice.progress("verdict: %s" % outcome.reason)

    ngspice.emit("locked", outcome.locked)
    ngspice.emit("start_error_ps", outcome.errors[0] * 1e12)
    ngspice.emit("tdc_lsb_ps", lsb * 1e12)
    ngspice.emit("dco_gain_mhz", code.gain / 1e6)
    ngspice.emit("kp_mant", gains.kp_mant)
    ngspice.emit("kp_shift", gains.kp_shift)
    ngspice.emit("ki_mant", gains.ki_mant)
    ngspice.emit("ki_shift", gains.ki_shift)
    ngspice.emit("gains_bandwidth_mhz", gains.response.bandwidth_hz / 1e6)
    ngspice.emit("gains_margin_deg", gains.response.margin_deg)
    ngspice.emit("devices", devices)
    ngspice.emit("loop_cpu_min", cpu)
    if outcome.locked:
        ngspice.emit("lock_time_ns", outcome.lock_time * 1e9)
        ngspice.emit("held_cycles", outcome.held_cycles)
        ngspice.emit("held_worst_ps", outcome.held_worst * 1e12)
        ngspice.emit("held_code_worst", outcome.worst_code)
        ngspice.emit("static_offset_ps", outcome.offset * 1e12)

        # Bracket code 8 with the loop's own cycles, since a held window that sits
        # mostly in one neighbouring code puts the mean error up to an LSB from it.
        try:
            middle, spread = loopcheck.code_centre(outcome.errors, outcome.tdc_codes)
        except MeasurementError as exc:
            ngspice.progress("no middle of code 8 from the loop's cycles: %s" % exc)
        else:
            ngspice.progress("middle of code 8 in the loop %.2f +- %.2f ps, bench tdc centre %.2f ps"
                             % (middle * 1e12, spread * 1e12, fit["offset"] * 1e12))
            ngspice.emit("tdc_centre_in_loop_ps", middle * 1e12)
        ngspice.emit("power_mw", outcome.power * 1e3)
    if model is not None:
        ngspice.emit("model_lock_cycle", model.lock_cycle)
        ngspice.emit("step_worst_cycle", model.agreement.worst_cycle)
        ngspice.emit("step_error_pct", model.agreement.error_pct)

    # The held window counts as deterministic jitter only when it is at least one period of
    # the model's limit cycle and long enough to reach its whole excursion wherever it starts.
    if outcome.locked:
        ngspice.emit("dj_window_cycles", outcome.dj_cycles)
    if model is not None and model.limit is not None:
        limit = model.limit
        needed = max(limit.period, limit.cover)
        ngspice.emit("dj_model_pp_ps", limit.peak_to_peak * 1e12)
        ngspice.emit("dj_model_period_cycles", limit.period)
        ngspice.emit("dj_model_cover_cycles", limit.cover)
        # The pull-in goes on after the flag, so the model's whole record from its flag is
        # printed too, which is what a held window right after the flag can meet.
        ngspice.emit("dj_model_after_flag_pp_ps", model.after_flag * 1e12)
        if not np.isfinite(outcome.dj_pp):
            ngspice.progress("no deterministic jitter, since the held window gave no TIE")
        elif outcome.dj_cycles < needed:
            ngspice.progress("no deterministic jitter: %d held cycles, %d needed"
                             % (outcome.dj_cycles, needed))
        else:
            ngspice.emit("dj_pp_ps", outcome.dj_pp * 1e12)
    ngspice.emit("bench_cpu_min", cpu_minutes())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, loopgain.GainError, dco.DcoError,
            HarnessError, loop_calibration.CalibrationError) as exc:
        print("loop: %s" % exc, file=sys.stderr)
        sys.exit(1)
