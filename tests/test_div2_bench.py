import numpy as np
import pytest

from benches import div2
from sievephase.waveform import MeasurementError

LEVEL = """* chain
.subckt divider inp inn rst div8 fb vdd vss
X1 inp inn o1p o1n rst vdd vss div2 nls=4
X2 o1n o1p o2p o2n rst vdd vss div2 nls=1
X3 o2n o2p o3p o3n rst vdd vss div2 nls=1
X4 o3p o3n div8 vdd vss cml_to_cmos
.ends
"""


def counting(limit):
    calls = []

    def passes(freq):
        calls.append(freq)
        return freq <= limit
    return passes, calls


def test_widen_brackets_a_limit_above_the_start():
    print("a cell that divides up to 40 GHz, searched from 15 GHz")
    passes, calls = counting(40.0)
    low, high = div2.widen(passes, 15.0, 1.5, 5)
    assert (low, high) == (33.75, 50.625)
    assert calls == [15.0, 22.5, 33.75, 50.625]


def test_widen_leaves_a_failing_start_alone():
    passes, calls = counting(10.3)
    assert div2.widen(passes, 15.0, 1.5, 5) == (None, 15.0)
    assert calls == [15.0]


def test_widen_fails_when_it_never_finds_a_failure():
    passes, _ = counting(1e6)
    with pytest.raises(MeasurementError):
        div2.widen(passes, 15.0, 1.5, 3)
    with pytest.raises(MeasurementError):
        div2.widen(passes, 15.0, 0.5, 3)


def test_highest_reports_the_real_limit_not_the_ceiling():
    print("highest on limits of 12.3 and 27.4 GHz")
    for limit in (12.3, 27.4):
        passes, _ = counting(limit)
        found = div2.highest(passes, div2.NOMINAL_GHZ)
        assert limit - div2.RESOLUTION_GHZ <= found <= limit


def test_split_level_moves_only_the_div2_cells():
    text = div2.split_level(LEVEL)
    lines = text.splitlines()
    assert lines[1] == ".subckt divider_split inp inn rst div8 fb vdd vss vcml"
    assert lines[2] == "X1 inp inn o1p o1n rst vcml vss div2 nls=4"
    assert "vcml" in lines[4] and "vdd" not in lines[4]
    assert lines[5] == "X4 o3p o3n div8 vdd vss cml_to_cmos"


def test_split_level_of_the_shipped_level():
    text = div2.split_level(div2.LEVEL.read_text())
    assert text.count(" vcml ") == 3


def test_split_level_rejects_a_garbled_level():
    with pytest.raises(MeasurementError):
        div2.split_level(LEVEL.replace(".ends", ""))
    with pytest.raises(MeasurementError):
        div2.split_level(LEVEL.replace("X3 o2n", "* X3 o2n"))
    with pytest.raises(MeasurementError):
        div2.split_level(LEVEL.replace(".subckt divider ", ".subckt chain "))


def test_mean_power_known_answer_and_sign():
    print("20 uA steady plus a 40 uA pulse over a tenth of the time, at 0.7 V")
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.full(t.size, 20e-6)
    current[100:200] = 60e-6
    power = div2.mean_power(t, current, 0.7, 0.0, 1e-9)
    assert power == pytest.approx(0.7 * 24e-6, rel=1e-2)
    assert div2.mean_power(t, -current, 0.7, 0.0, 1e-9) == pytest.approx(-power)


def test_mean_power_rejects_garbled_input():
    t = np.linspace(0.0, 1e-9, 11)
    current = np.full(t.size, 1e-6)
    current[3] = np.nan
    with pytest.raises(MeasurementError):
        div2.mean_power(t, current, 0.7, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        div2.mean_power(t[:-1], current, 0.7, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        div2.mean_power(t, np.ones(t.size), 0.7, 2e-9, 3e-9)
