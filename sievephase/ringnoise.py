"""Ring runs for the model: charge kicks, stage noise and band tables over temperature"""

import re
import subprocess

import numpy as np

from . import dco, ngspice
from . import waveform as wf

KICK_CHARGE = 1e-15
KICK_WIDTH = 1e-12
KICK_SPACING_PERIODS = 5
KICK_START = 4e-9
STEPS_PER_PERIOD = 150
NOISE_INSTANTS = 16
NOISE_LOW_HZ = 1e4
NOISE_WHITE_HZ = 1e8
# The stage's devices, as dco_stage names them
STAGE_DEVICES = ("nmpp", "nmnp", "nmpn", "nmnn", "nfoot", "nkpp", "nknp", "nkpn", "nknn",
                 "neip", "nein", "nfop", "nfon", "ndmp", "ndmn")


class RingError(RuntimeError):
    pass


def code_lines(corner, coarse, fine, stop):
    return dco.code_sources([dco.Window(coarse, fine, 0.0, 0.0, stop)], corner.vdd)


def kick_times(period, count, start=KICK_START, spacing=KICK_SPACING_PERIODS):
    """Kicks every spacing + 1/count periods, so that they step through one cycle"""
    return start + np.arange(count) * (spacing + 1.0 / count) * period


def kick_source(times, charge, width=KICK_WIDTH):
    """Triangular current pulses into ring node r0, each of the given charge"""
    peak = charge / width
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at - width, 0.0), (at, peak), (at + width, 0.0)]
    return "Ikick 0 r0 pwl(%s)" % " ".join("%.12g %.6g" % p for p in points)


def kick_run(corner, coarse, fine, period, count=32, charge=KICK_CHARGE, name="model_isf"):
    """One transient of the ring at a code with `count` charge kicks into r0.

    Returns rising edges of r0, the kick times and charges, and the voltages
    of r0, r3, r4, r7 and istarve over the quiet cycle before the first kick.
    """
    times = kick_times(period, count)
    stop = times[-1] + (KICK_SPACING_PERIODS + 2) * period
    lines = dco.ring_and_loads(corner)
    lines.append("Ven en 0 pwl(0 0 50p 0 %.12g %g)" % (50e-12 + dco.EN_EDGE, corner.vdd))
    lines += code_lines(corner, coarse, fine, stop)
    lines.append(kick_source(times, charge))
    step = period / STEPS_PER_PERIOD
    save = ["v(r0)", "v(r3)", "v(r4)", "v(r7)", "v(istarve)"]
    result = dco.simulate(corner, name, lines, step, stop, save)
    raw = result.raw
    edges = wf.rising(raw["time"], raw["v(r0)"], corner.vdd / 2, after=dco.RING_SETTLE)
    return edges, times, np.full(count, charge), raw


def cycle_bias(raw, edges, before, instants=NOISE_INSTANTS):
    """Node voltages at evenly spread instants of the last whole r0 cycle before a time"""
    quiet = edges[edges < before]
    if quiet.size < 2:
        raise RingError("no whole cycle before the first kick")
    start, stop = quiet[-2], quiet[-1]
    at = start + (stop - start) * np.arange(instants) / instants
    x = 2 * np.pi * np.arange(instants) / instants
    voltages = {node: np.interp(at, raw["time"], raw["v(%s)" % node])
                for node in ("r0", "r3", "r4", "r7", "istarve")}
    return x, voltages


