from pathlib import Path

import pytest

import benches.model as bench
from model.parameters import ParameterError, Parameters

CASE = Path(__file__).parent / "cases" / "model_parameters.json"


def test_drift_step_keeps_the_frequency_both_ways():
    parameters = Parameters.load(CASE)
    table = parameters.bands
    band = parameters.point(4.8e9).coarse
    print("fine steps of a drift switch up and down from band %d" % band)
    up = bench.drift_step(table, band, bench.DRIFT_HIGH, True, 25.0)
    down = bench.drift_step(table, band, bench.DRIFT_LOW, False, 25.0)
    before = table.frequency(band, bench.DRIFT_HIGH, 25.0)
    after = table.frequency(band + 1, bench.DRIFT_HIGH - up, 25.0)
    assert after == pytest.approx(before, abs=table.fine_gain(band + 1, 100, 25.0))
    before = table.frequency(band, bench.DRIFT_LOW, 25.0)
    after = table.frequency(band - 1, bench.DRIFT_LOW + down, 25.0)
    assert after == pytest.approx(before, abs=table.fine_gain(band - 1, 100, 25.0))


def test_switch_band_at_the_table_ends():
    table = Parameters.load(CASE).bands
    top, bottom = table.bands[-1], table.bands[0]
    assert bench.switch_band(table, top, True) == top - 1
    assert bench.switch_band(table, top, False) == top
    assert bench.switch_band(table, bottom, False) == bottom + 1
    assert bench.switch_band(table, bottom, True) == bottom


def test_drift_step_off_the_table_fails():
    table = Parameters.load(CASE).bands
    with pytest.raises(ParameterError):
        bench.drift_step(table, table.bands[-1], bench.DRIFT_HIGH, True, 25.0)


def test_stage_counts_a_finished_child_as_simulator_time(capsys):
    import re
    import subprocess
    import sys

    print("stage around a child that spins for about 0.3 s of CPU")
    with bench.stage("spin"):
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                        "while time.process_time() < end: pass"], check=True)
    line = [text for text in capsys.readouterr().out.splitlines() if "cpu: spin" in text]
    assert len(line) == 1
    total, children, own = (float(v) for v in re.findall(r"([0-9.]+) (?:min|in)", line[0]))
    assert 0.25 / 60 <= children <= 0.6 / 60
    assert total == pytest.approx(children + own, abs=0.011)
    assert own < children
