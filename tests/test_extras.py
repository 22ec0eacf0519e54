import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import bias as bias_bench
from benches import dco as dco_bench
from benches import divider as divider_bench
from sievephase import extras
from sievephase.ngspice import ROOT

COMPLETE = "# dco extras\nfine_lsb_mhz = 9.5\nband_step_max_pct = 4\nsupply_mhz_per_pct = 30\n" \
           "power_mw = 1.2\nstarted = 1\nswitch_hit_ps = 2.5\n"


def judged_figures():
    figures = set()
    for name in ("sievephase.toml", "sievephase.limits.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        figures |= {row["figure"] for row in config.get("spec", [])}
    return figures


def write_run(folder, group, name, text):
    run = folder / group / "spec" / ("%s_extras" % group) / name
    run.mkdir(parents=True)
    if text is not None:
        (run / "command.log").write_text(text)


def test_mode_takes_nothing_or_extras_and_refuses_the_rest():
    print("bench arguments: none, 'extras', and a misspelling")
    assert extras.extras_mode([]) is False
    assert extras.extras_mode(["extras"]) is True
    with pytest.raises(SystemExit):
        extras.extras_mode(["extra"])
    with pytest.raises(SystemExit):
        extras.extras_mode(["extras", "extras"])


def test_no_row_judges_a_moved_figure_and_each_group_has_its_bench():
    judged = judged_figures()
    config = tomllib.loads((ROOT / "signoff" / "sievephase.toml").read_text())
    commands = {bench["name"]: bench["command"] for bench in config["bench"]}
    for group, names in extras.FIGURES.items():
        assert not judged & {"%s.%s" % (group, name) for name in names}, group
        assert commands["%s_extras" % group] == "python3 -m benches.%s extras" % group
        assert commands[group] == "python3 -m benches.%s" % group
    assert set(extras.GROUPS) == set(extras.FIGURES)


def test_arguments_give_corners_and_sweeps():
    assert extras.arguments("divider") == ["--corner", "tt,ss_hot,ff_cold", "--at", "temp=-40,125",
                                           "--at", "wire=1,2"]
    assert extras.arguments("div2") == ["--corner", "tt"]
    with pytest.raises(extras.ExtrasError):
        extras.arguments("nokit")


def test_table_lists_complete_failed_and_garbled_runs(tmp_path):
    write_run(tmp_path, "dco", "tt_temp_-40.0", COMPLETE)
    write_run(tmp_path, "dco", "tt_temp_125.0", "# dco extras\nfine_lsb_mhz = 9.5\n")
    write_run(tmp_path, "dco", "ss_hot_temp_-40.0", None)
    write_run(tmp_path, "dco", "ss_hot_temp_125.0", COMPLETE + "power_mw = lots\n")
    found = {run: (figures, problem) for run, figures, problem in extras.collect("dco", tmp_path)}
    assert found["tt_temp_-40.0"] == ({"fine_lsb_mhz": 9.5, "band_step_max_pct": 4.0,
                                       "supply_mhz_per_pct": 30.0, "power_mw": 1.2, "started": 1.0,
                                       "switch_hit_ps": 2.5}, None)
    assert "missing band_step_max_pct" in found["tt_temp_125.0"][1]
    assert found["ss_hot_temp_-40.0"][1] == "no command.log"
    assert "unreadable" in found["ss_hot_temp_125.0"][1]
    text = extras.table("dco", extras.collect("dco", tmp_path), "abc1234", 1)
    assert "1 of 4 runs printed every figure. signoff sim exited with 1." in text
    assert "| tt_temp_-40.0 | 9.5 | 4 | 30 | 1.2 | 1 | 2.5 |  |" in text


def test_main_writes_the_table_and_fails_on_a_failed_run(tmp_path):
    write_run(tmp_path, "bias", "tt_temp_-40.0", "".join("%s = 1\n" % n for n in extras.FIGURES["bias"]))
    (tmp_path / "bias.status").write_text("0\n")
    out = tmp_path / "doc" / "bias.md"
    assert extras.main(["table", "bias", str(tmp_path), str(out), "--revision", "abc1234"]) == 0
    assert "1 of 1 runs printed every figure. signoff sim exited with 0." in out.read_text()
    assert "made by `make bias-extras`" in out.read_text()
    assert extras.main(["table", "bias", str(tmp_path), str(out), "--revision", "abc1234",
                        "--made-by", "one run at tt"]) == 0
    assert "made by one run at tt." in out.read_text()
    (tmp_path / "bias.status").write_text("1\n")
    assert extras.main(["table", "bias", str(tmp_path), str(out), "--revision", "abc1234"]) == 1
    write_run(tmp_path, "bias", "tt_temp_125.0", "# bias extras\n")
    (tmp_path / "bias.status").write_text("0\n")
    assert extras.main(["table", "bias", str(tmp_path), str(out), "--revision", "abc1234"]) == 1
    assert "1 of 2 runs" in out.read_text()
    assert extras.main(["table", "dcd", str(tmp_path), str(out), "--revision", "abc1234"]) == 1
    (tmp_path / "bias.status").write_text("zero\n")
    assert extras.main(["table", "bias", str(tmp_path), str(out), "--revision", "abc1234"]) == 1


class Printed:
    def __init__(self, monkeypatch, module):
        self.figures = {}
        monkeypatch.setattr(module.ngspice, "emit", self.emit)
        monkeypatch.setattr(module.ngspice, "progress", lambda message: None)

    def emit(self, name, value):
        self.figures[name] = value


def never(*args, **kwargs):
    raise AssertionError("an extras measurement ran in CI")


def dco_stand_ins(monkeypatch):
    table = np.array([[3.0e9, 3.6e9], [3.3e9, 4.0e9], [3.7e9, 5.0e9]])
    monkeypatch.setattr(dco_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7})())
    monkeypatch.setattr(dco_bench, "progress", lambda message: None)
    monkeypatch.setattr(dco_bench.dco, "end_periods", lambda corner: (1 / 3.0e9, 1 / 5.0e9))
    monkeypatch.setattr(dco_bench.dco, "sweep", lambda corner, ends: (table, "runs"))
    monkeypatch.setattr(dco_bench.dco, "run_overlaps", lambda runs: np.array([0.6, 0.7]))
    monkeypatch.setattr(dco_bench.dco, "run_band_steps", lambda runs: np.array([0.05, 0.04]))


