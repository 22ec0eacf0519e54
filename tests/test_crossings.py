import shutil
from pathlib import Path

import pytest

from sievephase import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
LIMITS = CASES / "limits.toml"


def make_run(runs, crossing, bench, values, header=None, status="0"):
    """One run folder as the crossings target leaves it"""
    base = runs / crossing / bench
    folder = base / "spec" / bench / "run"
    folder.mkdir(parents=True)
    shutil.copy(CASES / (header or "header_%s.spice" % crossing), folder / "header.spice")
    if values is not None:
        shutil.copy(CASES / values, base / "spec" / "values.csv")
    if status is not None:
        (runs / crossing / (bench + ".status")).write_text(status + "\n")


def make_all(runs, bench, values):
    for crossing in crossings.CROSSINGS:
        make_run(runs, crossing.name, bench, values)


def judge(runs, bench, name):
    corners, rows = crossings.read_limits(LIMITS)
    crossing = next(c for c in crossings.CROSSINGS if c.name == name)
    return crossings.judge(runs, bench, crossing, corners, rows)


def run_main(runs, tmp_path, benches):
    output = tmp_path / "crossings.md"
    code = crossings.main(["table", str(runs), str(output), "--limits", str(LIMITS),
                           "--benches", benches, "--revision", "0123abc"])
    return code, output.read_text()


def test_arguments_carry_each_override():
    print("signoff sim arguments of two crossings")
    by_name = {c.name: c for c in crossings.CROSSINGS}
    assert by_name["ss_cold"].arguments() == ["--corner", "ss_hot", "--at", "temp=-40"]
    assert by_name["ff_hot_low"].arguments() == ["--corner", "ff_cold", "--at", "vdd=0.665",
                                                 "--at", "temp=125"]


def test_expected_settings_move_only_the_overrides():
    print("ff_hot_low keeps ff and its passives, takes 0.665 V and 125 C")
    corners, _ = crossings.read_limits(LIMITS)
    by_name = {c.name: c for c in crossings.CROSSINGS}
    expected = crossings.expected_settings(by_name["ff_hot_low"], corners)
    assert expected == {"process": "ff", "vdd": 0.665, "temp": 125.0, "rscale": 0.85,
                        "cscale": 0.85}
    expected = crossings.expected_settings(by_name["ss_passives_low"], corners)
    assert expected == {"process": "ss", "vdd": 0.665, "temp": 125.0, "rscale": 0.85,
                        "cscale": 0.85}


def test_clean_runs_pass(tmp_path):
    print("every crossing met for bias and div2")
    runs = tmp_path / "runs"
    make_all(runs, "bias", "bias_started.csv")
    make_all(runs, "div2", "div2_met.csv")
    code, text = run_main(runs, tmp_path, "bias,div2")
    assert code == 0
    assert "| div2 | ss_cold | div2_high | at least 5.3 GHz | 10.3 | ss_hot temp=-40.0 wire=2 | met |" in text
    assert "failed run" not in text


def test_missing_values_fail(tmp_path):
    print("a run without values.csv is a failure")
    runs = tmp_path / "runs"
    make_all(runs, "bias", "bias_started.csv")
    shutil.rmtree(runs / "ff_hot_low" / "bias")
    make_run(runs, "ff_hot_low", "bias", None)
    outcome = judge(runs, "bias", "ff_hot_low")
    assert not outcome.passed
    assert "no values.csv" in outcome.problems
    code, text = run_main(runs, tmp_path, "bias")
    assert code == 1
    assert "| bias | ff_hot_low | bias_startup | at least 1 | - | - | failed run |" in text


@pytest.mark.parametrize("values", ["garbled_text_value.csv", "garbled_short_line.csv",
                                    "garbled_no_header.csv", "garbled_nan.csv",
                                    "garbled_header_only.csv"])
def test_garbled_values_fail(tmp_path, values):
    print("garbled values.csv:", values)
    runs = tmp_path / "runs"
    make_run(runs, "ss_cold", "bias", values)
    outcome = judge(runs, "bias", "ss_cold")
    assert not outcome.passed
    assert any("values.csv" in problem for problem in outcome.problems)
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(runs / "ss_cold" / "bias" / "spec" / "values.csv")


