"""Self-test of the locked transistor loop"""

import argparse
import json
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from benches import loop
from sievephase import cosim, dco, loopgain, ngspice, settling
from sievephase import waveform as wf
from sievephase.loopcheck import sample_bus
from sievephase.ngspice import ROOT, SimulationError
from sievephase.phases import measured_duty
from sievephase.waveform import MeasurementError

VVP = ROOT / "build" / "rtl" / "self_test_cosim.vvp"
TOP = ROOT / "circuits" / "sievephase.sp"
CONFIG = "signoff/sievephase.toml"
BENCHES = {"pass": "self_test", "skew": "self_test_skew"}
RECORD = "self_test.json"

# register map
CONTROL = 0x0
TEST_WINDOW = 0xA
STATUS = 0xC
START = 0x07
STATUS_PASS, STATUS_DONE, STATUS_BUSY = 4, 3, 2

WINDOW = 4
WINDOW_WRITE = 4
READBACK = 3
SPARE_CYCLES = 30
TEST_CYCLES = 4 * WINDOW + 16
SKEW_DUTY = 0.45
EDGE = 10e-12
LINE_OHMS = 1000

PORT_IN = (["dcd_flag", "reg_we"] + ["reg_a%d" % i for i in reversed(range(4))]
           + ["reg_d%d" % i for i in reversed(range(8))])
COUNT_NODES = ["count%d" % i for i in range(12)]
READ_NODES = ["rdata%d" % i for i in range(8)]
# The count-error node is named count_miss, since ngspice prints node names in its log and the
# word "error" there voids a run.
TEST_OUT = (["test_pass", "test_done", "test_busy", "count_miss"] + COUNT_NODES[::-1]
            + READ_NODES[::-1])


def expected_count(window=WINDOW):
    """Falling div8 edges over 4 x window ref cycles at 16 times the reference"""
    return 8 * window


def skewed_top(duty, dco_hz=loop.DIVIDE * loop.REF_HZ, text=None):
    """The IP's top with ph0 reaching its duty-cycle detector at a set duty.

    The detector input rises with ph0 and falls when a copy of ph0, delayed by
    duty periods on a matched line, rises, so its duty does not follow ph0's
    own. A detector dummy keeps ph0's load.
    """
    if not 0.3 < duty < 0.5:
        raise SimulationError("skewed duty %r lies outside 0.3 to 0.5" % (duty,))
    text = TOP.read_text() if text is None else text
    line = "Xdcd p0 dcd_flag vdd vss dcd"
    if text.count(".subckt sievephase ") != 1 or text.count(line) != 1:
        raise SimulationError("the top no longer holds one detector on ph0")
    delay = duty / dco_hz
    skew = "\n".join([
        "* bench skew of ph0 at the detector input, %.2f ps late copy ends each pulse" % (delay * 1e12),
        "Xdcdload p0 vss tap_dcd",
        "Eskew skew_copy vss p0 vss 2",
        "Rskew_source skew_copy skew_line %d" % LINE_OHMS,
        "Tskew skew_line vss skew_late vss Z0=%d TD=%.6g" % (LINE_OHMS, delay),
        "Rskew_load skew_late vss %d" % LINE_OHMS,
        "Bskew dcd_in vss V=min(v(p0), v(vdd) - v(skew_late))",
        "Xdcd dcd_in dcd_flag vdd vss dcd",
    ])
    text = text.replace(".subckt sievephase ", ".subckt sievephase_skewed ")
    return text.replace(line, skew) + "\n"


