import numpy as np
import pytest

from sievephase import ringnoise
from sievephase.ringnoise import RingError

PERIOD = 208e-12


def test_kicks_step_through_one_cycle():
    times = ringnoise.kick_times(PERIOD, 24)
    phases = np.sort(np.mod((times - times[0]) / PERIOD, 1.0))
    assert np.diff(phases) == pytest.approx(np.full(23, 1 / 24), abs=1e-9)
    assert np.diff(times).min() > ringnoise.KICK_SPACING_PERIODS * PERIOD


def test_kick_source_carries_the_charge():
    line = ringnoise.kick_source([1e-9, 2e-9], 1e-15)
    assert line.startswith("Ikick 0 r0 pwl(")
    values = np.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(2e-15, rel=1e-9)


def test_cycle_bias_spreads_over_the_last_quiet_cycle():
    time = np.linspace(0, 2e-9, 20001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / PERIOD)
    raw = {"time": time}
    for node in ("r0", "r3", "r4", "r7", "istarve"):
        raw["v(%s)" % node] = wave
    edges = np.arange(10) * PERIOD
    x, voltages = ringnoise.cycle_bias(raw, edges, before=5.5 * PERIOD)
    assert x[1] == pytest.approx(2 * np.pi / ringnoise.NOISE_INSTANTS)
    assert voltages["r0"] == pytest.approx(0.35 + 0.35 * np.sin(x), abs=1e-3)
    with pytest.raises(RingError):
        ringnoise.cycle_bias(raw, edges, before=0.5 * PERIOD)


def noise_raw(white=3e-12, corner_hz=1e6):
    frequency = np.logspace(4, 8, 17)
    raw = {"frequency": frequency}
    for device in ringnoise.STAGE_DEVICES:
        flicker = white * np.sqrt(corner_hz / frequency)
        raw["onoise_n.xs.%s" % device] = np.sqrt(white ** 2 + flicker ** 2)
        raw["onoise_n.xs.%s_1overf" % device] = flicker
    return raw


def test_split_noise_by_hand():
    print("splitting 15 devices of 3 pA/rtHz with a 1 MHz flicker corner")
    white, flicker = ringnoise.split_noise(noise_raw())
    assert white == pytest.approx(15 * 9e-24, rel=1e-9)
    # K = S_1/f(f) f = white^2 x corner
    assert flicker == pytest.approx(np.full(15, 9e-24 * 1e6), rel=1e-9)


def test_split_noise_refuses_missing_or_garbled_data():
    raw = noise_raw()
    del raw["onoise_n.xs.nfoot_1overf"]
    with pytest.raises(RingError):
        ringnoise.split_noise(raw)
    raw = noise_raw()
    raw["frequency"] = np.logspace(5, 7, 17)
    with pytest.raises(RingError):
        ringnoise.split_noise(raw)
    raw = noise_raw()
    raw["onoise_n.xs.nmpp"][3] = np.nan
    with pytest.raises(RingError):
        ringnoise.split_noise(raw)


def test_reported_temperatures():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nmore\nDoing analysis at TEMP = 125.000000"
    assert ringnoise.reported_temperatures(log) == [-40.0, 125.0]
    assert ringnoise.reported_temperatures("no analysis") == []


def test_slow_end_plan_by_hand():
    # P = 300 ps - 2 ps a band - 0.05 ps a fine code; the middle of band 40 is 213.625 ps
    def period(band, fine):
        return 300e-12 - 2e-12 * band - 0.05e-12 * fine
    probes = [1 / period(*code) for code in ringnoise.SLOW_PROBES]
    ends, centre = ringnoise.slow_end_plan(probes, 1 / period(40, 127.5))
    assert centre == 40
    assert ends[0] == pytest.approx(300e-12) and ends[1] == pytest.approx(period(63, 255))
    # a target past either end is held to the end band
    assert ringnoise.slow_end_plan(probes, 1 / 320e-12)[1] == 0
    assert ringnoise.slow_end_plan(probes, 1 / 100e-12)[1] == 63


def test_slow_end_plan_refuses_garbled_probes():
    for probes in ([4e9, 4.1e9], [4e9, np.nan, 4.5e9], [4e9, 3.9e9, 4.5e9]):
        with pytest.raises(RingError):
            ringnoise.slow_end_plan(probes, 4.2e9)