def test_failed_or_missing_run_fails_even_with_good_values(tmp_path):
    print("exit code 1 and no status file both fail")
    runs = tmp_path / "runs"
    make_run(runs, "ss_cold", "bias", "bias_started.csv", status="1")
    make_run(runs, "ff_hot_low", "bias", "bias_started.csv", status=None)
    failed = judge(runs, "bias", "ss_cold")
    missing = judge(runs, "bias", "ff_hot_low")
    absent = judge(runs, "bias", "ss_passives_low")
    assert not failed.passed and "signoff sim exited with 1" in failed.problems
    assert not missing.passed and "no run (no status file)" in missing.problems
    assert not absent.passed and "no values.csv" in absent.problems


def test_override_not_in_the_deck_fails(tmp_path):
    print("ss_cold run whose deck is still at 125 C")
    runs = tmp_path / "runs"
    make_run(runs, "ss_cold", "bias", "bias_started.csv", header="header_ss_hot_plain.spice")
    outcome = judge(runs, "bias", "ss_cold")
    assert not outcome.passed
    assert any("temp 125.0, not -40.0" in problem for problem in outcome.problems)


def test_process_mismatch_fails(tmp_path):
    print("ff_passives_high run whose deck holds the ss models")
    runs = tmp_path / "runs"
    make_run(runs, "ff_passives_high", "bias", "bias_started.csv",
             header="header_ss_passives_low.spice")
    outcome = judge(runs, "bias", "ff_passives_high")
    assert not outcome.passed
    assert any("process ss, not ff" in problem for problem in outcome.problems)


def test_unmet_row_is_missed(tmp_path):
    print("bias not started is a miss")
    runs = tmp_path / "runs"
    make_all(runs, "bias", "bias_started.csv")
    shutil.rmtree(runs / "ss_cold" / "bias")
    make_run(runs, "ss_cold", "bias", "bias_not_started.csv")
    code, text = run_main(runs, tmp_path, "bias")
    assert code == 1
    assert "| bias | ss_cold | bias_startup | at least 1 | 0 | ss_hot temp=-40.0 | missed |" in text


@pytest.mark.parametrize("values", ["div2_missed_worst_last.csv", "div2_missed_worst_first.csv"])
def test_worst_value_is_picked_in_either_order(tmp_path, values):
    print("worst of two places:", values)
    runs = tmp_path / "runs"
    make_run(runs, "ss_cold", "div2", values)
    outcome = judge(runs, "div2", "ss_cold")
    by_row = {entry["row"].name: entry for entry in outcome.rows}
    assert by_row["div2_high"]["value"] == 5.0
    assert by_row["div2_high"]["where"] == "ss_hot temp=-40.0 wire=2"
    assert by_row["div2_low"]["value"] == 4.0
    assert by_row["div2_high"]["status"] == "missed"
    assert by_row["div2_low"]["status"] == "missed"
    assert not outcome.passed


def test_row_absent_from_values_fails(tmp_path):
    print("div2_low missing from values.csv")
    runs = tmp_path / "runs"
    make_run(runs, "ss_cold", "div2", "div2_row_missing.csv")
    outcome = judge(runs, "div2", "ss_cold")
    by_row = {entry["row"].name: entry for entry in outcome.rows}
    assert by_row["div2_low"]["status"] == "no value"
    assert not outcome.passed


def test_exit_explained_by_a_miss_keeps_the_rows(tmp_path):
    print("exit code 1 with a missed row shows the miss and the met row")
    runs = tmp_path / "runs"
    make_run(runs, "ss_passives_low", "div2", "div2_missed_worst_last.csv", status="1")
    outcome = judge(runs, "div2", "ss_passives_low")
    assert outcome.problems == []
    assert not outcome.passed
    assert {entry["status"] for entry in outcome.rows} == {"missed"}


def test_met_row_of_a_failed_run_is_never_shown_met(tmp_path):
    print("a crashed run's surviving figure is not a pass")
    runs = tmp_path / "runs"
    make_all(runs, "bias", "bias_started.csv")
    (runs / "ff_hot_low" / "bias.status").write_text("2\n")
    code, text = run_main(runs, tmp_path, "bias")
    assert code == 1
    assert "| bias | ff_hot_low | bias_startup | at least 1 | 1 | ss_hot temp=-40.0 | failed run |" in text
    assert "| bias | ff_hot_low | signoff sim exited with 2 |" in text


def test_bench_error_is_quoted(tmp_path):
    print("the bench's own error line reaches the table")
    runs = tmp_path / "runs"
    make_run(runs, "ss_passives_low", "divider", None, status="1")
    shutil.copy(CASES / "divider_stopped.log", runs / "ss_passives_low" / "divider.log")
    outcome = judge(runs, "divider", "ss_passives_low")
    assert not outcome.passed
    assert "bench error: divider: output does not toggle once per rising clock edge" in outcome.problems
