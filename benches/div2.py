"""First DIV2 input range"""

import sys

import numpy as np

from sievephase import divider as measure
from sievephase import ngspice
from sievephase.extras import extras_mode
from sievephase.waveform import MeasurementError

LOW_GHZ = 1.0
HIGH_GHZ = 15.0
GROWTH = 1.5
WIDENINGS = 5
NOMINAL_GHZ = 4.8
RESOLUTION_GHZ = 0.05
STEPS = 12
RESET_CYCLES = 4
SETTLE_CYCLES = 12
WINDOW_CYCLES = 48
SWING_SHARE = 0.8
OUTPUT_HYSTERESIS = 0.03
LEVEL = ngspice.ROOT / "circuits" / "divider.sp"
CML_CELL = "div2"
CML_STAGES = 3

# Case IV of the folded MCML divider paper (Table IV), 28 nm FDSOI
PAPER_FMAX_GHZ = 14.9
PAPER_POWER_UW = 110.2


def split_level(text, cell=CML_CELL, stages=CML_STAGES):
    """The divider level as divider_split, whose DIV2 cells draw from an extra pin vcml.

    The converter and the TSPC stage stay on vdd, so that the current of vcml
    is the power of the divide-by-8 alone, as the divider paper gives it.
    """
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt divider ")]
    if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise MeasurementError("the divider level has no single .subckt divider ... .ends")
    head = lines[heads[0]].split()
    if "vdd" not in head:
        raise MeasurementError("the divider level has no vdd pin")
    lines[heads[0]] = " ".join([head[0], "divider_split"] + head[2:] + ["vcml"])
    moved = 0
    for k, line in enumerate(lines):
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if nodes[-1] != cell:
            continue
        if nodes.count("vdd") != 1:
            raise MeasurementError("%s does not take vdd exactly once" % tokens[0])
        lines[k] = " ".join("vcml" if token == "vdd" else token for token in tokens)
        moved += 1
    if moved != stages:
        raise MeasurementError("the divider level holds %d %s cells, not %d" % (moved, cell, stages))
    return "\n".join(lines)


def widen(passes, start, growth, tries):
    """Bracket (low, high) with passes(low) and not passes(high), from start upwards.

    When start passes, the top goes up by growth until a frequency fails, at
    most tries times, so that the figure is where the cell stops rather than
    where the search stopped. A start that fails gives (None, start).
    """
    if not (start > 0 and growth > 1 and tries >= 1):
        raise MeasurementError("bad start, growth or tries for the widening search")
    if not passes(start):
        return None, start
    low = start
    for _ in range(tries):
        high = low * growth
        if not passes(high):
            return low, high
        low = high
    raise MeasurementError("still divides at %g, the last of %d widenings" % (low, tries))


def mean_power(t, current, vdd, start, stop):
    """Supply power from the current drawn, averaged over [start, stop]"""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1 or not np.all(np.isfinite(current)):
        raise MeasurementError("garbled supply current")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or not stop > start:
        raise MeasurementError("too few points for the supply power")
    span = t[inside]
    drawn = current[inside]
    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(span))
    return vdd * charge / (span[-1] - span[0])


def body(corner, freq):
    period = 1.0 / freq
    edge = min(20e-12, period / 5)
    release = RESET_CYCLES * period
    tstop = release + (SETTLE_CYCLES + WINDOW_CYCLES) * period
    step = min(1e-12, period / 100)
    vdd = corner.vdd
    text = f"""
vdd vdd 0 {vdd}
vcml vcml 0 {vdd}

* clock through kit inverters, as the phase buffers drive it
vclka clka 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
vclkb clkb 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})
Xdrvp 0 vdd clka inp INVx2_ASAP7_75t_R
Xdrvn 0 vdd clkb inn INVx2_ASAP7_75t_R

* reset, released with the clock running
vrstb rstb 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Xdrvr 0 vdd rstb rst INVx2_ASAP7_75t_R

Xbias itail1 itail2 itail3 ils1 ils2 ils3 istarve vdd 0 bias
Xdut inp inn rst div8 fb itail1 itail2 itail3 ils1 ils2 ils3 vdd 0 vcml divider_split

* wire loads of the nets joined here
Cinp inp 0 {{2f*wire*cscale}}
Cinn inn 0 {{2f*wire*cscale}}
Cdiv8 div8 0 {{2f*wire*cscale}}
Cfb fb 0 {{2f*wire*cscale}}
Crst rst 0 {{cwire*wire*cscale}}
Cclka clka 0 {{cwire*wire*cscale}}
Cclkb clkb 0 {{cwire*wire*cscale}}
Crstb rstb 0 {{cwire*wire*cscale}}
Cistarve istarve 0 {{cwire*wire*cscale}}
Ct1 itail1 0 {{cwire*wire*cscale}}
Ct2 itail2 0 {{cwire*wire*cscale}}
Ct3 itail3 0 {{cwire*wire*cscale}}
Cl1 ils1 0 {{cwire*wire*cscale}}
Cl2 ils2 0 {{cwire*wire*cscale}}
Cl3 ils3 0 {{cwire*wire*cscale}}

.option method=trap itl1=2000 itl2=2000
.tran {step} {tstop} 0 {step}
"""
    return text, release, tstop


