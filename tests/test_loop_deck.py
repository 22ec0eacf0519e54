import subprocess
from types import SimpleNamespace

import pytest

from benches import loop
from sievephase import cosim, loopcheck, ngspice
from sievephase.ngspice import ROOT, SimulationError


@pytest.fixture
def calls(monkeypatch):
    """Record each deck run, failing those whose step is listed in fail_steps"""
    record = SimpleNamespace(names=[], steps=[], tstops=[], fail_steps=set(),
                             message="timestep too small")

    def fake_run(corner, name, body, levels=(), save=None, tstop=None, commands=("run",)):
        step = float(body.strip().splitlines()[-1].split()[1])
        record.names.append(name)
        record.steps.append(step)
        record.tstops.append(tstop)
        if step in record.fail_steps:
            raise SimulationError("%s: doAnalyses: TRAN:  %s" % (name, record.message))
        return "result at %g" % step

    monkeypatch.setattr(ngspice, "run", fake_run)
    return record


def test_first_step_kept_when_it_runs(calls):
    print("deck that runs at the largest step")
    result, step = loop.run_deck(None, "loop", "* deck\n", 8e-9, [], loop.MAX_STEP)
    assert step == loop.MAX_STEP
    assert calls.names == ["loop"]
    assert result == "result at %g" % loop.MAX_STEP


def test_step_too_small_reruns_at_the_fallback(calls):
    print("deck that stops on a step too small at the largest step")
    calls.fail_steps = {loop.MAX_STEP}
    result, step = loop.run_deck(None, "loop_tune", "* deck\n", 8e-9, [], loop.MAX_STEP)
    assert step == 2e-12
    assert calls.names == ["loop_tune", "loop_tune_2000fs"]
    assert calls.steps == [loop.MAX_STEP, 2e-12]
    assert result == "result at %g" % 2e-12


def test_fallback_steps_run_finest_last(calls, monkeypatch):
    print("deck that fails at 3 and 2.5 ps, with two fallback steps")
    monkeypatch.setattr(loop, "FALLBACK_STEPS", (2.5e-12, 2e-12))
    calls.fail_steps = {3e-12, 2.5e-12}
    result, step = loop.run_deck(None, "loop", "* deck\n", 8e-9, [], loop.MAX_STEP)
    assert step == 2e-12
    assert calls.steps == [3e-12, 2.5e-12, 2e-12]
    assert calls.names == ["loop", "loop_2500fs", "loop_2000fs"]


def test_remembered_step_starts_the_next_deck(calls, monkeypatch):
    print("deck started at the step that the last deck needed")
    monkeypatch.setattr(loop, "FALLBACK_STEPS", (2.5e-12, 2e-12))
    calls.fail_steps = {2.5e-12}
    result, step = loop.run_deck(None, "loop_start", "* deck\n", 8e-9, [], 2.5e-12)
    assert step == 2e-12
    assert calls.steps == [2.5e-12, 2e-12]


def test_finest_step_is_not_retried(calls):
    print("deck that fails at the finest step as well")
    finest = loop.FALLBACK_STEPS[-1]
    calls.fail_steps = {finest}
    with pytest.raises(SimulationError, match="too small"):
        loop.run_deck(None, "loop", "* deck\n", 8e-9, [], finest)
    assert calls.names == ["loop"]


def test_every_step_ends_on_the_stop_grid(calls):
    print("stop times on a whole number of every step")
    loop.run_deck(None, "loop", "* deck\n", 123.4567e-9, [], loop.MAX_STEP)
    stop = calls.tstops[0]
    assert stop >= 123.4567e-9
    for step in (loop.MAX_STEP,) + loop.FALLBACK_STEPS:
        assert abs(stop / step - round(stop / step)) < 1e-6


def test_stop_is_left_to_the_caller_with_other_commands(calls):
    print("run that ends itself after the lock flag")
    loop.run_deck(None, "loop", "* deck\n", 100e-9, [], loop.MAX_STEP,
                  commands=loop.lock_stop(7e-9, 100e-9, 0.35))
    assert calls.tstops == [None]


def test_other_errors_are_not_retried(calls):
    print("deck that fails for another reason")
    calls.fail_steps = {loop.MAX_STEP}
    calls.message = "singular matrix"
    with pytest.raises(SimulationError, match="singular"):
        loop.run_deck(None, "loop", "* deck\n", 8e-9, [], loop.MAX_STEP)
    assert calls.names == ["loop"]


def test_tdc_lines_held_at_rest_for_the_operating_point():
    print("building the logic image")
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    settings = cosim.Settings(15, 4, 5, 7, 16, 21, 131)
    for vdd in (0.735, 0.665):
        print("deck at %.3f V" % vdd)
        body = loop.top_lines(SimpleNamespace(vdd=vdd), 1e-9, 16e-9, settings)
        held = [line for line in body.splitlines() if line.startswith(".ic")]
        assert len(held) == 1
        values = dict(item.split("=") for item in held[0].split()[1:])
        assert values == {"v(xtop.xtdc.rb1)": "%g" % vdd, "v(xtop.xtdc.o1)": "%g" % vdd,
                          "v(xtop.xtdc.r8)": "0", "v(xtop.xtdc.f8)": "0"}


