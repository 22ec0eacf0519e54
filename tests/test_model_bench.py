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


# Loop rows from the register page that the cold starts read

def decode(reads):
    """Stand-in for model.controller.calibration_values, decoding the page as the register map gives it"""
    names = ("kp_mant", "kp_shift", "ki_mant", "ki_shift")
    values = {name: reads["CAL_" + name.upper()] for name in names}
    values.update({"acquire_" + name: reads["ACQ_" + name.upper()] for name in names})
    values["ratio"] = (reads["RATIO_HIGH"] * 256 + reads["RATIO_LOW"]) / 1024
    values["step_up"], values["step_down"] = reads["STEP_UP"], reads["STEP_DOWN"]
    values["kp"] = values["kp_mant"] / 2 ** values["kp_shift"]
    values["ki"] = values["ki_mant"] / 2 ** values["ki_shift"]
    return values


def page(kp_mant=33, ki_mant=45):
    """The page after calibration on the generated plant, whose gain is 85/256 over 1.618"""
    return {"CAL_KP_MANT": kp_mant, "CAL_KP_SHIFT": 6, "CAL_KI_MANT": ki_mant, "CAL_KI_SHIFT": 11,
            "ACQ_KP_MANT": 36, "ACQ_KP_SHIFT": 6, "ACQ_KI_MANT": 37, "ACQ_KI_SHIFT": 10,
            "RATIO_LOW": 0x34, "RATIO_HIGH": 0x04, "STEP_UP": 85, "STEP_DOWN": 86}


def started(ref_hz, point, pages, locked=None):
    from model.coldstart import ColdStart
    count = len(pages)
    return ColdStart(ref_hz=ref_hz, delays_s=[20e-12 + 5e-12 * k for k in range(count)],
                     lock_s=[3e-6] * count, ordered=locked or [True] * count, run_s=6.4e-6,
                     codes=[(point.coarse, point.fine)] * count, registers=list(pages))


class Emitted:
    def __init__(self, monkeypatch):
        self.figures = {}
        monkeypatch.setattr(bench, "emit", lambda name, value: self.figures.__setitem__(name, value))
        monkeypatch.setattr(bench, "progress", lambda message: None)


@pytest.fixture
def page_map(monkeypatch):
    registers = dict(bench.controller.REGISTERS)
    registers.update({name: 0x14 + k for k, name in enumerate(bench.PAGE)})
    monkeypatch.setattr(bench.controller, "REGISTERS", registers)
    monkeypatch.setattr(bench.controller, "calibration_values", decode, raising=False)


def test_loop_rows_take_the_worst_start_in_both_orders(monkeypatch, page_map):
    print("two 300 MHz starts with unequal operating pairs, in both orders")
    parameters = Parameters.load(CASE)
    low, high = parameters.points
    reports = []
    for pages in ([page(), page(kp_mant=40)], [page(kp_mant=40), page()]):
        emitted = Emitted(monkeypatch)
        starts = [started(250e6, low, [page()]), started(300e6, high, pages)]
        missing = []
        found, at_lock = bench.shipped_cases(parameters, starts, missing)
        assert not missing and len(found[250e6]) == 3 and len(found[300e6]) == 6
        assert len(at_lock[300e6]) == 2
        bench.report_loop(found)
        reports.append(emitted.figures)
    assert reports[0] == reports[1]
    # the larger proportional gain at 300 MHz lies farthest from 8 MHz
    assert reports[0]["bandwidth_mhz"] > 9.0
    assert reports[0]["phase_margin_deg"] < 60.5


def test_a_start_that_locked_early_gives_no_gains(monkeypatch, page_map):
    parameters = Parameters.load(CASE)
    low, high = parameters.points
    starts = [started(250e6, low, [page()], locked=[False]),
              started(300e6, high, [page(), page(kp_mant=40)], locked=[True, False])]
    missing = []
    found, _ = bench.shipped_cases(parameters, starts, missing)
    assert found[250e6] == [] and len(found[300e6]) == 3
    assert len(missing) == 1 and "250 MHz" in missing[0]


