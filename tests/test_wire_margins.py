from pathlib import Path

import pytest

from benches import wire_margins as wm

CASES = Path(__file__).parent / "cases" / "wire_margins"
CONFIG = CASES / "signoff" / "margins.toml"


def table():
    corners, limits = wm.load_config(CONFIG)
    return wm.rows(wm.collect([CASES / "run"], corners), limits)


def find(rows, bench, figure):
    return next(row for row in rows if row["bench"] == bench and row["figure"] == figure)


def test_pairs_runs_and_reads_known_margins():
    print("phase spacing 2.0 then 3.2 ps against 4 ps")
    rows = table()
    spacing = find(rows, "phases", "spacing_error_ps")
    assert (spacing["corner"], spacing["temp"]) == ("ss_hot", 125.0)
    assert spacing["change"] == pytest.approx(1.2)
    assert spacing["margin_x1"] == pytest.approx(2.0)
    assert spacing["margin_x2"] == pytest.approx(0.8)
    assert spacing["shrinks"]


def test_tightest_limit_wins_and_stretch_rows_do_not_count():
    corners, limits = wm.load_config(CONFIG)
    assert wm.limit_at(limits, "phases.spacing_error_ps", "ss_hot") == (None, 4.0)
    assert wm.limit_at(limits, "phases.spacing_error_ps", "tt") == (None, 4.0)
    assert wm.limit_at(limits, "divider.power_mw", "tt") == (None, None)


def test_margin_sign_for_min_and_max_limits():
    assert wm.margin(6.0, 5.3, None) == pytest.approx(0.7)
    assert wm.margin(4.0, 5.3, None) == pytest.approx(-1.3)
    assert wm.margin(3.0, None, 3.6) == pytest.approx(0.6)
    assert wm.margin(4.0, 3.5, 4.2) == pytest.approx(0.2)
    assert wm.margin(1.0, None, None) is None


def test_a_missed_limit_is_flagged_and_single_runs_are_listed():
    rows = table()
    errors = find(rows, "divider", "count_errors")
    assert (errors["temp"], errors["margin_x1"], errors["margin_x2"]) == (-40.0, 0.0, -2.0)
    assert errors["shrinks"]
    assert find(rows, "divider", "power_mw")["margin_x1"] is None
    corners, _ = wm.load_config(CONFIG)
    assert wm.unpaired(wm.collect([CASES / "run"], corners)) == [(("tdc", "ff_cold", -40.0), [1.0])]


def test_folder_names_give_corner_temperature_and_wire():
    corners, _ = wm.load_config(CONFIG)
    assert wm.condition("ss_hot_temp_-40.0_wire_2.0", corners) == ("ss_hot", -40.0, 2.0)
    assert wm.condition("ss_hot_temp_125_wire_2", corners) == ("ss_hot", 125.0, 2.0)
    assert wm.condition("ff_cold", corners) == ("ff_cold", -40.0, 1.0)
    with pytest.raises(wm.MarginError):
        wm.condition("nokit_temp_25", corners)


def test_garbled_logs_fail_and_a_stopped_run_has_no_figures():
    with pytest.raises(wm.MarginError):
        wm.read_figures("lsb_ps = 4.1\nlsb_ps = four\n")
    with pytest.raises(wm.MarginError):
        wm.read_figures("lsb_ps = 4.1\nlsb_ps 4.1\n")
    assert wm.read_figures("# x\nlsb_ps = 4.1e0\n") == {"lsb_ps": 4.1}
    assert wm.read_figures("# x\nTraceback (most recent call last):\n  a, b = sweep(x)\nMeasurementError: q14\n") == {}


def test_a_failed_run_is_listed_not_dropped(tmp_path, capsys):
    corners, limits = wm.load_config(CONFIG)
    for name, text in (("ss_hot", "lsb_ps = 4.87\n"), ("ss_hot_wire_2", "# tdc\nTraceback\n")):
        (tmp_path / "spec" / "tdc" / name).mkdir(parents=True)
        (tmp_path / "spec" / "tdc" / name / "command.log").write_text(text)
    rows = wm.rows(wm.collect([tmp_path], corners), limits)
    assert [(row["figure"], row["failed"], row["x2"]) for row in rows] == [("(run failed)", True, None)]
    assert wm.main(["--config", str(CONFIG), str(tmp_path)]) == 0
    assert "1 pairs with a failed run" in capsys.readouterr().out


def test_missing_folder_or_figure_fails(tmp_path):
    corners, limits = wm.load_config(CONFIG)
    with pytest.raises(wm.MarginError):
        wm.collect([tmp_path], corners)
    (tmp_path / "spec" / "tdc" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "tdc" / "tt_wire_2").mkdir(parents=True)
    (tmp_path / "spec" / "tdc" / "tt" / "command.log").write_text("lsb_ps = 4\nspan_ps = 60\n")
    (tmp_path / "spec" / "tdc" / "tt_wire_2" / "command.log").write_text("lsb_ps = 4.2\n")
    with pytest.raises(wm.MarginError):
        wm.rows(wm.collect([tmp_path], corners), limits)


def test_main_prints_the_table_and_fails_on_a_bad_folder(tmp_path, capsys):
    assert wm.main(["--config", str(CONFIG), str(CASES / "run")]) == 0
    out = capsys.readouterr().out
    assert "spacing_error_ps" in out and "shrinks by over half" in out
    assert wm.main(["--config", str(CONFIG), str(tmp_path)]) == 1


def test_extras_folders_add_their_rows_and_an_absent_one_is_named(tmp_path, capsys):
    print("divider extras with t_CKQ margin 80 then 70 %, beside the CI cases")
    extras = tmp_path / "extras" / "divider"
    for name, value in (("tt_temp_-40.0_wire_1.0", 80), ("tt_temp_-40.0_wire_2.0", 70)):
        run = extras / "spec" / "divider_extras" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text("# divider chain extras\ntckq_margin_pct = %g\n" % value)
    absent = tmp_path / "extras" / "tdc"
    assert wm.main(["--config", str(CONFIG), str(CASES / "run"), "--extras", str(extras), str(absent)]) == 0
    out = capsys.readouterr().out
    assert "no extras run in %s; make tdc-extras makes one" % absent in out
    line = next(line for line in out.splitlines() if line.startswith("divider_extras"))
    assert line.split()[:7] == ["divider_extras", "tt", "-40", "C", "tckq_margin_pct", "80", "70"]
    assert "spacing_error_ps" in out


def test_an_extras_folder_of_another_bench_or_without_runs_fails(tmp_path):
    wrong = tmp_path / "dco"
    (wrong / "spec").mkdir(parents=True)
    assert wm.main(["--config", str(CONFIG), str(CASES / "run"), "--extras", str(wrong)]) == 1
    empty = tmp_path / "divider"
    (empty / "spec").mkdir(parents=True)
    assert wm.main(["--config", str(CONFIG), str(CASES / "run"), "--extras", str(empty)]) == 1