class Probe:
    """Runs the first DIV2 at one input frequency and judges its division"""

    def __init__(self, corner):
        self.corner = corner
        self.reference = None
        self.results = {}
        self.chain = {}
        self.runs = 0
        self.level = split_level(LEVEL.read_text())

    def measure(self, freq_ghz):
        freq = freq_ghz * 1e9
        period = 1.0 / freq
        text, release, tstop = body(self.corner, freq)
        self.runs += 1
        save = ["v(inp)", "v(inn)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o3p)", "v(xdut.o3n)",
                "i(vcml)"]
        result = ngspice.run(self.corner, "div2_%03d" % self.runs, self.level + "\n" + text,
                             save=save, tstop=tstop)
        raw = result.raw
        t = raw["time"]
        clock = raw["v(inp)"] - raw["v(inn)"]
        output = raw["v(xdut.o1p)"] - raw["v(xdut.o1n)"]
        inputs = measure.clean_rising(t, clock, 0.0, 0.1 * self.corner.vdd)
        outputs = measure.clean_rising(t, output, 0.0, OUTPUT_HYSTERESIS)
        start = release + SETTLE_CYCLES * period
        stop = tstop - 0.5 * period
        window = outputs[(outputs >= start) & (outputs <= stop)]
        counted = measure.divides(inputs, outputs, 2, start, stop, WINDOW_CYCLES // 2 - 2)
        swing = measure.period_swings(t, output, window) if window.size > 1 else np.array([0.0])

        # divide-by-8 at the third DIV2, and the power of the three DIV2 cells
        third = measure.clean_rising(t, raw["v(xdut.o3p)"] - raw["v(xdut.o3n)"], 0.0,
                                     OUTPUT_HYSTERESIS)
        chain = measure.divides(inputs, third, 8, start, stop, WINDOW_CYCLES // 8 - 2)
        power = mean_power(t, -raw["i(vcml)"], self.corner.vdd, start, stop)
        inside = (t >= start) & (t <= stop)
        drive = float(np.ptp(clock[inside]))
        self.chain[round(freq_ghz, 6)] = (chain, power)
        ngspice.progress("%.3f GHz: divide-by-8 %s, clock %.3f V peak-to-peak differential, "
                         "DIV2 cells %.1f uW" % (freq_ghz, "divides" if chain else "fails",
                                                 drive, power * 1e6))
        return counted, float(swing.min()), float(np.median(swing))

    def passes(self, freq_ghz):
        key = round(freq_ghz, 6)
        if key not in self.results:
            counted, least, typical = self.measure(freq_ghz)
            if self.reference is None:
                if not counted:
                    raise MeasurementError("the first DIV2 does not divide at %.2f GHz" % freq_ghz)
                self.reference = typical
                ngspice.progress("swing reference %.3f V differential at %.2f GHz"
                                 % (typical, freq_ghz))
            full = least >= SWING_SHARE * self.reference
            self.results[key] = counted and full
            ngspice.progress("%.3f GHz: %s, least swing %.3f V"
                             % (freq_ghz, "divides" if self.results[key] else "fails", least))
        return self.results[key]

    def chain_passes(self, freq_ghz):
        key = round(freq_ghz, 6)
        if key not in self.chain:
            self.passes(freq_ghz)
        return self.chain[key][0]

    def chain_power(self, freq_ghz):
        return self.chain[round(freq_ghz, 6)][1]


def highest(passes, start):
    """Highest passing frequency above start, past the old ceiling where the cell allows"""
    low, high = widen(passes, HIGH_GHZ, GROWTH, WIDENINGS)
    if low is None:
        low = start
    return measure.search_highest(passes, low, high, RESOLUTION_GHZ, STEPS)


def main(extras=False):
    corner = ngspice.Corner.from_env()
    if extras:
        return chain_extras(corner)
    ngspice.progress("div2 range at %s, %.3f V, %g C, wire x%g"
                     % (corner.name, corner.vdd, corner.temp, corner.params["wire"]))
    probe = Probe(corner)
    probe.passes(NOMINAL_GHZ)
    fmax = highest(probe.passes, NOMINAL_GHZ)
    fmin = measure.search_lowest(probe.passes, LOW_GHZ, NOMINAL_GHZ, RESOLUTION_GHZ, STEPS)
    if fmin <= LOW_GHZ:
        ngspice.progress("divides at the bottom of the search range, %.2f GHz" % LOW_GHZ)

    ngspice.progress("%d runs" % probe.runs)
    ngspice.emit("fmax_ghz", fmax)
    ngspice.emit("fmin_ghz", fmin)


def chain_extras(corner):
    """Divide-by-8 range and power beside case IV of the paper, outside CI"""
    ngspice.progress("divide-by-8 range at %s, %.3f V, %g C, wire x%g"
                     % (corner.name, corner.vdd, corner.temp, corner.params["wire"]))
    probe = Probe(corner)
    if not probe.chain_passes(NOMINAL_GHZ):
        raise MeasurementError("the divide-by-8 does not divide at %.2f GHz" % NOMINAL_GHZ)
    chain_fmax = highest(probe.chain_passes, NOMINAL_GHZ)
    chain_power = probe.chain_power(chain_fmax)
    ngspice.progress("divide-by-8 up to %.2f GHz at %.1f uW in its three DIV2 cells; "
                     "case IV of the folded MCML divider paper: %.1f GHz at %.1f uW in 28 nm FDSOI"
                     % (chain_fmax, chain_power * 1e6, PAPER_FMAX_GHZ, PAPER_POWER_UW))
    ngspice.progress("%d runs" % probe.runs)
    ngspice.emit("div8_fmax_ghz", chain_fmax)
    ngspice.emit("div8_power_uw", chain_power * 1e6)


if __name__ == "__main__":
    try:
        main(extras_mode(sys.argv[1:]))
    except (ngspice.SimulationError, MeasurementError) as exc:
        print("div2: %s" % exc, file=sys.stderr)
        sys.exit(1)
