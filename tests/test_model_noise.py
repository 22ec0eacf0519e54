import math

import numpy as np
import pytest

from model import noise
from model.parameters import DeviceNoise, Isf, ParameterError

X = 2 * np.pi * np.arange(32) / 32


def flat_isf(value, nodes=1):
    return Isf(x=X, shift_per_charge=np.full(X.size, value), period_s=200e-12, nodes=nodes)


def test_integral_of_one_over_f_squared():
    print("integrating a / f^2 from 10 kHz to 100 MHz against a (1/f1 - 1/f2)")
    f = noise.grid()
    a = 1e-20
    expected = math.sqrt(a * (1 / 1e4 - 1 / 1e8))
    assert noise.integrated_jitter(f, a / f ** 2) == pytest.approx(expected, rel=1e-3)


def test_tdc_white_density_holds_lsb_squared_over_12():
    f = np.linspace(1.0, 150e6, 20001)
    density = noise.tdc_density(f, 4e-12, 300e6)
    assert noise.integrated_jitter(f, density) == pytest.approx(4e-12 / math.sqrt(12), rel=1e-4)


def test_reference_floor_in_time():
    # -150 dBc/Hz at 300 MHz: 2e-15 rad^2/Hz over (2 pi 300 MHz)^2
    value = noise.reference_density(np.array([1e6]), 300e6)[0]
    assert value == pytest.approx(2e-15 / (2 * math.pi * 300e6) ** 2, rel=1e-9)


def test_dco_white_by_hand():
    # constant h and S: nodes h^2 S / (2 pi)^2
    device = DeviceNoise(x=X[::2], white=np.full(16, 4e-22), flicker=np.zeros((1, 16)))
    assert noise.dco_white(flat_isf(2e3, nodes=8), device) == pytest.approx(
        8 * 4e6 * 4e-22 / (2 * math.pi) ** 2, rel=1e-9)


def test_dco_flicker_sees_only_the_dc_part():
    x = X[::2]
    device = DeviceNoise(x=x, white=np.zeros(16), flicker=np.full((1, 16), 1e-17))
    sine = Isf(x=X, shift_per_charge=1e3 * np.sin(X), period_s=200e-12, nodes=1)
    assert noise.dco_flicker(sine, device) == pytest.approx(0.0, abs=1e-30)
    offset = Isf(x=X, shift_per_charge=1e3 * (np.sin(X) + 0.5), period_s=200e-12, nodes=1)
    assert noise.dco_flicker(offset, device) == pytest.approx(
        500.0 ** 2 * 1e-17 / (2 * math.pi) ** 2, rel=1e-6)


def test_flicker_of_two_devices_adds_in_power():
    x = X[::2]
    one = DeviceNoise(x=x, white=np.zeros(16), flicker=np.full((1, 16), 1e-17))
    two = DeviceNoise(x=x, white=np.zeros(16), flicker=np.full((2, 16), 1e-17))
    isf = flat_isf(1e3)
    assert noise.dco_flicker(isf, two) == pytest.approx(2 * noise.dco_flicker(isf, one), rel=1e-9)


def test_fine_quantisation_at_low_offset():
    # far below f_m: S_df ~ K^2 / (6 f_m) (2 pi f / f_m)^2, so S_tau is flat
    f = np.array([1e4])
    gain, dco_hz = 1e6, 4.8e9
    modulator = dco_hz / 8
    expected = gain ** 2 / (6 * modulator) * (2 * math.pi / modulator) ** 2 / (dco_hz ** 2 * (2 * math.pi) ** 2)
    assert noise.fine_density(f, gain, dco_hz)[0] == pytest.approx(expected, rel=1e-6)


def test_budget_routes_sources_through_the_right_transfer():
    f = noise.grid()
    passing = noise.budget(lambda f: np.ones_like(f), f, 4e-12, 300e6, 4.8e9, 1e6, 1e-25, 1e-20)
    assert passing.rms["dco"] == 0 and passing.rms["fine"] == 0
    assert passing.rms["tdc"] > 0 and passing.rms["ref"] > 0
    blocking = noise.budget(lambda f: np.zeros_like(f), f, 4e-12, 300e6, 4.8e9, 1e6, 1e-25, 1e-20)
    assert blocking.rms["tdc"] == 0 and blocking.rms["ref"] == 0
    assert blocking.total == pytest.approx(math.hypot(blocking.rms["dco"], blocking.rms["fine"]))


def test_garbled_density_fails():
    f = noise.grid(points=10)
    for density in (np.full(10, np.nan), -np.ones(10), np.ones(9)):
        with pytest.raises(ParameterError):
            noise.integrated_jitter(f, density)
    with pytest.raises(ParameterError):
        noise.integrated_jitter(f[::-1], np.ones(10))
