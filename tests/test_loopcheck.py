from pathlib import Path

import numpy as np
import pytest

from sievephase import loopcheck, loopgain
from sievephase.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 300e6
LSB = 4.2e-12


def clocks(errors, start=1e-9):
    ref = start + np.arange(len(errors)) * PERIOD
    return ref, ref + np.asarray(errors)


def test_reference_delay_places_the_error():
    fb = 0.37e-9 + np.arange(20) * PERIOD
    shift = loopcheck.reference_delay(fb, first_ref=2e-9, period=PERIOD, target_error=25e-12)
    ref_edge = 2e-9 + shift
    later = fb[fb > 2e-9]
    assert later[0] - ref_edge == pytest.approx(25e-12, abs=1e-15)
    shift = loopcheck.reference_delay(fb, first_ref=2e-9, period=PERIOD, target_error=-25e-12)
    assert 0 <= shift < PERIOD


def test_sample_bus_reads_lsb_first():
    t = np.linspace(0, 1e-9, 11)
    bit0 = np.full(11, 0.7)
    bit1 = np.zeros(11)
    bit2 = np.full(11, 0.7)
    assert list(loopcheck.sample_bus(t, [bit0, bit1, bit2], 0.35, [0.5e-9])) == [5]
    assert list(loopcheck.sample_bus(t, [bit2, bit1, bit0[:11] * 0], 0.35, [0.5e-9])) == [1]
    with pytest.raises(MeasurementError):
        loopcheck.sample_bus(t, [bit0[:5]], 0.35, [0.5e-9])


def test_counts_match_one_edge_a_period():
    ref = 1e-9 + np.arange(30) * PERIOD
    assert loopcheck.counts_match(ref, ref + 5e-12, PERIOD)
    extra = np.sort(np.append(ref + 5e-12, ref[10] + 0.4 * PERIOD))
    assert not loopcheck.counts_match(ref, extra, PERIOD)
    assert not loopcheck.counts_match(ref, np.delete(ref, 12), PERIOD)
    with pytest.raises(MeasurementError):
        loopcheck.counts_match(ref[:1], ref, PERIOD)


def test_predicted_lock_follows_the_gains():
    loop = loopgain.Loop(2e6, LSB, 300e6, 16)
    gains = loopgain.design(loop)
    cycles = loopcheck.predict_lock_cycles(loop, gains, 25e-12, LSB, 16)
    # 25 ps settles within a few bandwidth time constants, then the window runs
    assert 16 + 3 <= cycles <= 60
    # starting inside the band, lock needs only the window and the synchronisers
    assert loopcheck.predict_lock_cycles(loop, gains, 0.0, LSB, 16) == 16 - 1 + 3
    # a much lower gain takes longer
    slow = loopgain.Gains(gains.kp_mant, gains.kp_shift + 3, gains.ki_mant, gains.ki_shift + 6, None)
    assert loopcheck.predict_lock_cycles(loop, slow, 25e-12, LSB, 16) > cycles
    with pytest.raises(MeasurementError):
        loopcheck.predict_lock_cycles(loop, gains, 25e-12, 0.0, 16)


def test_mean_power_of_a_delivering_supply_is_positive():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where((t * 1e9) % 1 < 0.5, -4e-3, 0.0)
    assert loopcheck.mean_power(t, current, 0.7, 0.0) == pytest.approx(1.4e-3, rel=0.02)
    # only the window after start counts
    stepped = np.where(t < 5e-9, -10e-3, -2e-3)
    assert loopcheck.mean_power(t, stepped, 0.7, 5e-9) == pytest.approx(1.4e-3, rel=1e-6)
    with pytest.raises(MeasurementError):
        loopcheck.mean_power(t, current[:10], 0.7, 0.0)
    with pytest.raises(MeasurementError):
        loopcheck.mean_power(t, np.full_like(t, np.nan), 0.7, 0.0)


def test_thermometer_codes_count_ones_in_either_bit_order():
    t = np.linspace(0, 2e-9, 201)
    high = np.full(201, 0.7)
    low = np.zeros(201)
    step = np.where(t < 1e-9, 0.0, 0.7)
    bits = [high, high, step, low]
    assert list(loopcheck.thermometer_codes(t, bits, 0.35, [0.5e-9, 1.5e-9])) == [2, 3]
    assert list(loopcheck.thermometer_codes(t, bits[::-1], 0.35, [0.5e-9, 1.5e-9])) == [2, 3]
    with pytest.raises(MeasurementError):
        loopcheck.thermometer_codes(t, [], 0.35, [0.5e-9])
    with pytest.raises(MeasurementError):
        loopcheck.thermometer_codes(t, [high[:10]], 0.35, [0.5e-9])