def test_dco_in_ci_prints_the_judged_figures_and_runs_no_extras(monkeypatch):
    print("three bands from 3.0 to 5.0 GHz, overlaps 60 and 70 %")
    printed = Printed(monkeypatch, dco_bench)
    dco_stand_ins(monkeypatch)
    for name in ("supply_run", "startup_run", "switch_hit", "closest_code"):
        monkeypatch.setattr(dco_bench.dco, name, never)
    dco_bench.main()
    assert printed.figures == pytest.approx({"fmin_ghz": 3.0, "fmax_ghz": 5.0, "overlap_pct": 60.0})


def test_dco_extras_print_no_judged_figure(monkeypatch):
    printed = Printed(monkeypatch, dco_bench)
    dco_stand_ins(monkeypatch)
    monkeypatch.setattr(dco_bench.dco, "supply_run", lambda *a: ((4.8e9, 4.83e9, 4.77e9), 1e-3))
    monkeypatch.setattr(dco_bench.dco, "startup_run", lambda *a: (True, [0, 45], 4.8e9))
    monkeypatch.setattr(dco_bench.dco, "phase_order_ok", lambda lags: True)
    monkeypatch.setattr(dco_bench.dco, "switch_hit", lambda *a: 2e-12)
    monkeypatch.setattr(dco_bench.dco, "drift_step", lambda *a: 20)
    dco_bench.main(extras=True)
    assert set(printed.figures) == set(extras.FIGURES["dco"])
    assert printed.figures["supply_mhz_per_pct"] == pytest.approx(30.0)


def test_divider_in_ci_prints_only_the_count_errors(monkeypatch):
    print("two runs, the second with one wrong count")
    printed = Printed(monkeypatch, divider_bench)
    monkeypatch.setattr(divider_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7, "params": {"wire": 1.0}})())
    monkeypatch.setattr(divider_bench, "run_chain",
                        lambda corner, name, windows, low=False, shorter=False: ({}, False, False))
    counts = iter([0, 1])

    def judge(corner, windows, raw, extras_wanted=False):
        assert not extras_wanted
        return next(counts), [0.6e-9, 0.2e-9], None, None, {}
    monkeypatch.setattr(divider_bench, "judge", judge)
    monkeypatch.setattr(divider_bench, "spread_at", never)
    monkeypatch.setattr(divider_bench, "stage_delays", never)
    divider_bench.main()
    assert printed.figures == {"count_errors": 1}


def test_bias_extras_skip_the_ramps_and_ci_prints_only_started(monkeypatch):
    printed = Printed(monkeypatch, bias_bench)
    monkeypatch.setattr(bias_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7})())
    steady = {name: 10e-6 for name in bias_bench.OUTPUTS}
    steady.update(istarve=0.4, supply=80e-6)
    monkeypatch.setattr(bias_bench, "operating_point", lambda corner: steady)
    monkeypatch.setattr(bias_bench, "ramp_run", never)
    bias_bench.main(extras=True)
    assert set(printed.figures) == set(extras.FIGURES["bias"])
    assert printed.figures["supply_ua"] == pytest.approx(80.0)
    printed.figures.clear()
    time = np.linspace(0, 3e-6, 301)
    waves = {name: np.full_like(time, steady[name]) for name in steady if name != "supply"}
    monkeypatch.setattr(bias_bench, "ramp_run", lambda corner, ramp: (time, waves))
    bias_bench.main()
    assert printed.figures == {"started": 1}


