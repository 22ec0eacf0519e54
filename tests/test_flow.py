import json
from pathlib import Path

import pytest

from sievephase import flowreport
from sievephase.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_report_known_answers():
    figures = flowreport.read_report(read("report_slow_setup.txt"))
    assert figures["setup_slack_ns.fast"] == pytest.approx(1.20391)
    assert figures["power_mw.typical"] == pytest.approx(1.8372)
    assert figures["derate_late"] == pytest.approx(1.05)


def test_worst_setup_at_slow_and_hold_at_fast():
    figures = flowreport.read_report(read("report_slow_setup.txt"))
    assert flowreport.worst(figures, "setup_slack_ns") == (pytest.approx(0.0412), "slow")
    assert flowreport.worst(figures, "hold_slack_ns") == (pytest.approx(0.0127), "fast")


def test_worst_setup_at_fast_and_hold_at_slow():
    figures = flowreport.read_report(read("report_fast_setup.txt"))
    assert flowreport.worst(figures, "setup_slack_ns") == (pytest.approx(-0.0034), "fast")
    assert flowreport.worst(figures, "hold_slack_ns") == (pytest.approx(-0.0215), "slow")


def test_cell_counts():
    figures = flowreport.read_report(read("report_slow_setup.txt"))
    assert (figures["cells.standard"], figures["cells.filler"], figures["cells.tap"]) == (9412, 3318, 236)
    assert figures["tdc_activity"] == pytest.approx(0.125)


@pytest.mark.parametrize("name", ["report_missing_power.txt", "report_garbled.txt", "report_nan.txt",
                                  "report_missing_cells.txt", "report_cells_fraction.txt",
                                  "report_cells_negative.txt"])
def test_bad_report_fails(name):
    with pytest.raises(FlowReportError):
        flowreport.read_report(read(name))


def test_empty_report_fails():
    with pytest.raises(FlowReportError):
        flowreport.read_report("")


def test_repeated_figure_fails():
    text = read("report_slow_setup.txt") + "hold_slack_ns.fast -0.2\n"
    with pytest.raises(FlowReportError):
        flowreport.read_report(text)


def test_derate_from_ratios():
    assert flowreport.derate_pct(1.05, 0.95) == pytest.approx(5.0)
    assert flowreport.derate_pct(1.05, 0.97) == pytest.approx(3.0)
    assert flowreport.derate_pct(1.02, 0.95) == pytest.approx(2.0)


def test_derate_rounding():
    assert flowreport.derate_pct(1.0499999987, 0.9500000021) == 5.0
    assert flowreport.derate_pct(1.0485, 0.95) == pytest.approx(4.85)


def test_derate_absent_or_swapped():
    figures = flowreport.read_report(read("report_fast_setup.txt"))
    assert flowreport.derate_pct(figures["derate_late"], figures["derate_early"]) == pytest.approx(0.0)
    assert flowreport.derate_pct(0.95, 1.05) == pytest.approx(-5.0)


def test_route_violations():
    assert flowreport.route_violations(read("route_three.json")) == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_cut.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowReportError):
        flowreport.route_violations(read(name))


def test_flow_slacks_in_ns():
    assert flowreport.flow_slacks(read("final_metrics.json")) == (pytest.approx(0.0412), pytest.approx(0.0127))


def test_flow_slacks_missing_fails():
    with pytest.raises(FlowReportError):
        flowreport.flow_slacks(read("route_three.json"))


def test_power_groups_in_mw():
    power = flowreport.power_groups(read("power_typical.json"))
    assert power["sequential"] == pytest.approx(0.488213)
    assert power["combinational"] == pytest.approx(4.87570)
    assert power["clock"] == pytest.approx(0.355978)
    assert power["macro"] == 0 and power["pad"] == 0
    assert power["total"] == pytest.approx(5.71989)


@pytest.mark.parametrize("name", ["power_no_clock.json", "power_cut.json", "power_unbalanced.json",
                                  "power_text_value.json"])
def test_bad_power_report_fails(name):
    with pytest.raises(FlowReportError):
        flowreport.power_groups(read(name))


def test_power_groups_swapped_keep_their_names():
    report = json.loads(read("power_typical.json"))
    report["Clock"], report["Sequential"] = report["Sequential"], report["Clock"]
    power = flowreport.power_groups(json.dumps(report))
    assert power["clock"] == pytest.approx(0.488213)
    assert power["sequential"] == pytest.approx(0.355978)


def test_empty_power_report_fails():
    with pytest.raises(FlowReportError):
        flowreport.power_groups("")