def stage_noise(corner, voltages, name="model_stage_noise"):
    """Drain current noise into ring node r0 from its stage, at each bias point of the cycle.

    The stage that drives r0 (inputs r3 and r7, outputs r0 and r4) is held at
    each instant's node voltages; r0 is held through a sensed source, so its
    short-circuit noise current appears as the sensed voltage. One .noise a
    bias point, with the default solver. Returns the white density (A^2/Hz)
    at each instant and the flicker coefficient (A^2) of each device at each
    instant.
    """
    count = len(voltages["r0"])
    vdd = corner.vdd
    lines = [
        "Vdd vdd 0 %g" % vdd, "Ven en 0 %g" % vdd,
        "Vist istarve 0 %g" % voltages["istarve"][0],
        "Vinp inp 0 %g ac 1" % voltages["r3"][0], "Vinn inn 0 %g" % voltages["r7"][0],
        "Vhp hp 0 %g" % voltages["r0"][0], "Vsense outp hp 0", "Hsense sense 0 Vsense 1",
        "Vhn outn 0 %g" % voltages["r4"][0],
        "Xs inp inn outp outn en istarve vdd 0 dco_stage",
    ]
    workdir = corner.workdir
    control = [".control", "set filetype=binary"]
    paths = []
    for k in range(count):
        for source, node in (("vist", "istarve"), ("vinp", "r3"), ("vinn", "r7"),
                             ("vhp", "r0"), ("vhn", "r4")):
            control.append("alter %s dc=%.6g" % (source, voltages[node][k]))
        path = workdir / ("%s_%02d.raw" % (name, k))
        if path.exists():
            path.unlink()
        paths.append(path)
        control += ["noise v(sense) vinp dec 4 %g %g 1" % (NOISE_LOW_HZ, NOISE_WHITE_HZ),
                    "setplot noise1", "write %s" % path, "destroy all"]
    control += ["quit", ".endc"]
    deck = ngspice.deck_text(corner, name, "\n".join(lines + control), levels=())
    deck_path = workdir / (name + ".sp")
    deck_path.write_text(deck)
    log = run_deck(corner, name, deck_path)
    # KLU gives wrong noise, so the log must show the default sparse solver
    if "KLU" in log or "SPARSE" not in log:
        raise RingError("%s: the noise runs did not use the default sparse solver" % name)

    white = np.zeros(count)
    flicker = np.zeros((len(STAGE_DEVICES), count))
    for k, path in enumerate(paths):
        if not path.is_file():
            raise RingError("%s: bias point %d wrote no noise" % (name, k))
        white[k], flicker[:, k] = split_noise(ngspice.read_raw(path))
    return white, flicker, log


def split_noise(raw):
    """White density summed over the stage's devices, and each device's flicker coefficient.

    ngspice gives each device's output noise and its 1/f part in V/sqrt(Hz);
    with the 1 V/A sense source they are A/sqrt(Hz). The white part is the
    rest at NOISE_WHITE_HZ, and the flicker coefficient K is the 1/f density
    at NOISE_LOW_HZ times that frequency.
    """
    if "frequency" not in raw:
        raise RingError("noise data has no frequency vector")
    frequency = np.asarray(raw["frequency"])
    low = int(np.argmin(np.abs(frequency - NOISE_LOW_HZ)))
    high = int(np.argmin(np.abs(frequency - NOISE_WHITE_HZ)))
    if not (np.isclose(frequency[low], NOISE_LOW_HZ) and np.isclose(frequency[high], NOISE_WHITE_HZ)):
        raise RingError("noise data lacks %g Hz or %g Hz" % (NOISE_LOW_HZ, NOISE_WHITE_HZ))
    white = 0.0
    flicker = np.zeros(len(STAGE_DEVICES))
    for d, device in enumerate(STAGE_DEVICES):
        key = "onoise_n.xs.%s" % device
        if key not in raw or key + "_1overf" not in raw:
            raise RingError("no noise of device %s" % device)
        total = np.asarray(raw[key]) ** 2
        one_over_f = np.asarray(raw[key + "_1overf"]) ** 2
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(one_over_f))):
            raise RingError("noise of device %s is not finite" % device)
        white += total[high] - one_over_f[high]
        flicker[d] = one_over_f[low] * frequency[low]
    if white <= 0:
        raise RingError("the stage shows no white noise")
    return white, flicker


def reported_temperatures(log):
    """Temperatures at which ngspice reports its analyses"""
    return [float(t) for t in re.findall(r"TEMP = ([-+0-9.eE]+)", log)]


def run_deck(corner, name, deck_path, timeout=3600):
    """Run a deck that holds its own control section, and check its log"""
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=corner.workdir,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RingError("%s: time-out after %d s" % (name, timeout)) from error
    log = proc.stdout + proc.stderr
    (corner.workdir / (name + ".log")).write_text(log)
    ngspice.check_log(name, log, proc.returncode)
    return log


