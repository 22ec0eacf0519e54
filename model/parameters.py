"""Measured parameters of the model"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

FINE_MAX = 255
TDC_SPAN_CODES = 16
TDC_CENTRE_CODE = 8


class ParameterError(ValueError):
    pass


def finite(name, value, positive=False):
    """A real number, refused when missing, garbled or (when asked) not positive"""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError("%s must be a number, not %r" % (name, value))
    if not math.isfinite(value):
        raise ParameterError("%s is not finite" % name)
    if positive and value <= 0:
        raise ParameterError("%s must be positive, not %r" % (name, value))
    return float(value)


def array(name, values, shape=None, positive=False):
    try:
        out = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError("%s is garbled: %s" % (name, error)) from error
    if out.size == 0 or not np.all(np.isfinite(out)):
        raise ParameterError("%s is empty or holds a value that is not finite" % name)
    if shape is not None and out.shape != shape:
        raise ParameterError("%s has shape %s, not %s" % (name, out.shape, shape))
    if positive and np.any(out <= 0):
        raise ParameterError("%s holds a value that is not positive" % name)
    return out


@dataclass
class OperatingPoint:
    """A code near a target frequency and the fine gain measured there"""

    target_hz: float
    ref_hz: float
    coarse: int
    fine: int
    frequency_hz: float
    fine_gain_hz: float

    def __post_init__(self):
        for name in ("target_hz", "ref_hz", "frequency_hz", "fine_gain_hz"):
            setattr(self, name, finite(name, getattr(self, name), positive=True))
        for name, top in (("coarse", 63), ("fine", FINE_MAX)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ParameterError("%s must be a code from 0 to %d, not %r" % (name, top, value))


@dataclass
class BandTable:
    """Band frequencies at both fine ends: low[b, t] at fine 0, high[b, t] at fine 255"""

    bands: list
    temperatures: list
    low: np.ndarray
    high: np.ndarray

    def __post_init__(self):
        if not self.bands or any(isinstance(b, bool) or not isinstance(b, int) for b in self.bands):
            raise ParameterError("bands must be a list of band numbers")
        if list(self.bands) != sorted(set(self.bands)):
            raise ParameterError("bands must rise without repeats")
        self.temperatures = [finite("temperature", t) for t in self.temperatures]
        if not self.temperatures or self.temperatures != sorted(set(self.temperatures)):
            raise ParameterError("temperatures must rise without repeats")
        shape = (len(self.bands), len(self.temperatures))
        self.low = array("low", self.low, shape, positive=True)
        self.high = array("high", self.high, shape, positive=True)
        if np.any(self.high <= self.low):
            raise ParameterError("a band does not rise with its fine code")

    def row(self, band):
        if band not in self.bands:
            raise ParameterError("band %d is not in the table (bands %s)" % (band, self.bands))
        return self.bands.index(band)

    def ends(self, band, temperature):
        """Fine-end frequencies of a band, linear in temperature between the measured ones"""
        k = self.row(band)
        temps = np.asarray(self.temperatures)
        if len(temps) == 1:
            return float(self.low[k, 0]), float(self.high[k, 0])
        if not temps[0] - 1e-9 <= temperature <= temps[-1] + 1e-9:
            raise ParameterError("%.1f C lies outside the measured %.1f to %.1f C"
                                 % (temperature, temps[0], temps[-1]))
        return (float(np.interp(temperature, temps, self.low[k])),
                float(np.interp(temperature, temps, self.high[k])))

    def frequency(self, band, fine, temperature):
        """f = 1 / (1/f_low - (1/f_low - 1/f_high) fine/255), period linear in switched capacitance"""
        low, high = self.ends(band, temperature)
        share = fine / FINE_MAX
        return 1.0 / (1.0 / low - (1.0 / low - 1.0 / high) * share)

    def fine_gain(self, band, fine, temperature):
        """df/dfine = f^2 (1/f_low - 1/f_high) / 255"""
        low, high = self.ends(band, temperature)
        f = self.frequency(band, fine, temperature)
        return f * f * (1.0 / low - 1.0 / high) / FINE_MAX

    def to_dict(self):
        return {"bands": list(self.bands), "temperatures": list(self.temperatures),
                "low": self.low.tolist(), "high": self.high.tolist()}


@dataclass
class Tdc:
    """TDC transfer: code 8 centred on centre_s, one code per lsb_s, saturated beyond"""

    lsb_s: float
    span_s: float
    centre_s: float

    def __post_init__(self):
        self.lsb_s = finite("lsb_s", self.lsb_s, positive=True)
        self.span_s = finite("span_s", self.span_s, positive=True)
        self.centre_s = finite("centre_s", self.centre_s)
        if not 10 * self.lsb_s < self.span_s < 20 * self.lsb_s:
            raise ParameterError("span %.3g s does not fit 15 LSB of %.3g s" % (self.span_s, self.lsb_s))

    def code(self, error_s):
        """code = clip(floor((error - centre) / lsb + 8.5), 0, 16)"""
        value = math.floor((error_s - self.centre_s) / self.lsb_s + TDC_CENTRE_CODE + 0.5)
        return min(max(value, 0), TDC_SPAN_CODES)


@dataclass
class Isf:
    """Timing shift per injected charge at a ring node, dt/dq in s/C, over the cycle x in rad"""

    x: np.ndarray
    shift_per_charge: np.ndarray
    period_s: float
    nodes: int

    def __post_init__(self):
        self.x = array("isf x", self.x)
        self.shift_per_charge = array("isf shift", self.shift_per_charge, self.x.shape)
        self.period_s = finite("isf period", self.period_s, positive=True)
        if isinstance(self.nodes, bool) or not isinstance(self.nodes, int) or self.nodes < 1:
            raise ParameterError("nodes must be a positive count")
        if np.any((self.x < 0) | (self.x >= 2 * np.pi)) or np.any(np.diff(self.x) <= 0):
            raise ParameterError("isf instants must rise inside one cycle")

    def to_dict(self):
        return {"x": self.x.tolist(), "shift_per_charge": self.shift_per_charge.tolist(),
                "period_s": self.period_s, "nodes": self.nodes}


@dataclass
class DeviceNoise:
    """Drain current noise into a ring node at instants x of the cycle.

    white[k] in A^2/Hz and flicker[d, k] in A^2 (S = flicker / f) for each
    device d, so that each device's flicker stays coherent over the cycle.
    """

    x: np.ndarray
    white: np.ndarray
    flicker: np.ndarray

    def __post_init__(self):
        self.x = array("noise x", self.x)
        self.white = array("noise white", self.white, self.x.shape)
        self.flicker = np.atleast_2d(array("noise flicker", self.flicker))
        if self.flicker.shape[1] != self.x.size:
            raise ParameterError("flicker has %d instants, not %d" % (self.flicker.shape[1], self.x.size))
        if np.any(self.white < 0) or np.any(self.flicker < 0):
            raise ParameterError("a noise density is negative")

    def to_dict(self):
        return {"x": self.x.tolist(), "white": self.white.tolist(), "flicker": self.flicker.tolist()}


@dataclass
class Restart:
    """Delay from the releasing ref edge to the first fb edge after a divider restart"""

    delays_s: np.ndarray

    def __post_init__(self):
        self.delays_s = array("restart delays", self.delays_s)

    @property
    def mean(self):
        return float(np.mean(self.delays_s))

    @property
    def spread(self):
        return float(np.ptp(self.delays_s))

    def to_dict(self):
        return {"delays_s": self.delays_s.tolist()}


@dataclass
class Parameters:
    """Everything the model takes from the transistor benches at one corner"""

    corner: str
    temperature: float
    points: list
    bands: BandTable
    bands_temperature: BandTable
    tdc: Tdc
    isf: Isf
    device_noise: DeviceNoise
    switch_hit_up_s: float | None
    switch_hit_down_s: float | None
    restart: Restart | None
    source: str = field(default="")

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be named")
        self.temperature = finite("temperature", self.temperature)
        if not self.points or not all(isinstance(p, OperatingPoint) for p in self.points):
            raise ParameterError("points must list operating points")
        # None stands only for a part whose bench function is not there; missing() names it
        for name in ("switch_hit_up_s", "switch_hit_down_s"):
            value = getattr(self, name)
            setattr(self, name, None if value is None else finite(name, value))
        if self.restart is not None and not isinstance(self.restart, Restart):
            raise ParameterError("restart must be a Restart")

    def missing(self):
        """Parts that were not measured, which the drift and cold-start runs need"""
        return [name for name in ("switch_hit_up_s", "switch_hit_down_s", "restart")
                if getattr(self, name) is None]

    def point(self, target_hz):
        """The operating point measured nearest a target frequency"""
        return min(self.points, key=lambda p: abs(p.target_hz - target_hz))

    def to_dict(self):
        out = {"corner": self.corner, "temperature": self.temperature, "source": self.source,
               "points": [asdict(p) for p in self.points],
               "switch_hit_up_s": self.switch_hit_up_s, "switch_hit_down_s": self.switch_hit_down_s}
        for name in ("bands", "bands_temperature", "isf", "device_noise"):
            out[name] = getattr(self, name).to_dict()
        out["restart"] = None if self.restart is None else self.restart.to_dict()
        out["tdc"] = asdict(self.tdc)
        return out

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a mapping")
        wanted = {f.name for f in fields(cls)} - {"source"}
        missing = sorted(wanted - set(data))
        if missing:
            raise ParameterError("parameters lack %s" % ", ".join(missing))
        try:
            return cls(
                corner=data["corner"], temperature=data["temperature"],
                points=[OperatingPoint(**p) for p in data["points"]],
                bands=BandTable(**data["bands"]),
                bands_temperature=BandTable(**data["bands_temperature"]),
                tdc=Tdc(**data["tdc"]), isf=Isf(**data["isf"]),
                device_noise=DeviceNoise(**data["device_noise"]),
                switch_hit_up_s=data["switch_hit_up_s"],
                switch_hit_down_s=data["switch_hit_down_s"],
                restart=None if data["restart"] is None else Restart(**data["restart"]),
                source=data.get("source", ""))
        except TypeError as error:
            raise ParameterError("parameters are garbled: %s" % error) from error

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError("cannot read parameters from %s: %s" % (path, error)) from error
        return cls.from_dict(data)