@pytest.mark.parametrize("skipped, missing", [(None, 0), (5, 1)])
def test_tdc_in_ci_skips_the_centre_and_prints_the_judged_figures(monkeypatch, skipped, missing):
    print("ideal 4 ps TDC from -26 to 34 ps, code %s skipped, no centre sweep in CI" % skipped)
    from benches import tdc as tdc_bench
    printed = Printed(monkeypatch, tdc_bench)
    monkeypatch.setattr(tdc_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7, "params": {"wire": 1.0},
                       "seed": None})())

    def sweep(corner, name, delays, period, at_fall=False, hold=False):
        deltas = np.asarray(delays, dtype=float)
        codes = np.clip(np.floor((deltas + 30e-12) / 4e-12 + 1e-9), 0, 16).astype(int)
        codes[codes == skipped] += 1
        return deltas, codes, np.zeros(deltas.size), {}
    monkeypatch.setattr(tdc_bench.tdc, "sweep", sweep)
    monkeypatch.setattr(tdc_bench.tdc, "measure_centre", never)
    monkeypatch.setattr(tdc_bench.tdc, "supply_power", never)
    assert tdc_bench.main() == 0
    assert set(printed.figures) == {"missing_codes", "saturation_errors", "lsb_ps"}
    assert printed.figures["lsb_ps"] == pytest.approx(4.0, abs=0.1)
    assert printed.figures["missing_codes"] == missing and printed.figures["saturation_errors"] == 0


@pytest.mark.parametrize("trip, flags", [(0.465, (1, 0)), (0.485, (1, 1)), (0.44, (0, 0))])
def test_dcd_in_ci_skips_the_trip_sweep_and_prints_both_flags(monkeypatch, trip, flags):
    print("detector tripping below %.3f and above %.3f, buffer shifting the duty by +1 %%"
          % (trip, 1 - trip))
    from benches import dcd as dcd_bench
    printed = Printed(monkeypatch, dcd_bench)
    monkeypatch.setattr(dcd_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7})())
    monkeypatch.setattr(dcd_bench, "SEEDS", range(1, 3))
    monkeypatch.setattr(dcd_bench, "trip_points", never)

    def clocked(corner, seed, setting, name, length=dcd_bench.RUN):
        duty = setting + 0.01
        return duty, int(duty < trip or duty > 1 - trip)
    monkeypatch.setattr(dcd_bench, "clocked_run", clocked)
    assert dcd_bench.main() == 0
    assert (printed.figures["flag_45"], printed.figures["flag_48"]) == flags
    assert set(printed.figures) == {"flag_45", "flag_48"}


def test_phases_in_ci_prints_only_the_worst_spacing_of_either_sign(monkeypatch):
    from benches import phases as phases_bench
    printed = Printed(monkeypatch, phases_bench)
    monkeypatch.setattr(phases_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7, "params": {"wire": 1.0}})())
    monkeypatch.setattr(phases_bench, "SEEDS", range(1, 4))
    monkeypatch.setattr(phases_bench.dco, "nearest_code",
                        lambda corner, target: phases_bench.dco.NearestCode(20, 128, 4.8e9, 1e6))
    errors = {1: 1.0e-12, 2: -2.5e-12, 3: 2.0e-12}
    monkeypatch.setattr(phases_bench, "seed_run",
                        lambda corner, coarse, fine, period, seed: (errors[seed], 4.8e9, 2e-3))
    assert phases_bench.main() == 0
    assert printed.figures == pytest.approx({"spacing_error_ps": 2.5})
    printed.figures.clear()
    errors[2], errors[3] = 2.0e-12, -2.5e-12
    assert phases_bench.main() == 0
    assert printed.figures == pytest.approx({"spacing_error_ps": 2.5})
    printed.figures.clear()
    assert phases_bench.main(extras=True) == 0
    assert set(printed.figures) == set(extras.FIGURES["phases"])
    assert printed.figures["power_mw"] == pytest.approx(2.0)


def test_div2_searches_the_divide_by_8_only_as_extras(monkeypatch):
    print("first DIV2 good to 40 GHz, divide-by-8 to 60 GHz, at tt")
    from benches import div2 as div2_bench
    printed = Printed(monkeypatch, div2_bench)
    monkeypatch.setattr(div2_bench.ngspice.Corner, "from_env", lambda: type(
        "Corner", (), {"name": "tt", "temp": 25.0, "vdd": 0.7, "params": {"wire": 1.0}})())
    probed = []

    def measure(self, freq_ghz):
        probed.append(freq_ghz)
        self.chain[round(freq_ghz, 6)] = (freq_ghz <= 60.0, 1e-4)
        return freq_ghz <= 40.0, 0.5, 0.5
    monkeypatch.setattr(div2_bench.Probe, "measure", measure)
    div2_bench.main()
    assert set(printed.figures) == {"fmax_ghz", "fmin_ghz"}
    assert 39.9 <= printed.figures["fmax_ghz"] <= 40.0 and printed.figures["fmin_ghz"] == 1.0
    assert max(probed) < 60.0
    printed.figures.clear()
    div2_bench.main(extras=True)
    assert set(printed.figures) == set(extras.FIGURES["div2"])
    assert 59.9 <= printed.figures["div8_fmax_ghz"] <= 60.0
    assert printed.figures["div8_power_uw"] == pytest.approx(100.0)