def test_a_register_not_read_fails():
    from model import coldstart
    record = {"reads": {name: [1] for name in bench.PAGE[1:]}}
    with pytest.raises(ParameterError):
        coldstart.register_reads(record, bench.PAGE)
    record["reads"][bench.PAGE[0]] = []
    with pytest.raises(ParameterError):
        coldstart.register_reads(record, bench.PAGE)
    record["reads"][bench.PAGE[0]] = [3, 7]
    assert coldstart.register_reads(record, bench.PAGE)[bench.PAGE[0]] == 7


def test_a_register_map_without_the_page_is_named(monkeypatch):
    registers = {name: address for name, address in bench.controller.REGISTERS.items()
                 if name not in bench.PAGE}
    monkeypatch.setattr(bench.controller, "REGISTERS", registers)
    missing = []
    assert bench.read_pairs(missing) is None
    assert "CAL_KP_MANT" in missing[0]


def test_ci_runs_no_limit_cycle_and_prints_every_row(monkeypatch, page_map, tmp_path):
    print("bench model in CI on the generated parameters, with stand-ins for the runs")
    parameters = Parameters.load(CASE)
    low, high = parameters.points
    emitted = Emitted(monkeypatch)
    corner = type("Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7, "workdir": tmp_path})()
    monkeypatch.setattr(bench.ngspice.Corner, "from_env", lambda: corner)
    monkeypatch.setattr(bench, "measure", lambda corner, missing: parameters)
    monkeypatch.setattr(bench, "report_limit_cycle", never)
    asked = []

    written = {}

    def cold_start(parameters, ref, workdir, reads=(), writes=()):
        asked.append([name for name, _ in reads])
        written[ref] = [(w["address"], w["value"]) for w in writes if w["op"] == "write"]
        return started(ref, low if ref == 250e6 else high, [page()])

    monkeypatch.setattr(bench.coldstart, "cold_start", cold_start)
    ramp = type("Ramp", (), {"peak_error_s": 9e-12, "lol_flags": 0})()
    monkeypatch.setattr(bench.drift, "temperature_ramp", lambda *a, **k: ramp)
    assert bench.main() == 0
    assert asked == [list(bench.PAGE)] * 2
    assert written == {250e6: [(0x10, 45), (0x11, 7), (0x12, 33), (0x13, 11)],
                       300e6: [(0x10, 19), (0x11, 6), (0x12, 23), (0x13, 11)]}
    assert {"bandwidth_mhz", "phase_margin_deg", "rj_ps", "lock_time_us", "drift_error_ps",
            "drift_lol_flags"} <= set(emitted.figures)
    assert not any(name.startswith("limit_cycle") for name in emitted.figures)
    assert 6.4 < emitted.figures["bandwidth_mhz"] < 9.6


def never(*args, **kwargs):
    raise AssertionError("an extras run went into CI")


def test_extras_run_the_limit_cycle_and_no_controller(monkeypatch, tmp_path):
    from sievephase import extras
    parameters = Parameters.load(CASE)
    emitted = Emitted(monkeypatch)
    corner = type("Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7, "workdir": tmp_path})()
    monkeypatch.setattr(bench.ngspice.Corner, "from_env", lambda: corner)
    monkeypatch.setattr(bench, "measure", lambda corner, missing: parameters)
    monkeypatch.setattr(bench, "report_limit_cycle", lambda corner, parameters: [
        bench.emit(name, 1) for name in extras.FIGURES["model"]])
    monkeypatch.setattr(bench.coldstart, "cold_start", never)
    monkeypatch.setattr(bench.drift, "temperature_ramp", never)
    assert bench.main(extras=True) == 0
    assert set(emitted.figures) == set(extras.FIGURES["model"]) | {"cpu_min"}


def test_lock_codes_come_from_the_first_locked_cycle_after_the_last_release():
    from model import coldstart
    trace = {"lock": [1, 0, 0, 1, 1], "coarse": [30, 31, 32, 33, 34], "fine": [10, 11, 12, 13, 14]}
    record = {"trace": trace, "releases": [[0.0, 0], [1e-9, 1]]}
    assert coldstart.lock_codes(record) == (33, 13)
    trace["lock"] = [1, 0, 0, 0, 0]
    assert coldstart.lock_codes(record) is None
