"""Controller through the stock OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sievephase import flowreport
from sievephase.flowreport import FlowReportError
from sievephase.ngspice import ROOT, SimulationError, emit, progress

DESIGN = "sievephase_ctrl"
CORES = int(os.environ.get("SIEVEPHASE_FLOW_CORES", "4"))
AGREEMENT_NS = 0.005
TDC_ACTIVITY = 0.125


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_make(work, *targets, env=None, log):
    """One call of the stock flow's Makefile for the controller; its output goes to log"""
    command = ["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=%s" % (ROOT / "flow" / "config.mk"),
               "WORK_HOME=%s" % work, "NUM_CORES=%d" % CORES, *targets]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise SimulationError("make %s stopped with exit %d, see %s"
                              % (" ".join(targets), result.returncode, log))


def main(work=None):
    work = Path(work or ROOT / "build" / "flow").resolve()
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"

    # start from the RTL
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # synthesis to the final database
    progress("stock flow for %s on %d cores in %s" % (DESIGN, CORES, work))
    started, cpu_started = time.monotonic(), children_cpu()
    flow_make(work, "finish", log=work / "flow.log")
    wall_min = (time.monotonic() - started) / 60
    cpu_min = (children_cpu() - cpu_started) / 60
    progress("flow took %.1f minutes of wall time and %.1f of CPU" % (wall_min, cpu_min))

    # slack at both corners, derate and typical power on the final database
    report = work / "sievephase_report.txt"
    power_report = work / "sievephase_power.json"
    env = dict(os.environ, SIEVEPHASE_REPORT=str(report), SIEVEPHASE_POWER=str(power_report),
               SIEVEPHASE_TDC_ACTIVITY=repr(TDC_ACTIVITY))
    flow_make(work, "run", "RUN_SCRIPT=%s" % (ROOT / "flow" / "report.tcl"), env=env,
              log=work / "report.log")
    figures = flowreport.read_report(report.read_text())
    setup, setup_corner = flowreport.worst(figures, "setup_slack_ns")
    hold, hold_corner = flowreport.worst(figures, "hold_slack_ns")
    progress("worst setup slack at the %s corner, worst hold slack at the %s corner"
             % (setup_corner, hold_corner))

    # The flow's own final figures must be the same timing.
    flow_setup, flow_hold = flowreport.flow_slacks((logs / "6_report.json").read_text())
    progress("the flow's own final report: setup %.4f ns, hold %.4f ns" % (flow_setup, flow_hold))
    if abs(flow_setup - setup) > AGREEMENT_NS or abs(flow_hold - hold) > AGREEMENT_NS:
        raise FlowReportError("the final database times to setup %.4f and hold %.4f ns, the flow's report "
                              "to %.4f and %.4f ns" % (setup, hold, flow_setup, flow_hold))

    violations = flowreport.route_violations((logs / "5_2_route.json").read_text())

    # power by group, which must add up to the total that the report gives
    if figures["tdc_activity"] != TDC_ACTIVITY:
        raise FlowReportError("the report ran with a TDC activity of %g, not %g"
                              % (figures["tdc_activity"], TDC_ACTIVITY))
    power = flowreport.power_groups(power_report.read_text())
    if abs(power["total"] - figures["power_mw.typical"]) > flowreport.POWER_AGREEMENT * figures["power_mw.typical"]:
        raise FlowReportError("the power report's total is %.4f mW, the design's power %.4f mW"
                              % (power["total"], figures["power_mw.typical"]))
    progress("power at the typical corner with the clocks at their SDC rates, rst_n, dcd_flag and the "
             "register port still, and each tdc bit toggling %.3f times an fb cycle" % TDC_ACTIVITY)
    progress("%d standard cells; %d fillers and decaps and %d taps left out"
             % (figures["cells.standard"], figures["cells.filler"], figures["cells.tap"]))

    for corner in flowreport.CORNERS:
        progress("%s corner: setup %.4f ns, hold %.4f ns" % (
            corner, figures["setup_slack_ns." + corner], figures["hold_slack_ns." + corner]))
    progress("measured derate: late %.4f, early %.4f" % (figures["derate_late"], figures["derate_early"]))
    emit("setup_slack_ns", setup)
    emit("hold_slack_ns", hold)
    emit("derate_pct", flowreport.derate_pct(figures["derate_late"], figures["derate_early"]))
    emit("route_violations", violations)
    emit("power_mw", figures["power_mw.typical"])
    emit("power_clock_mw", power["clock"])
    emit("power_sequential_mw", power["sequential"])
    emit("power_combinational_mw", power["combinational"])
    emit("power_macro_pad_mw", power["macro"] + power["pad"])
    emit("tdc_activity", TDC_ACTIVITY)
    emit("cells", int(figures["cells.standard"]))
    emit("wall_min", wall_min)
    emit("cpu_min", cpu_min)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:2]))
    except (FlowReportError, SimulationError, OSError, KeyError) as error:
        print("flow bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