def lock_stop_deck(tmp_path, flag_at, extra=()):
    """Run a small deck whose lock node rises at flag_at through lock_stop; returns the log"""
    release, tstop = 7e-9, 240e-9
    raw = tmp_path / "stop.raw"
    flag = "0" if flag_at is None else "PWL(0 0 %.12g 0 %.12g 0.7)" % (flag_at, flag_at + 10e-12)
    deck = "\n".join(["* lock stop", "vlock lock 0 %s" % flag, "rlock lock 0 1k"] + list(extra)
                     + [".tran 3p %.12g 0 3p" % tstop, ".control", "set filetype=binary"]
                     + loop.lock_stop(release, tstop, 0.35)
                     + ["write %s v(lock)" % raw, "quit", ".endc", ".end", ""])
    (tmp_path / "stop.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout + proc.stderr, raw, release, tstop


def lock_stop_run(tmp_path, flag_at):
    log, raw, release, tstop = lock_stop_deck(tmp_path, flag_at)
    ngspice.check_log("stop", log, 0)
    data = ngspice.read_raw(raw)
    return data["time"], data["v(lock)"], release, tstop


def test_run_ends_a_held_span_after_the_flag(tmp_path):
    print("ngspice run paused at a flag at 50.2 ns")
    time, flag, release, tstop = lock_stop_run(tmp_path, 50.2e-9)
    period = 1 / loop.REF_HZ
    # the first point past the flag is in the 13th period after release, so 13 + 31 periods
    expected = release + (13 + loop.HELD_CYCLES + 1) * period
    assert expected - 50.2e-9 >= loop.held_span()
    assert expected <= time[-1] < expected + 3.1e-12
    assert loopcheck.record_complete(time, flag, 0.35, release, tstop, loop.held_span())


def test_run_without_a_flag_reaches_its_stop(tmp_path):
    print("ngspice run with no flag")
    time, flag, release, tstop = lock_stop_run(tmp_path, None)
    assert time[-1] == pytest.approx(tstop, rel=1e-9)
    assert loopcheck.record_complete(time, flag, 0.35, release, tstop, loop.held_span())


def test_flag_near_the_stop_runs_to_the_stop(tmp_path):
    print("ngspice run with a flag too late for a held span")
    time, flag, release, tstop = lock_stop_run(tmp_path, 230e-9)
    assert time[-1] == pytest.approx(tstop, rel=1e-9)
    assert loopcheck.record_complete(time, flag, 0.35, release, tstop, loop.held_span())


def test_aborted_run_is_not_resumed(tmp_path):
    print("ngspice run that aborts at 50 ns, before its flag")
    # the square root of a negative number stops the run on a step too small
    log, raw, _, _ = lock_stop_deck(tmp_path, 60e-9, ["bfail x 0 v = sqrt(50e-9 - time)",
                                                      "rx x 0 1k"])
    assert log.lower().count("timestep too small") == 1
    with pytest.raises(SimulationError, match="too small"):
        ngspice.check_log("stop", log, 0)
    assert ngspice.read_raw(raw)["time"][-1] == pytest.approx(50e-9, rel=1e-6)


def test_deck_keeps_only_the_written_vectors(monkeypatch):
    print("loop deck with a save list")
    bodies = []

    def fake_run(corner, name, body, levels=(), save=None, tstop=None, commands=("run",)):
        bodies.append(body)
        return "ran"

    monkeypatch.setattr(ngspice, "run", fake_run)
    loop.run_deck(None, "loop", "* deck\n", 8e-9, ["v(ref)", "i(vdd)"], loop.MAX_STEP)
    lines = bodies[0].splitlines()
    assert ".save v(ref) i(vdd)" in lines
    assert lines.index(".save v(ref) i(vdd)") < len(lines) - 1
    loop.run_deck(None, "loop", "* deck\n", 8e-9, [], loop.MAX_STEP)
    assert not any(line.startswith(".save") for line in bodies[1].splitlines())


def test_tolerances_reach_the_deck(monkeypatch):
    print("deck run with the tighter tolerances of the finer step")
    bodies = []

    def fake_run(corner, name, body, levels=(), save=None, tstop=None, commands=("run",)):
        bodies.append(body)
        return "ran"

    monkeypatch.setattr(ngspice, "run", fake_run)
    loop.run_deck(None, "loop", "* deck\n", 8e-9, [], 2e-12, tolerances=loop.FINE_STEP_TOLERANCES)
    loop.run_deck(None, "loop", "* deck\n", 8e-9, [], 2e-12)
    assert "reltol=2e-3 " in bodies[0] and "reltol=3e-3" not in bodies[0]
    assert "reltol=3e-3 " in bodies[1] and "reltol=2e-3" not in bodies[1]
