"""Bias start-up and operating point"""

import sys

import numpy as np

from sievephase import ngspice
from sievephase.extras import extras_mode
from sievephase.phases import settle_time

RAMPS = (1e-9, 100e-9, 10e-6)
HOLD = 2e-6
TOLERANCE = 0.03

OUTPUTS = ("itail1", "itail2", "itail3", "ils1", "ils2", "ils3")

# Loads are the DIV2 diodes and the DCO feet: a PMOS diode above each tail
# sink, an NMOS diode below each level-shifter source, and the four foot gates
# of the ring on istarve. A 0 V source in series reads each current.
LOADS = """
Xbias itail1 itail2 itail3 ils1 ils2 ils3 istarve vdd 0 bias
Vmt1 vdd dt1 0
Npt1 itail1 itail1 dt1 vdd pmos_slvt l=20n nfin=2
Vmt2 vdd dt2 0
Npt2 itail2 itail2 dt2 vdd pmos_slvt l=20n nfin=2
Vmt3 vdd dt3 0
Npt3 itail3 itail3 dt3 vdd pmos_slvt l=20n nfin=2
Vml1 ils1 dl1 0
Nnl1 dl1 dl1 0 0 nmos_lvt l=20n nfin=4
Vml2 ils2 dl2 0
Nnl2 dl2 dl2 0 0 nmos_lvt l=20n nfin=1
Vml3 ils3 dl3 0
Nnl3 dl3 dl3 0 0 nmos_lvt l=20n nfin=1
Nf1 0 istarve 0 0 nmos_rvt l=40n nfin=280
Nf2 0 istarve 0 0 nmos_rvt l=40n nfin=280
Nf3 0 istarve 0 0 nmos_rvt l=40n nfin=280
Nf4 0 istarve 0 0 nmos_rvt l=40n nfin=280
Cw1 itail1 0 {cwire*wire*cscale}
Cw2 itail2 0 {cwire*wire*cscale}
Cw3 itail3 0 {cwire*wire*cscale}
Cw4 ils1 0 {cwire*wire*cscale}
Cw5 ils2 0 {cwire*wire*cscale}
Cw6 ils3 0 {cwire*wire*cscale}
Cw7 istarve 0 {2f*wire*cscale}
Cw8 vdd 0 {cwire*wire*cscale}
"""

AMMETERS = {"itail1": "vmt1", "itail2": "vmt2", "itail3": "vmt3",
            "ils1": "vml1", "ils2": "vml2", "ils3": "vml3"}


def operating_point(corner):
    """Steady values from a DC solution seeded near the running state"""
    body = LOADS + "Vdd vdd 0 %g\n" % corner.vdd
    body += ".nodeset v(xbias.vn)=0.35 v(xbias.vp)=%g\n" % (corner.vdd - 0.4)
    body += ".op\n"
    save = ["v(istarve)"] + ["i(%s)" % AMMETERS[k] for k in OUTPUTS] + ["i(vdd)"]
    result = ngspice.run(corner, "bias_op", body, save=save)
    raw = result.raw
    values = {name: abs(float(raw["i(%s)" % AMMETERS[name]][0])) for name in OUTPUTS}
    values["istarve"] = float(raw["v(istarve)"][0])
    values["supply"] = abs(float(raw["i(vdd)"][0]))
    return values


def ramp_run(corner, ramp):
    tstop = ramp + HOLD
    step = min(ramp / 100, 0.2e-9)
    # Use gear here, since trap rings on the start-up edge at a third of the supply.
    body = LOADS + ".option method=gear\n"
    body += "Vdd vdd 0 PWL(0 0 %g %g)\n" % (ramp, corner.vdd)
    body += ".tran %g %g 0 %g\n" % (step / 10, tstop, step)
    save = ["v(istarve)"] + ["i(%s)" % AMMETERS[k] for k in OUTPUTS]
    name = "bias_ramp_%gns" % (ramp * 1e9)
    result = ngspice.run(corner, name, body, save=save, tstop=tstop)
    raw = result.raw
    waves = {name: np.abs(raw["i(%s)" % AMMETERS[name]]) for name in OUTPUTS}
    waves["istarve"] = raw["v(istarve)"]
    return raw["time"], waves


def main(extras=False):
    corner = ngspice.Corner.from_env()
    ngspice.progress("bias%s at %s, %g V, %g C"
                     % (" extras" if extras else "", corner.name, corner.vdd, corner.temp))

    # find the running operating point
    steady = operating_point(corner)
    if min(steady[name] for name in OUTPUTS) < 1e-6:
        raise ngspice.SimulationError("operating point found with a dead output: %s" % steady)
    ngspice.progress("operating point istarve %.4f V, itail1 %.2f uA, ils1 %.2f uA"
                     % (steady["istarve"], steady["itail1"] * 1e6, steady["ils1"] * 1e6))

    # report the operating point as extras, without the ramps
    if extras:
        for name in OUTPUTS:
            ngspice.emit(name + "_ua", steady[name] * 1e6)
        ngspice.emit("istarve_v", steady["istarve"])
        ngspice.emit("supply_ua", steady["supply"] * 1e6)
        return 0

    # ramp the supply from zero
    started = 1
    for ramp in RAMPS:
        time, waves = ramp_run(corner, ramp)
        late = []
        for name, wave in waves.items():
            when = settle_time(time, wave, steady[name], TOLERANCE)
            if when is None:
                ngspice.progress("ramp %g s: %s ends at %.4g against %.4g"
                                 % (ramp, name, wave[-1], steady[name]))
                late.append(name)
            elif when > time[-1] - HOLD / 2:
                ngspice.progress("ramp %g s: %s settles only at %.4g s" % (ramp, name, when))
                late.append(name)
        settled = max(settle_time(time, w, steady[n], TOLERANCE) or time[-1] for n, w in waves.items())
        ngspice.progress("ramp %g s: %s, settled %.1f ns after the ramp"
                         % (ramp, "started" if not late else "not started",
                            (settled - ramp) * 1e9))
        if late:
            started = 0

    ngspice.emit("started", started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(extras_mode(sys.argv[1:])))
    except Exception as exc:
        print("bias bench failed: %s" % exc, file=sys.stderr)
        sys.exit(1)