def register_lines(release, vdd, period=1 / loop.REF_HZ):
    """Register port: TEST_WINDOW written after the release, then CONTROL held ready.

    Each bit is a scheduled source in series with a DC source, which the
    control lines alter for the start write and the STATUS read.
    """
    write_at = release + WINDOW_WRITE * period
    switch_at = write_at + 2 * period
    lines = ["* register port"]
    bits = ([("reg_a%d" % i, (TEST_WINDOW >> i) & 1, (CONTROL >> i) & 1) for i in range(4)]
            + [("reg_d%d" % i, (WINDOW >> i) & 1, (START >> i) & 1) for i in range(8)])
    for node, first, then in bits:
        lines.append("V%s_s %s_s 0 PWL(0 %g %.6g %g %.6g %g)"
                     % (node, node, first * vdd, switch_at, first * vdd, switch_at + EDGE, then * vdd))
    lines.append("Vreg_we_s reg_we_s 0 PWL(0 0 %.6g 0 %.6g %g %.6g %g %.6g 0)"
                 % (write_at, write_at + EDGE, vdd, write_at + period, vdd, write_at + period + EDGE))
    for node in ["reg_a%d" % i for i in range(4)] + ["reg_d%d" % i for i in range(8)] + ["reg_we"]:
        lines.append("V%s %s %s_s DC 0" % (node, node, node))
    return "\n".join(lines) + "\n"


def deck(corner, ref_delay, release, settings, skew=None):
    """The loop deck with the register port and the self-test in d_cosim"""
    body = loop.analog_lines(corner, ref_delay, release,
                             top="sievephase_skewed" if skew else "sievephase")
    if skew:
        body += skewed_top(skew)
    body += register_lines(release, corner.vdd)
    body += cosim.cosim_lines({"ref": "ref", "fb": "fb", "div8": "div8", "rst_n": "rst_n"},
                              loop.TDC_NODES, loop.COARSE_NODES, loop.FINE_NODES, "lock", settings,
                              corner.vdd, lol="lol", vvp=VVP, extra_in=PORT_IN, extra_out=TEST_OUT)
    for node in ["lock", "lol", "rst_n"] + TEST_OUT:
        body += "Cw%s %s 0 {cwire*wire*cscale}\n" % (node, node)
    return body


def control(release, tstop, vdd, period=1 / loop.REF_HZ):
    """Run to the lock flag, write CONTROL for one ref edge, point the port at STATUS and run
    on to the end of the test and a short read-back.

    A flag later than the room for the test leaves the run paused there, and a
    test that never ends leaves it at tstop.
    """
    level = vdd / 2
    latest = tstop - (TEST_CYCLES + READBACK + 1) * period
    return [
        "stop when time > %.12g when v(lock) > %.6g" % (release, level),
        "run",
        "let last = length(time) - 1",
        "let lock_seen = time[last]",
        "let flag_now = v(lock)[last]",
        "if lock_seen < %.12g" % latest,
        "  if flag_now > %.6g" % level,
        "    delete all",
        "    alter vreg_we dc = %g" % vdd,
        "    let write_end = lock_seen + %.12g" % period,
        "    stop when time > $&write_end",
        "    resume",
        "    delete all",
        "    alter vreg_we dc = 0",
        "    alter vreg_a3 dc = %g" % (vdd * ((STATUS >> 3) & 1)),
        "    alter vreg_a2 dc = %g" % (vdd * ((STATUS >> 2) & 1)),
        "    stop when v(test_done) > %.6g" % level,
        "    resume",
        "    let last = length(time) - 1",
        "    let done_seen = time[last]",
        "    let done_now = v(test_done)[last]",
        "    if done_seen < %.12g" % (tstop - (READBACK + 1) * period),
        "      if done_now > %.6g" % level,
        "        delete all",
        "        let run_end = done_seen + %.12g" % (READBACK * period),
        "        stop when time > $&run_end",
        "        resume",
        "      end",
        "    end",
        "  end",
        "end",
    ]


SAVE = (["v(ref)", "v(lock)", "v(lol)", "v(reg_we)", "v(dcd_flag)", "v(p0)"]
        + ["v(%s)" % node for node in TEST_OUT])


@dataclass
class Outcome:
    locked: int
    test_done: int
    test_pass: int
    status_pass: int
    count: int
    count_error: int
    dcd_flag: int
    detector_duty: float
    writes: int
    lock_time: float
    start_at: float
    done_at: float
    reason: str


