"""Deck lines that run the loop logic in ngspice through d_cosim"""

from dataclasses import dataclass, fields
from pathlib import Path

from .ngspice import ROOT, SimulationError

# Input vector, most significant bit first, as rtl/loop_cosim.sv unpacks it
INPUTS = (
    ("ref", 1), ("fb", 1), ("div8", 1), ("rst_n", 1), ("tdc", 16),
    ("kp_mant", 6), ("kp_shift", 4), ("ki_mant", 6), ("ki_shift", 4),
    ("lock_window", 8), ("preset_coarse", 6), ("preset_fine", 8),
)
OUTPUTS = (("lock", 1), ("lol", 1), ("coarse", 6), ("fine", 8))
SIGNALS = ("ref", "fb", "div8", "rst_n")

VVP = ROOT / "build" / "rtl" / "loop_cosim.vvp"

# Largest step while a bridge samples an edge
MAX_STEP = 1e-12


def width(name, table=INPUTS):
    for key, bits in table:
        if key == name:
            return bits
    raise KeyError(name)


@dataclass
class Settings:
    """Register values that the deck holds constant through a run"""

    kp_mant: int
    kp_shift: int
    ki_mant: int
    ki_shift: int
    lock_window: int
    preset_coarse: int
    preset_fine: int

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            bits = width(item.name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise SimulationError("setting %s must be an integer, not %r" % (item.name, value))
            if not 0 <= value < (1 << bits):
                raise SimulationError("setting %s = %d does not fit %d bits" % (item.name, value, bits))

    @classmethod
    def from_gains(cls, gains, lock_window, preset_coarse, preset_fine):
        return cls(gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift,
                   lock_window, preset_coarse, preset_fine)

    def bits(self):
        """Setting bits in vector order, each field most significant bit first"""
        out = []
        for item in fields(self):
            value = getattr(self, item.name)
            out += [(value >> i) & 1 for i in reversed(range(width(item.name)))]
        return out


@dataclass
class Timing:
    """Bridge and logic delays; XSPICE's own defaults are 1 ns"""

    adc_delay: float = 5e-12
    logic_delay: float = 20e-12
    edge: float = 10e-12


def vvp_path(path=None):
    path = Path(path) if path is not None else VVP
    if not path.is_file():
        raise SimulationError("%s is missing: build it with make rtl" % path)
    return path


def _nodes(name, nodes, count):
    nodes = list(nodes)
    if len(nodes) != count or not all(isinstance(n, str) and n for n in nodes):
        raise SimulationError("%s needs %d node names, got %r" % (name, count, nodes))
    return nodes


def cosim_lines(signals, tdc, coarse, fine, lock, settings, vdd, lol=None,
                timing=None, name="logic", vvp=None, extra_in=(), extra_out=()):
    """Models and instances of the loop logic with its bridges.

    signals maps ref, fb, div8 and rst_n to analog nodes; tdc, coarse and fine
    list analog nodes by bit number (tdc[0] is q0). Register values come from
    digital pull-ups and pull-downs, so no analog source stands behind them.
    extra_in and extra_out list analog nodes, most significant first, for the
    ports that a larger top declares after din and dout.
    """
    timing = timing or Timing()
    if not isinstance(settings, Settings):
        raise SimulationError("settings must be a Settings")
    if not (isinstance(vdd, (int, float)) and 0.3 < vdd < 2.0):
        raise SimulationError("supply %r V is not plausible" % (vdd,))
    missing = [s for s in SIGNALS if s not in signals]
    if missing:
        raise SimulationError("signals lack %s" % ", ".join(missing))
    tdc = _nodes("tdc", tdc, 16)
    coarse = _nodes("coarse", coarse, 6)
    fine = _nodes("fine", fine, 8)
    lock = _nodes("lock", [lock], 1)[0]
    extra_in = _nodes("extra_in", extra_in, len(extra_in))
    extra_out = _nodes("extra_out", extra_out, len(extra_out))
    path = vvp_path(vvp)

    # analog inputs, most significant first
    analog_in = [signals[s] for s in SIGNALS] + tdc[::-1]
    digital_in = ["%s_d_%s" % (name, s) for s in SIGNALS] + ["%s_d_q%d" % (name, i) for i in reversed(range(16))]
    constants = ["%s_one" % name if bit else "%s_zero" % name for bit in settings.bits()]

    # outputs, most significant first
    digital_out = (["%s_d_lock" % name, "%s_d_lol" % name]
                   + ["%s_d_c%d" % (name, i) for i in reversed(range(6))]
                   + ["%s_d_f%d" % (name, i) for i in reversed(range(8))])
    analog_out = [lock] + coarse[::-1] + fine[::-1]
    bridged = [digital_out[0]] + digital_out[2:]
    if lol is not None:
        analog_out.insert(1, lol)
        bridged.insert(1, digital_out[1])

    # ports after din and dout
    extra_digital_in = ["%s_d_in%d" % (name, i) for i in range(len(extra_in))]
    extra_digital_out = ["%s_d_out%d" % (name, i) for i in range(len(extra_out))]
    analog_in += extra_in
    digital_in_bridged = digital_in + extra_digital_in
    core_in = digital_in + constants + extra_digital_in
    analog_out += extra_out
    bridged += extra_digital_out
    digital_out += extra_digital_out

    half = vdd / 2
    lines = [
        "* loop logic in d_cosim",
        ".model %s_adc adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g"
        % (name, half, half, timing.adc_delay, timing.adc_delay),
        ".model %s_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g"
        % (name, vdd, half, timing.edge, timing.edge),
        '.model %s_vlog d_cosim simulation="ivlng" sim_args=["%s"] delay=%g queue_size=512'
        % (name, path, timing.logic_delay),
        ".model %s_pullup d_pullup" % name,
        ".model %s_pulldown d_pulldown" % name,
        "a%s_one %s_one %s_pullup" % (name, name, name),
        "a%s_zero %s_zero %s_pulldown" % (name, name, name),
        "a%s_in [%s] [%s] %s_adc" % (name, " ".join(analog_in), " ".join(digital_in_bridged), name),
        "a%s_core [%s] [%s] %s_vlog" % (name, " ".join(core_in), " ".join(digital_out), name),
        "a%s_out [%s] [%s] %s_dac" % (name, " ".join(bridged), " ".join(analog_out), name),
    ]
    return "\n".join(lines) + "\n"


def tran_line(tstop, step=MAX_STEP):
    """Transient with the bridges' largest step"""
    if not (tstop > 0 and step > 0):
        raise SimulationError("tstop and step must be positive")
    return ".tran %g %g 0 %g" % (step, tstop, step)
