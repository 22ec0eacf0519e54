"""Phase-noise estimate of the loop by source"""

import math
from dataclasses import dataclass

import numpy as np

from .parameters import ParameterError

F_LOW = 10e3
F_HIGH = 100e6
GRID_POINTS = 2000
# reference floor at the 300 MHz input, dBc/Hz
REFERENCE_FLOOR_DBC = -150.0
DIV8 = 8


def grid(low=F_LOW, high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def periodic(x_from, values, x_to):
    """Values on one cycle, interpolated onto other instants of it"""
    x_from = np.asarray(x_from, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.mod(x_to, 2 * np.pi), x_from, values, period=2 * np.pi)


# DCO free-running noise, as timing jitter density of its edges

def dco_white(isf, device_noise):
    """S_tau f^2 = nodes <h(x)^2 S_w(x)> / (2 pi)^2, in s^2 Hz.

    h(x) = dt/dq is the ISF as timing shift per charge and S_w(x) the white
    drain current density into the node (one-sided, A^2/Hz), each averaged over
    the cycle. The edge time then walks with variance rate <h^2 S_w> / 2, whose
    one-sided density is <h^2 S_w> / (2 pi f)^2 (Hajimiri and Lee, white part).
    """
    h = periodic(isf.x, isf.shift_per_charge, device_noise.x)
    return isf.nodes * float(np.mean(h ** 2 * device_noise.white)) / (2 * np.pi) ** 2


def dco_flicker(isf, device_noise):
    """S_tau f^3 = nodes sum_d <h(x) sqrt(K_d(x))>^2 / (2 pi)^2, in s^2 Hz^2.

    Each device's flicker current i_d = sqrt(K_d(x)) n(t), with S_n = 1/f, is
    seen through the mean of the effective ISF over the cycle, which is where
    the ISF's dc part turns flicker into close-in phase noise.
    """
    h = periodic(isf.x, isf.shift_per_charge, device_noise.x)
    coherent = np.mean(h[None, :] * np.sqrt(device_noise.flicker), axis=1)
    return isf.nodes * float(np.sum(coherent ** 2)) / (2 * np.pi) ** 2


def dco_density(f, white, flicker):
    """S_tau(f) = white / f^2 + flicker / f^3, free-running DCO timing jitter density"""
    f = np.asarray(f, dtype=float)
    return white / f ** 2 + flicker / f ** 3


# Sources at the loop's inputs

def tdc_density(f, lsb_s, ref_hz):
    """S_tau = (LSB^2 / 12) / (ref / 2), white up to the reference Nyquist frequency"""
    return np.full_like(np.asarray(f, dtype=float), lsb_s ** 2 / 12 / (ref_hz / 2))


def reference_density(f, ref_hz, floor_dbc=REFERENCE_FLOOR_DBC):
    """S_tau = 2 L / (2 pi f_ref)^2 with L the reference floor"""
    return np.full_like(np.asarray(f, dtype=float),
                        2 * 10 ** (floor_dbc / 10) / (2 * np.pi * ref_hz) ** 2)


def fine_density(f, fine_gain_hz, dco_hz):
    """Fine-code quantisation after the first-order modulator at div8.

    The code error e[n] - e[n-1] (e white, 1/12 LSB^2) is held for one div8
    period, so the frequency noise is
    S_df = K^2 (1/12) (2/f_m) |2 sin(pi f/f_m)|^2 sinc^2(f/f_m), with f_m = dco/8,
    and the edge timing density is S_tau = S_df / (dco^2 (2 pi f)^2).
    """
    f = np.asarray(f, dtype=float)
    modulator = dco_hz / DIV8
    frequency_noise = (fine_gain_hz ** 2 / 12 * 2 / modulator * (2 * np.sin(np.pi * f / modulator)) ** 2
                       * np.sinc(f / modulator) ** 2)
    return frequency_noise / (dco_hz ** 2 * (2 * np.pi * f) ** 2)


# Shaping and integration

def integrated_jitter(f, density):
    """rms jitter = sqrt(integral of S_tau df), trapezoids on the given grid"""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ParameterError("a density needs a rising frequency grid of its own length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ParameterError("a density is negative or not finite")
    return math.sqrt(float(np.trapezoid(density, f)))


def jitter_to_dbc(density, dco_hz):
    """L(f) = S_phi / 2 = (2 pi f0)^2 S_tau / 2, in dBc/Hz"""
    return 10 * np.log10((2 * np.pi * dco_hz) ** 2 * np.asarray(density) / 2)


@dataclass
class Budget:
    """Closed-loop timing jitter densities by source and their integrated rms values"""

    f: np.ndarray
    densities: dict
    rms: dict

    @property
    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.rms.values()))


def budget(closed, f, lsb_s, ref_hz, dco_hz, fine_gain_hz, white, flicker,
           floor_dbc=REFERENCE_FLOOR_DBC):
    """Each source shaped by the loop and integrated.

    closed(f) is the closed-loop transfer H from ref to fb. TDC and reference
    noise enter at the phase detector and see |H|^2; DCO and fine-code noise
    enter at the oscillator and see |1 - H|^2.
    """
    H = np.asarray(closed(f))
    low_pass = np.abs(H) ** 2
    high_pass = np.abs(1 - H) ** 2
    densities = {
        "tdc": tdc_density(f, lsb_s, ref_hz) * low_pass,
        "dco": dco_density(f, white, flicker) * high_pass,
        "fine": fine_density(f, fine_gain_hz, dco_hz) * high_pass,
        "ref": reference_density(f, ref_hz, floor_dbc) * low_pass,
    }
    rms = {name: integrated_jitter(f, value) for name, value in densities.items()}
    return Budget(f=f, densities=densities, rms=rms)