def level_at(t, v, at, level):
    return int(np.interp(at, t, v) > level)


def write_edges(t, we, ref, level):
    """ref rising edges under each high pulse of the write strobe"""
    rises = wf.rising(t, we, level)
    falls = wf.falling(t, we, level)
    edges = wf.rising(t, ref, level)
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        end = after[0] if after.size else t[-1]
        pulses.append(edges[(edges > rise) & (edges < end)])
    return pulses


def measure(raw, vdd, release, detector="v(p0)"):
    """Verdict of the self-test from the run's waveforms"""
    level = vdd / 2
    try:
        t = raw["time"]
        waves = {name: np.asarray(raw[name], dtype=float) for name in SAVE if name != "v(p0)"}
        waves[detector] = np.asarray(raw[detector], dtype=float)
    except KeyError as exc:
        raise MeasurementError("the run lacks %s" % exc) from exc
    t = np.asarray(t, dtype=float)
    if any(w.shape != t.shape for w in waves.values()):
        raise MeasurementError("a saved vector differs in length from time")
    end = t[-1]

    # lock and the writes
    try:
        lock_at, fell = settling.flag_rise(t, waves["v(lock)"], level)
    except MeasurementError:
        lock_at, fell = np.nan, False
    lol = bool(np.any(waves["v(lol)"][t > release] > level))
    pulses = write_edges(t, waves["v(reg_we)"], waves["v(ref)"], level)
    reasons = []
    if any(edges.size != 1 for edges in pulses):
        reasons.append("a write strobe covers %s ref edges" % [int(e.size) for e in pulses])
    start_at = pulses[1][0] if len(pulses) >= 2 and pulses[1].size else np.nan
    if np.isnan(start_at):
        reasons.append("no start write, since the lock flag came too late or never")

    # the test and its read-back
    done = wf.rising(t, waves["v(test_done)"], level, after=start_at if np.isfinite(start_at) else release)
    done_at = float(done[0]) if done.size and np.isfinite(start_at) else np.nan
    test_done = int(np.isfinite(done_at))
    if not test_done and np.isfinite(start_at):
        reasons.append("the test did not end by the run's end")
    count = int(sample_bus(t, [waves["v(%s)" % n] for n in COUNT_NODES], level, [end])[0])
    status = int(sample_bus(t, [waves["v(%s)" % n] for n in READ_NODES], level, [end])[0])
    test_pass = level_at(t, waves["v(test_pass)"], end, level) if test_done else 0
    status_pass = (status >> STATUS_PASS) & 1
    if test_done and (status_pass != test_pass or not (status >> STATUS_DONE) & 1
                      or (status >> STATUS_BUSY) & 1):
        reasons.append("STATUS reads 0x%02x against test_pass %d" % (status, test_pass))
    count_error = level_at(t, waves["v(count_miss)"], done_at, level) if test_done else 0

    # lock over the whole test
    locked = int(np.isfinite(lock_at) and not fell and not lol and test_done
                 and lock_at < start_at)
    if test_done and not locked:
        reasons.append("the loop was not locked from the start write to the verdict")

    # detector input and flag over the test
    if test_done:
        inside = (t >= start_at) & (t <= done_at)
        dcd_flag = int(np.any(waves["v(dcd_flag)"][inside] > level))
        duty = measured_duty(t[inside], waves[detector][inside], level)
    else:
        dcd_flag = int(np.any(waves["v(dcd_flag)"][t > release] > level))
        duty = np.nan
    return Outcome(locked, test_done, test_pass, status_pass, count, count_error, dcd_flag,
                   float(duty), len(pulses), float(lock_at - release), float(start_at),
                   float(done_at), "; ".join(reasons) or "ran")


