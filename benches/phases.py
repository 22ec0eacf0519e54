"""Phase spacing at the samplers over mismatch seeds"""

import sys

import numpy as np

from sievephase import dco, ngspice
from sievephase import waveform as wf
from sievephase.extras import extras_mode
from sievephase.phases import phase_spacing_error

TARGET = 4.8e9
SEEDS = range(1, 31)
PHASES = 8
LANES = 4
EN_AT = 50e-12
START_PERIODS = 3
MEASURE_PERIODS = 2
RETUNE = 0.02
RETUNES = 2

# A 2 ps longest step gave the same spacing as 1 ps within 2 fs at tt, seed 1,
# and halves the run time.
STEP = 2e-12


def sampler(phase, lane):
    return "v(xlanes.s%d_%d)" % (phase, lane)


def deck(corner, coarse, fine):
    """Bias, ring, phases level, lanes, detector and divider input stand-ins.

    The phases level and the lanes run from their own supply, so that its
    current is the power of the buffers with their loads.
    """
    vdd = corner.vdd
    lines = [
        '.include "%s"' % (ngspice.ROOT / "benches" / "lanes.inc"),
        "Vdd vdd 0 %g" % vdd,
        "Vbuf vbuf 0 %g" % vdd,
    ]
    lines += dco.bias_lines(vdd)

    # ring, phases level and lanes
    rings = " ".join("r%d" % k for k in range(PHASES))
    phases = " ".join("p%d" % k for k in range(PHASES))
    coarse_bits = " ".join("c%d" % k for k in range(dco.COARSE_BITS))
    fine_bits = " ".join("f%d" % k for k in range(dco.FINE_BITS))
    lines.append("Xdco %s en istarve %s %s vdd 0 dco" % (rings, coarse_bits, fine_bits))
    lines.append("Xph %s %s vbuf 0 phases" % (rings, phases))
    lines.append("Xlanes %s vbuf 0 lanes" % phases)

    # next stages on p0 and p4: detector, and the divider inputs as their dummies
    lines.append("Xdcd p0 flag vdd 0 dcd")
    lines.append("Cflag flag 0 {1f*wire*cscale}")
    lines.append("Xdivp p0 vdd 0 tap_dummy")
    lines.append("Xdivn p4 vdd 0 tap_dummy")

    # codes and enable
    for name, width, code in (("c", dco.COARSE_BITS, coarse), ("f", dco.FINE_BITS, fine)):
        for bit in range(width):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append("V%s%d %s%d 0 %g" % (name, bit, name, bit, level))
            lines.append("C%s%d %s%d 0 {cwire*wire*cscale}" % (name, bit, name, bit))
    lines.append("Ven en 0 pwl(0 0 %.6g 0 %.6g %g)" % (EN_AT, EN_AT + dco.EN_EDGE, vdd))
    lines.append("Cen en 0 {cwire*wire*cscale}")
    return lines


def seed_run(corner, coarse, fine, period, seed):
    stop = float("%.6g" % (EN_AT + (START_PERIODS + MEASURE_PERIODS) * period))
    lines = deck(corner, coarse, fine)
    lines += [dco.OPTIONS % "trap", ".tran %.4g %.6g 0 %.4g" % (STEP / 10, stop, STEP)]
    save = ([sampler(k, lane) for k in range(PHASES) for lane in range(LANES)]
            + ["v(p0)", "i(vbuf)"])
    name = "phases_seed_%d" % seed
    try:
        result = ngspice.run(corner, name, "\n".join(lines), levels=("dco", "phases"),
                             seed=seed, mismatch=True, save=save, tstop=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise

        # rerun without the bias nodeset, which some seeds' offsets at -40 C lead astray
        ngspice.progress("seed %d: no operating point from the bias nodeset, rerun without it" % seed)
        lines = [line for line in lines if not line.startswith(".nodeset")]
        result = ngspice.run(corner, name + "_free", "\n".join(lines), levels=("dco", "phases"),
                             seed=seed, mismatch=True, save=save, tstop=stop)
    raw = result.raw
    time = raw["time"]
    start = stop - MEASURE_PERIODS * period - 0.5 * period
    level = corner.vdd / 2

    # measure the period at the first sampler of phase 0
    edges0 = wf.rising(time, raw[sampler(0, 0)], level, after=start)
    measured = 1 / wf.frequency(edges0, least=MEASURE_PERIODS - 1)

    # spacing at every lane's samplers
    worst = 0.0
    for lane in range(LANES):
        edges = [wf.rising(time, raw[sampler(k, lane)], level, after=start)
                 for k in range(PHASES)]
        error = phase_spacing_error(edges, measured)
        if abs(error) > abs(worst):
            worst = error

    # supply power of the buffers with their loads over whole periods
    power = corner.vdd * dco.average_current(time, -raw["i(vbuf)"], raw["v(p0)"], corner.vdd,
                                             start, stop)
    return worst, 1 / measured, power


def main(extras=False):
    corner = ngspice.Corner.from_env()
    ngspice.progress("phases%s at %s, %g V, %g C, wire x%g, seeds %d to %d"
                     % (" extras" if extras else "", corner.name, corner.vdd, corner.temp,
                        corner.params["wire"], SEEDS[0], SEEDS[-1]))

    # find the code nearest 4.8 GHz on the nominal ring
    code = dco.nearest_code(corner, TARGET)
    ngspice.progress("code %d/%d runs at %.4f GHz" % (code.coarse, code.fine, code.frequency / 1e9))

    # run every seed
    worst = 0.0
    powers = []
    frequencies = []
    for seed in SEEDS:
        error, frequency, power = seed_run(corner, code.coarse, code.fine, 1 / code.frequency, seed)

        # retune a seed whose mismatch moved it off 4.8 GHz, across bands where needed
        coarse, fine = code.coarse, code.fine
        for _ in range(RETUNES):
            if abs(frequency / TARGET - 1) <= RETUNE:
                break
            coarse, fine = dco.retune(code, coarse, fine, frequency, TARGET)
            ngspice.progress("seed %d runs at %.4f GHz, code %d/%d instead"
                             % (seed, frequency / 1e9, coarse, fine))
            error, frequency, power = seed_run(corner, coarse, fine, 1 / TARGET, seed)
        ngspice.progress("seed %d: code %d/%d, %.4f GHz, worst spacing error %+.3f ps, "
                         "buffers %.3f mW" % (seed, coarse, fine, frequency / 1e9,
                                              error * 1e12, power * 1e3))
        frequencies.append(frequency)
        if abs(error) > abs(worst):
            worst = error
        powers.append(power)

    # report the judged spacing in CI, and the buffer power and frequencies as extras
    if not extras:
        ngspice.emit("spacing_error_ps", abs(worst) * 1e12)
        return 0
    ngspice.emit("power_mw", float(np.mean(powers)) * 1e3)
    ngspice.emit("frequency_min_ghz", min(frequencies) / 1e9)
    ngspice.emit("frequency_max_ghz", max(frequencies) / 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(extras_mode(sys.argv[1:])))
    except Exception as exc:
        print("phases bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
