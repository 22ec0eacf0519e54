"""Duty-cycle detector flags over mismatch seeds"""

import sys

import numpy as np

from sievephase import ngspice
from sievephase.extras import extras_mode
from sievephase.phases import calibrate_duty, measured_duty
from sievephase.waveform import MeasurementError

SEEDS = range(1, 31)
FREQUENCY = 4.8e9
EDGE = 25e-12
SOURCE_OHMS = 200
RUN = 8e-9
CALIBRATION_RUN = 3e-9
SETTLE = 2e-9
JUDGE = 0.5e-9
TOLERANCE = 0.002
CASES = (("trip", 0.45), ("trip", 0.55), ("quiet", 0.48), ("quiet", 0.52))

# The DCD comes first in every deck so that it draws the same mismatch in the
# trip sweep as in the clocked runs.
DETECTOR = "Xdcd p0 flag vdd 0 dcd\nCflag flag 0 {1f*wire*cscale}\n"

# ph0 path: ring-node wire, phase buffer, tap wire with the divider input
# follower, and four lane trunks with their samplers
CLOCKED = """
Vsrc src 0 PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Rsrc src r0 %d
Cr0 r0 0 {1f*wire*cscale}
Xbuf r0 p0 vdd 0 phase_buffer
Ctap p0 0 {2f*wire*cscale}
Xdiv p0 vdd 0 tap_dummy
""" % SOURCE_OHMS
for lane in range(4):
    CLOCKED += ("Cn%d p0 0 {10f*wire*cscale}\nRt%d p0 s%d {100*rscale*wire}\n"
                "Cf%d s%d 0 {10f*wire*cscale}\nXs%d s%d vdd 0 sampler_input\n"
                % ((lane,) * 7))


def trip_points(corner, seed):
    """Duty cycles at which the flag turns on, from a DC sweep of the DCD input"""
    body = DETECTOR + "Vdd vdd 0 {vdd}\nVin p0 0 0\n"
    body += ".dc Vin %g %g %g\n" % (0.40 * corner.vdd, 0.60 * corner.vdd, 0.0002 * corner.vdd)
    result = ngspice.run(corner, "dcd_trip_%d" % seed, body, seed=seed, mismatch=True,
                         save=["v(p0)", "v(flag)"])
    duty = result.raw["v(p0)"] / corner.vdd
    quiet = np.nonzero(result.raw["v(flag)"] < 0.5 * corner.vdd)[0]
    if quiet.size == 0 or quiet[0] == 0 or quiet[-1] == duty.size - 1:
        raise MeasurementError("seed %d: no quiet window inside 40 to 60 percent" % seed)
    if np.any(np.diff(quiet) != 1):
        raise MeasurementError("seed %d: flag turns on inside its quiet window" % seed)
    return duty[quiet[0]], duty[quiet[-1]]


def clocked_run(corner, seed, setting, name, length=RUN):
    period = 1.0 / FREQUENCY
    params = {"period": period, "edge": EDGE, "width": setting * period - EDGE}
    body = DETECTOR + CLOCKED + "Vdd vdd 0 {vdd}\n"
    # Start the filter at mid-rail, as after a long run at 50 percent.
    body += ".ic v(xdcd.f1)=%g v(xdcd.f2)=%g v(xdcd.avg)=%g\n" % ((corner.vdd / 2,) * 3)
    # A 1 Gohm shunt on every node lets the operating point converge at ff_cold.
    body += ".options gmin=1e-10 itl1=500 rshunt=1e9\n"
    body += ".tran 1p %g 0 3p\n" % length
    result = ngspice.run(corner, name, body, seed=seed, mismatch=True, params=params,
                         save=["v(p0)", "v(flag)"], tstop=length)
    time = result.raw["time"]
    duty = measured_duty(time, result.raw["v(p0)"], corner.vdd / 2, after=min(SETTLE, length / 3))
    late = time >= length - JUDGE
    flag = result.raw["v(flag)"][late]
    if np.all(flag > 0.8 * corner.vdd):
        state = 1
    elif np.all(flag < 0.2 * corner.vdd):
        state = 0
    else:
        state = None
    return duty, state


def main(extras=False):
    corner = ngspice.Corner.from_env()
    ngspice.progress("dcd%s at %s, %g V, %g C, seeds %d to %d"
                     % (" extras" if extras else "", corner.name, corner.vdd, corner.temp,
                        SEEDS[0], SEEDS[-1]))
    flag_45 = 1
    flag_48 = 0
    trip_margin = quiet_margin = np.inf
    duty_error = 0.0

    for seed in SEEDS:
        # find the trip points of this seed, for the extras only
        if extras:
            low, high = trip_points(corner, seed)
            trip_margin = min(trip_margin, low - 0.45, 0.55 - high)
            quiet_margin = min(quiet_margin, 0.48 - low, high - 0.52)

        # measure the buffer's duty shift once at 50 percent
        shift, _ = clocked_run(corner, seed, 0.5, "dcd_cal_%d" % seed, CALIBRATION_RUN)
        shift -= 0.5

        states = {}
        for kind, target in CASES:
            name = "dcd_%d_%d" % (seed, round(target * 100))
            outcome = {}

            def measure(setting):
                duty, state = clocked_run(corner, seed, setting, name)
                outcome[setting] = state
                return duty

            setting, duty = calibrate_duty(measure, target, target - shift, TOLERANCE, tries=4)
            duty_error = max(duty_error, abs(duty - target))
            state = outcome[setting]
            states[target] = state
            if kind == "trip" and state != 1:
                flag_45 = 0
            if kind == "quiet" and state != 0:
                flag_48 = 1
        trips = "trips at %.2f and %.2f percent, " % (100 * low, 100 * high) if extras else ""
        ngspice.progress("seed %d: %sflags %s"
                         % (seed, trips, " ".join("%g:%s" % (100 * t, states[t]) for _, t in CASES)))

    if not extras:
        ngspice.emit("flag_45", flag_45)
        ngspice.emit("flag_48", flag_48)
        return 0
    ngspice.emit("trip_margin_pct", 100 * trip_margin)
    ngspice.emit("quiet_margin_pct", 100 * quiet_margin)
    ngspice.emit("duty_error_pct", 100 * duty_error)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(extras_mode(sys.argv[1:])))
    except Exception as exc:
        print("dcd bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