def judge(records):
    """What the two cases miss: the passing case must pass, the skewed one be flagged"""
    failures = []
    for case in ("pass", "skew"):
        record = records.get(case)
        if record is None:
            failures.append("%s: no record" % case)
            continue
        try:
            ran = record["reason"] == "ran"
            if not ran:
                failures.append("%s: %s" % (case, record["reason"]))
            if not record["test_done"]:
                failures.append("%s: no verdict" % case)
            if record["status_pass"] != record["test_pass"]:
                failures.append("%s: STATUS disagrees with test_pass" % case)
            if case == "pass":
                if record["test_pass"] != 1:
                    failures.append("pass: test_pass = 0")
                if record["dcd_flag"] != 0:
                    failures.append("pass: dcd_flag rose in the window")
                if abs(record["count"] - record["count_expected"]) > 1:
                    failures.append("pass: count %d, %d +- 1 expected"
                                    % (record["count"], record["count_expected"]))
                if record["locked"] != 1:
                    failures.append("pass: not locked through the test")
            else:
                if record["test_pass"] != 0:
                    failures.append("skew: test_pass = 1 with ph0 skewed")
                if record["dcd_flag"] != 1:
                    failures.append("skew: dcd_flag stayed quiet")
        except (KeyError, TypeError) as exc:
            failures.append("%s: garbled record (%s)" % (case, exc))
    return failures


def summary_table(records):
    rows = ["| Case | test_pass | div8 count | dcd_flag | Detector duty | Locked | Lock after release | "
            "Loop run CPU | Bench CPU |",
            "|---|---|---|---|---|---|---|---|---|"]
    for case in ("pass", "skew"):
        record = records.get(case)
        if record is None:
            rows.append("| %s | no record | | | | | | | |" % case)
            continue
        rows.append("| %s | %d | %d (%d +- 1) | %d | %.2f %% | %d | %.1f ns | %.1f min | %.1f min |"
                    % (case, record["test_pass"], record["count"], record["count_expected"],
                       record["dcd_flag"], 100 * record["detector_duty"], record["locked"],
                       record["lock_time"] * 1e9, record["loop_cpu_min"], record["bench_cpu_min"]))
    return "\n".join(rows) + "\n"