def band_run(corner, bands, plan_hz, name, temperature=None, stretch=1.3):
    """Both fine ends of each band in one transient, at the corner or at its own temperature.

    The temperature line follows the header, so this deck's .temp is the last
    one ngspice reads. Windows are planned from plan_hz and stretched, since
    the frequency moves with temperature.
    """
    codes = []
    for band in bands:
        codes += [(band, 0), (band, dco.FINE_MAX)]
    period = stretch / plan_hz
    start = 50e-12 + dco.EN_EDGE + max(1.5 * period, dco.RING_SETTLE)
    windows = dco.schedule(codes, [period] * len(codes), start)
    stop = windows[-1].stop
    step = min(dco.LONGEST_STEP, period / stretch / dco.STEPS_PER_PERIOD / 1.3)
    lines = dco.ring_and_loads(corner)
    if temperature is not None:
        lines.append(".temp %g" % temperature)
    lines.append("Ven en 0 pwl(0 0 50p 0 %.12g %g)" % (50e-12 + dco.EN_EDGE, corner.vdd))
    lines += dco.code_sources(windows, corner.vdd)
    result = dco.simulate(corner, name, lines, step, stop, dco.ring_nodes())
    if temperature is not None:
        reported = reported_temperatures(result.log)
        if not reported or any(abs(t - temperature) > 1e-6 for t in reported):
            raise RingError("%s: ngspice ran at %s C, not %g C" % (name, reported, temperature))
    raw = result.raw
    waves = [raw["v(r%d)" % k] for k in range(dco.PHASES)]
    freqs = [dco.window_frequency(raw["time"], waves, w.settle, w.stop, corner.vdd) for w in windows]
    return np.array(freqs).reshape(-1, 2)


# Code search from the slow end

SLOW_PROBE_BAND = 16
SLOW_PROBES = [(0, 0), (0, dco.FINE_MAX), (SLOW_PROBE_BAND, 0)]


def slow_end_plan(probe_hz, target):
    """Code-space end periods and the band whose middle lies nearest target.

    With P(b, c) = P(0, 0) - b p_band - c p_fine, the probes at (0, 0), (0, 255)
    and (16, 0) give p_fine and p_band, and the band is the one whose middle
    code (127.5) gives 1/target.
    """
    probe_hz = np.asarray(probe_hz, dtype=float)
    if probe_hz.shape != (3,) or not np.all(np.isfinite(probe_hz)) or np.any(probe_hz <= 0):
        raise RingError("three positive probe frequencies are needed")
    slowest = 1 / probe_hz[0]
    per_fine = (slowest - 1 / probe_hz[1]) / dco.FINE_MAX
    per_band = (slowest - 1 / probe_hz[2]) / SLOW_PROBE_BAND
    if per_fine <= 0 or per_band <= 0:
        raise RingError("the period does not fall as the codes rise")
    ends = (slowest, slowest - per_band * dco.COARSE_MAX - per_fine * dco.FINE_MAX)
    guess = (slowest - 1 / target - per_fine * dco.FINE_MAX / 2) / per_band
    return ends, int(round(min(max(guess, 0), dco.COARSE_MAX)))


def slow_end_code(corner, target, name="model_code"):
    """Band and fine code nearest target, found from the slow end of the code space.

    Does what dco.nearest_code does, but its first run measures codes (0, 0),
    (0, 255) and (16, 0) instead of the code space's corners. At the fast
    cold corner a window right after the step to band 63 does not settle,
    while these small steps do. Band and fine periods are taken as linear in
    the code, as dco.plan_periods takes them.
    """
    f = dco.run_windows(corner, name + "_probe", SLOW_PROBES, [dco.GUESS_PERIOD] * 3)
    ends, centre = slow_end_plan(f, target)
    bands = [b for b in range(centre - 2, centre + 3) if 0 <= b <= dco.COARSE_MAX]
    table = band_run(corner, bands, target, name + "_bands")
    index, fine = dco.pick_code(table, target)
    coarse = bands[index]

    fine = min(max(fine, 8), dco.FINE_MAX - 8)
    codes = [(coarse, fine - 8), (coarse, fine), (coarse, fine + 8)]
    f = dco.frequencies(corner, codes, name=name + "_gain", ends=ends)
    gain = (f[2] - f[0]) / 16
    if gain <= 0:
        raise RingError("%s: fine gain at band %d is not positive" % (name, coarse))
    better = min(max(int(round(fine + (target - f[1]) / gain)), 0), dco.FINE_MAX)
    frequency = f[1]
    if better != fine:
        frequency = dco.frequencies(corner, [(coarse, better)], name=name + "_final", ends=ends)[0]
    return dco.NearestCode(coarse=coarse, fine=better, frequency=float(frequency), gain=float(gain))
