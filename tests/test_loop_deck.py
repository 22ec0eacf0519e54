import subprocess
from types import SimpleNamespace

import pytest

from benches import loop
from sievephase import cosim, ngspice
from sievephase.ngspice import ROOT, SimulationError


@pytest.fixture
def calls(monkeypatch):
    """Record each deck run, failing those whose step is listed in fail_steps"""
    record = SimpleNamespace(names=[], steps=[], fail_steps=set(), message="timestep too small")

    def fake_run(corner, name, body, levels=(), save=None, tstop=None):
        step = float(body.strip().splitlines()[-1].split()[1])
        record.names.append(name)
        record.steps.append(step)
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
    assert step == loop.FALLBACK_STEP < loop.MAX_STEP
    assert calls.names == ["loop_tune", "loop_tune_fine"]
    assert calls.steps == [loop.MAX_STEP, loop.FALLBACK_STEP]
    assert result == "result at %g" % loop.FALLBACK_STEP


def test_fallback_step_is_not_retried(calls):
    print("deck that fails at the fallback step as well")
    calls.fail_steps = {loop.FALLBACK_STEP}
    with pytest.raises(SimulationError, match="too small"):
        loop.run_deck(None, "loop", "* deck\n", 8e-9, [], loop.FALLBACK_STEP)
    assert calls.names == ["loop"]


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
