import json

import numpy as np
import pytest

from benches import loop, loop_step
from model.parameters import ParameterError
from sievephase.ngspice import SimulationError
from sievephase.waveform import MeasurementError

OUTPUT = 1 / (loop.REF_HZ * loop.DIVIDE)


def train(offsets, start=100e-9):
    """Output edges on the ideal clock, each moved by its offset"""
    offsets = np.asarray(offsets, dtype=float)
    return start + OUTPUT * np.arange(offsets.size) + offsets


def square(cycles, amplitude, late_first=True):
    """Output phase that sits amplitude late for 4 reference cycles and early for 4"""
    phase = np.where((np.arange(cycles * loop.DIVIDE) // loop.DIVIDE) % 8 < 4, 1.0, -1.0)
    return amplitude * (phase if late_first else -phase)


def test_tie_of_a_square_phase():
    print("output phase +-1 ps in a square wave")
    tie = loop.locked_tie(train(square(16, 1e-12)), OUTPUT)
    assert np.ptp(tie) == pytest.approx(2e-12, abs=1e-16)
    assert np.mean(tie) == pytest.approx(0, abs=1e-16)


def test_tie_gives_the_late_edge_a_positive_error():
    print("one edge 3 ps late among edges on time")
    offsets = np.zeros(40)
    offsets[17] = 3e-12
    tie = loop.locked_tie(train(offsets), OUTPUT)
    assert int(np.argmax(tie)) == 17
    assert tie[17] - tie[0] == pytest.approx(3e-12, abs=1e-16)


def test_tie_keeps_a_frequency_error():
    print("output 100 ppm fast: the ideal clock's period is not fitted")
    edges = 100e-9 + OUTPUT * (1 - 1e-4) * np.arange(200)
    tie = loop.locked_tie(edges, OUTPUT)
    assert np.ptp(tie) == pytest.approx(199 * OUTPUT * 1e-4, rel=1e-6)
    assert tie[-1] < tie[0]


@pytest.mark.parametrize("edges, period", [
    (np.delete(train(np.zeros(50)), 20), OUTPUT),
    (np.insert(train(np.zeros(50)), 20, 100e-9 + 19.5 * OUTPUT), OUTPUT),
    (train(np.zeros(2)), OUTPUT),
    (np.append(train(np.zeros(10)), np.nan), OUTPUT),
    (train(np.zeros(10)), 0.0),
])
def test_tie_refuses_a_garbled_train(edges, period):
    print("a missing, doubled or NaN edge, too few edges or no period")
    with pytest.raises(MeasurementError):
        loop.locked_tie(edges, period)


@pytest.mark.parametrize("late_first", [True, False])
def test_window_jitter_known_answer_both_orders(late_first):
    print("square phase of 1 and 2 ps, larger half %s" % ("first" if late_first else "last"))
    offsets = square(16, 1e-12, late_first)
    offsets[(offsets > 0) == late_first] *= 2
    edges = train(offsets)
    pp = loop.window_jitter(edges, edges[0] - OUTPUT / 4, 16)
    assert pp == pytest.approx(3e-12, abs=1e-16)


def test_window_jitter_refuses_a_short_window():
    print("window that runs past the last edge")
    edges = train(np.zeros(10 * loop.DIVIDE))
    with pytest.raises(MeasurementError):
        loop.window_jitter(edges, edges[0] - OUTPUT / 4, 12)


def dithered(cycles, amplitude, period=8):
    """Locked errors in a triangle of the given period"""
    ramp = np.abs((np.arange(cycles) % period) - period / 2) / (period / 2)
    return -8e-12 + amplitude * (ramp - 0.5)


def test_limit_cycle_of_a_triangle():
    print("triangle of period 8 and 4 ps peak-to-peak")
    limit = loop.limit_cycle(dithered(3000, 4e-12), 3e-12)
    assert limit.period == 8
    assert limit.peak_to_peak == pytest.approx(4e-12, abs=1e-16)
    assert limit.cover <= 8


def test_limit_cycle_doubles_with_the_amplitude():
    print("same triangle at twice the amplitude")
    limit = loop.limit_cycle(dithered(3000, 8e-12), 6e-12)
    assert limit.period == 8
    assert limit.peak_to_peak == pytest.approx(8e-12, abs=1e-16)


@pytest.mark.parametrize("early", [True, False])
def test_limit_cycle_keeps_a_rare_excursion(early):
    print("one 6 ps excursion below the triangle's trough %s in the record"
          % ("early" if early else "late"))
    errors = dithered(3000, 4e-12)
    errors[100 if early else 2900] -= 6e-12
    limit = loop.limit_cycle(errors, 3e-12)
    assert limit.peak_to_peak == pytest.approx(10e-12, abs=1e-16)
    assert limit.period == 0
    assert limit.cover > 2000


@pytest.mark.parametrize("errors, lsb", [
    (dithered(50, 4e-12), 4.9e-12),
    (np.append(dithered(300, 4e-12), np.nan), 4.9e-12),
    (dithered(300, 4e-12), 0.0),
])
def test_limit_cycle_refuses_garbled_input(errors, lsb):
    print("too short a record, a NaN or no LSB")
    with pytest.raises((MeasurementError, ParameterError)):
        loop.limit_cycle(errors, lsb)


def test_fb_edges_move_with_the_ring():
    print("fb edge 12 ns after the divider's release, ring 0.1 % faster")
    edge = loop.DIVIDER_RELEASE + 12e-9
    moved = loop.scaled_edges([edge], 4.8e9, 4.8048e9)[0]
    assert moved - edge == pytest.approx(-12e-9 * 0.0048 / 4.8048, rel=1e-9)
    assert loop.scaled_edges([edge], 4.8048e9, 4.8e9)[0] > edge


def test_fb_edges_carry_on_past_the_run():
    print("fb edges carried 3 periods on at 4.8 GHz")
    fb_period = loop.DIVIDE / 4.8e9
    edges = 2e-9 + fb_period * np.arange(5)
    longer = loop.extended_edges(edges, 4.8e9, edges[-1] + 2.5 * fb_period)
    assert longer.size == 8
    assert np.allclose(np.diff(longer), fb_period, rtol=0, atol=1e-18)
    with pytest.raises(MeasurementError):
        loop.extended_edges([], 4.8e9, 1e-8)


def test_step_check_refuses_a_missing_or_unlocked_record(tmp_path):
    print("step check of a folder with no record, and of an unlocked run")
    with pytest.raises(SimulationError):
        loop_step.read_record(tmp_path)
    record = {"corner": {}, "ref_delay": 0, "release": 0, "settings": {}, "step": 3e-12,
              "lock_at": float("nan"), "lsb": 4.9e-12}
    (tmp_path / loop.RUN_RECORD).write_text(json.dumps(record))
    with pytest.raises(SimulationError):
        loop_step.read_record(tmp_path)
    del record["lsb"]
    record["lock_at"] = 1e-7
    (tmp_path / loop.RUN_RECORD).write_text(json.dumps(record))
    with pytest.raises(SimulationError):
        loop_step.read_record(tmp_path)


def test_step_check_refuses_a_log_without_its_figures(tmp_path):
    print("step check of a first run whose log lacks the start error")
    (tmp_path / "command.log").write_text("locked = 1\ndco_gain_mhz = 1.786\n")
    with pytest.raises(SimulationError):
        loop_step.read_figures(tmp_path, ("dco_gain_mhz", "start_error_ps"))
    assert loop_step.read_figures(tmp_path, ("dco_gain_mhz",))["dco_gain_mhz"] == 1.786