def test_code_centre_brackets_the_transitions():
    print("loop cycles around code 8 of a TDC with edges at -6 and -2 ps")
    errors = np.array([-9.0, -7.0, -6.2, -5.8, -4.0, -2.3, -1.7, 1.0]) * 1e-12
    codes = np.where(errors < -6e-12, 7, np.where(errors < -2e-12, 8, 9))
    for order in (slice(None), slice(None, None, -1)):
        middle, spread = loopcheck.code_centre(errors[order], codes[order])
        assert middle == pytest.approx(-4e-12, abs=0.01e-12)
        assert spread == pytest.approx(0.25e-12, abs=0.01e-12)


def test_code_centre_sign_follows_the_errors():
    print("the same cycles with fb later by 5 ps")
    errors = np.array([-9.0, -6.2, -5.8, -2.3, -1.7]) * 1e-12
    codes = np.array([7, 7, 8, 8, 9])
    early, _ = loopcheck.code_centre(errors, codes)
    late, _ = loopcheck.code_centre(errors + 5e-12, codes)
    assert late - early == pytest.approx(5e-12, abs=1e-15)
    assert early < 0


def test_code_centre_fails_without_both_edges_or_on_garbled_input():
    print("no code 9, crossed codes, NaN, mismatched lengths")
    with pytest.raises(MeasurementError):
        loopcheck.code_centre([-7e-12, -5e-12], [7, 8])
    with pytest.raises(MeasurementError):
        loopcheck.code_centre([-7e-12, -8e-12, -1e-12], [7, 8, 9])
    with pytest.raises(MeasurementError):
        loopcheck.code_centre([-7e-12, np.nan, -1e-12], [7, 8, 9])
    with pytest.raises(MeasurementError):
        loopcheck.code_centre([-7e-12, -5e-12], [7, 8, 9])


def test_code_centre_of_the_recorded_tt_lock():
    print("case file loop_lock_tt.csv")
    data = np.loadtxt(CASES / "loop_lock_tt.csv", delimiter=",", skiprows=2)
    middle, spread = loopcheck.code_centre(data[:, 2] * 1e-12, data[:, 4].astype(int))
    assert middle == pytest.approx(-4.72e-12, abs=0.05e-12)
    assert spread == pytest.approx(0.23e-12, abs=0.05e-12)
    held = data[-30:, 2].mean() * 1e-12
    assert held == pytest.approx(-7.50e-12, abs=0.05e-12)


def flag_wave(rise_at, stop, step=3e-12):
    t = np.arange(0.0, stop + step / 2, step)
    v = np.zeros_like(t) if rise_at is None else 0.7 * np.clip((t - rise_at) / 10e-12, 0, 1)
    return t, v


def test_record_complete_after_the_flag():
    span = 31 * PERIOD
    t, v = flag_wave(50e-9, 50e-9 + span + 10e-12)
    assert loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)
    # a record a period short, and one that stops at the flag
    t, v = flag_wave(50e-9, 50e-9 + span - PERIOD)
    assert not loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)
    t, v = flag_wave(50e-9, 50.1e-9)
    assert not loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)


def test_record_complete_needs_the_stop_without_a_flag():
    span = 31 * PERIOD
    t, v = flag_wave(None, 300e-9)
    assert loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)
    t, v = flag_wave(None, 290e-9)
    assert not loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)
    # a flag before release does not count as the lock flag
    t, v = flag_wave(3e-9, 290e-9)
    assert not loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)


def test_record_complete_stops_at_tstop_for_a_late_flag():
    span = 31 * PERIOD
    t, v = flag_wave(280e-9, 300e-9)
    assert loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)
    t, v = flag_wave(280e-9, 295e-9)
    assert not loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, span)


def test_record_complete_refuses_garbled_input():
    t, v = flag_wave(50e-9, 200e-9)
    with pytest.raises(MeasurementError):
        loopcheck.record_complete(t, v[:-1], 0.35, 7e-9, 300e-9, 31 * PERIOD)
    with pytest.raises(MeasurementError):
        loopcheck.record_complete(t[:1], v[:1], 0.35, 7e-9, 300e-9, 31 * PERIOD)
    with pytest.raises(MeasurementError):
        loopcheck.record_complete(t, v, 0.35, 7e-9, 300e-9, 0.0)