def run_case(case):
    corner = ngspice.Corner.from_env()
    period = 1 / loop.REF_HZ
    skew = SKEW_DUTY if case == "skew" else None
    writer = (lambda c, delay, release, settings: deck(c, delay, release, settings, skew))
    if not VVP.is_file():
        raise SimulationError("%s is missing: build it with make self-test" % VVP)
    ngspice.progress("case %s: %s" % (case, "ph0 at %.0f %% duty into the detector" % (100 * skew)
                                       if skew else "the detector on ph0 as built"))

    # presets, gains and reference placement as the loop bench makes them
    prep = loop.prepare(corner, writer)
    release = prep.release
    tstop = dco.whole_steps(release + (prep.cycles + SPARE_CYCLES + TEST_CYCLES + READBACK + 1)
                            * period, loop.STOP_GRID)
    ngspice.progress("self-test run: release at %.2f ns, lock expected after %d cycles, window %d "
                     "ref cycles, %.1f ns at most" % (release * 1e9, prep.cycles, 4 * WINDOW, tstop * 1e9))
    before = loop.cpu_minutes()
    detector = "v(xtop.dcd_in)" if skew else "v(p0)"
    save = SAVE + ([detector] if skew else [])
    result, step = loop.run_deck(corner, "self_test", writer(corner, prep.ref_delay, release,
                                                             prep.settings),
                                 tstop, save, prep.step, commands=control(release, tstop, corner.vdd))
    cpu = loop.cpu_minutes() - before
    ngspice.progress("self-test run: %.1f minutes of CPU, ended at %.1f ns"
                     % (cpu, result.raw["time"][-1] * 1e9))
    outcome = measure(result.raw, corner.vdd, release, detector)
    record = dict(asdict(outcome), case=case, count_expected=expected_count(),
                  window_cycles=4 * WINDOW, step=step, loop_cpu_min=cpu,
                  bench_cpu_min=loop.cpu_minutes(), settings=asdict(prep.settings),
                  ref_delay=prep.ref_delay, release=release)
    (corner.workdir / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    ngspice.progress("verdict: %s" % outcome.reason)
    ngspice.progress("lock %.1f ns after release, start write at %.1f ns, verdict at %.1f ns"
                     % (outcome.lock_time * 1e9, outcome.start_at * 1e9, outcome.done_at * 1e9))

    ngspice.emit("test_done", outcome.test_done)
    ngspice.emit("test_pass", outcome.test_pass)
    ngspice.emit("status_test_pass", outcome.status_pass)
    ngspice.emit("div8_count", outcome.count)
    ngspice.emit("count_miss", outcome.count_error)
    ngspice.emit("dcd_flag", outcome.dcd_flag)
    ngspice.emit("locked", outcome.locked)
    if np.isfinite(outcome.detector_duty):
        ngspice.emit("detector_duty_pct", 100 * outcome.detector_duty)
    ngspice.emit("loop_cpu_min", cpu)
    ngspice.emit("bench_cpu_min", loop.cpu_minutes())
    return 0


def run_folder(out, case):
    return Path(out) / case / "spec" / BENCHES[case] / "tt"


def drive(out, poll=60.0):
    """Run both cases side by side through signoff, print their progress, then judge them"""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    revision = git_revision()
    jobs = {}
    for case, bench in BENCHES.items():
        # drop the last run's log, which signoff empties only once it starts
        (run_folder(out, case) / "command.log").unlink(missing_ok=True)
        print("# start case %s (bench %s) at tt" % (case, bench), flush=True)
        log = open(out / ("%s.log" % case), "w")
        jobs[case] = subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1",
                                       "--out", str(out / case)], cwd=ROOT, stdout=log,
                                      stderr=subprocess.STDOUT)
    shown = {case: 0 for case in jobs}
    while True:
        running = [case for case, job in jobs.items() if job.poll() is None]
        for case in jobs:
            path = run_folder(out, case) / "command.log"
            lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
            for line in lines[shown[case]:]:
                print("[%s] %s" % (case, line), flush=True)
            shown[case] = len(lines)
        if not running:
            break
        time.sleep(poll)
    codes = {case: job.returncode for case, job in jobs.items()}
    return summarise(out, codes, revision)


def git_revision():
    """Short revision of the work tree, marked when files differ from it"""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with local changes" if changed else "")


def summarise(out, codes=None, revision=None):
    out = Path(out)
    records = {}
    failures = []
    for case in BENCHES:
        if codes and codes.get(case):
            failures.append("%s: signoff sim exited with %d (see %s)"
                            % (case, codes[case], out / ("%s.log" % case)))
        path = run_folder(out, case) / RECORD
        if path.is_file():
            try:
                records[case] = json.loads(path.read_text())
            except json.JSONDecodeError as exc:
                failures.append("%s: unreadable record (%s)" % (case, exc))
    failures += judge(records)
    text = ("# Self-test on transistors at tt\n\nRevision %s, `make self-test`, schematic.\n\n"
            % (revision or git_revision())) + summary_table(records)
    text += "\n" + ("\n".join("- %s" % f for f in failures) if failures else "Both cases as required.") + "\n"
    (out / "summary.md").write_text(text)
    print(text, flush=True)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    case = commands.add_parser("case")
    case.add_argument("name", choices=sorted(BENCHES))
    both = commands.add_parser("drive")
    both.add_argument("out")
    summary = commands.add_parser("summary")
    summary.add_argument("out")
    args = parser.parse_args(argv)
    if args.command == "case":
        return run_case(args.name)
    if args.command == "drive":
        return drive(args.out)
    return summarise(args.out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, dco.DcoError, loopgain.GainError) as exc:
        print("self_test: %s" % exc, file=sys.stderr)
        sys.exit(1)
