import numpy as np
import pytest

from benches.divider import centred
from sievephase import divider as measure
from sievephase.waveform import MeasurementError

PERIOD = 173.5e-12


def aligned(skip=()):
    """Input edges, and divide-by-8 edges that land 0.1 fs after every eighth one"""
    inputs = np.arange(120) * PERIOD
    outputs = np.array([edge + 1e-16 for k, edge in enumerate(inputs) if k % 8 == 3])
    keep = [k for k in range(outputs.size) if k not in skip]
    return inputs, outputs[keep]


def test_centred_moves_coinciding_edges_half_a_period():
    print("divide-by-8 edges on top of input edges")
    inputs, outputs = aligned()
    moved = centred(inputs, outputs)
    assert moved - outputs == pytest.approx(np.full(outputs.size, 0.5 * PERIOD), rel=1e-6)


def test_centred_counts_a_true_divider_as_clean_either_way_of_jitter():
    inputs, outputs = aligned()
    for wobble in (+2e-16, -2e-16):
        shaken = outputs + wobble * (-1) ** np.arange(outputs.size)
        assert measure.count_errors(inputs, centred(inputs, shaken), 8, 2e-9, 19e-9) == 0


def test_centred_keeps_a_lost_edge_an_error():
    inputs, outputs = aligned(skip=(5,))
    assert measure.count_errors(inputs, centred(inputs, outputs), 8, 2e-9, 19e-9) >= 1
    nine = np.array([edge + 1e-16 for k, edge in enumerate(inputs) if k % 9 == 3])
    assert measure.count_errors(inputs, centred(inputs, nine), 8, 2e-9, 19e-9) > 0


def test_centred_leaves_edges_midway_alone():
    inputs, outputs = aligned()
    midway = outputs + 0.5 * PERIOD
    assert centred(inputs, midway) == pytest.approx(midway, rel=1e-9)


def test_centred_rejects_garbled_edges():
    inputs, outputs = aligned()
    with pytest.raises(MeasurementError):
        centred(inputs[::-1], outputs)
    with pytest.raises(MeasurementError):
        centred(inputs[:2], outputs)
    broken = outputs.copy()
    broken[2] = np.nan
    with pytest.raises(MeasurementError):
        centred(inputs, broken)


# Operating point retries

from benches import divider as bench
from sievephase import ngspice

OP_FAILED = "divider_ends: Error: Transient op failed, timestep too small"
MID_RUN = "divider_ends: doAnalyses: TRAN:  Timestep too small; time = 3.2e-09: trouble with node \"xbias.vn\""


def test_bias_nodeset_keeps_the_usual_levels_and_moves_the_low_ones():
    print("nodeset text at 0.735 V, usual and low-current")
    assert measure.bias_nodeset(0.735) == (
        ".nodeset v(istarve)=0.5 v(xbias.vn)=0.3 v(xbias.vp)=0.335 v(xbias.vm)=0.46 "
        "v(xbias.xs)=0 v(xbias.src)=0.06")
    low = dict(word.split("=") for word in measure.bias_nodeset(0.735, low_bias=True).split()[1:])
    assert float(low["v(istarve)"]) == pytest.approx(0.44)
    assert float(low["v(xbias.vp)"]) == pytest.approx(0.35)
    assert float(low["v(xbias.vm)"]) == pytest.approx(0.42)
    assert float(low["v(xbias.vn)"]) == pytest.approx(0.3)


def test_chain_deck_carries_the_chosen_nodeset():
    print("chain deck text with and without low_bias")

    class Corner:
        vdd = 0.7

    windows = [measure.dco.Window(0, 0, 0.0, 0.0, 1e-9)]
    usual = measure.chain_deck(Corner(), windows, [(0.0, 0.5e-9)], 5e-12, 1e-9)
    low = measure.chain_deck(Corner(), windows, [(0.0, 0.5e-9)], 5e-12, 1e-9, low_bias=True)
    assert measure.bias_nodeset(0.7) in usual.splitlines()
    assert measure.bias_nodeset(0.7, True) in low.splitlines()
    assert measure.bias_nodeset(0.7) not in low.splitlines()


def test_no_operating_point_tells_the_start_from_a_stall():
    assert measure.no_operating_point(ngspice.SimulationError(OP_FAILED))
    assert not measure.no_operating_point(ngspice.SimulationError(MID_RUN))
    assert not measure.no_operating_point(ngspice.SimulationError(""))


class Chain:
    """Stand-in for measure.run_chain that fails as told"""

    def __init__(self, failures):
        self.failures = dict(failures)
        self.calls = []

    def __call__(self, corner, name, windows, resets, step, stop, save, low_bias=False):
        self.calls.append((name, step, low_bias))
        if name in self.failures:
            raise ngspice.SimulationError(self.failures[name])
        return {"name": name}


WINDOWS = bench.schedule([("lowest", (0, 0), 0.6e-9, True)])


def test_chain_without_an_operating_point_reruns_with_the_low_bias(monkeypatch):
    print("divider_ends fails its operating point, then runs with the low nodeset")
    chain = Chain({"divider_ends": OP_FAILED})
    monkeypatch.setattr(measure, "run_chain", chain)
    raw, low, shorter = bench.run_chain(None, "divider_ends", WINDOWS)
    assert raw == {"name": "divider_ends_low"} and low is True and shorter is False
    assert [(name, low) for name, _, low in chain.calls] == [("divider_ends", False),
                                                             ("divider_ends_low", True)]
    assert chain.calls[0][1] == chain.calls[1][1]


def test_chain_stall_keeps_the_bias_and_shortens_the_step(monkeypatch):
    print("divider_targets stalls mid-run, then reruns with 0.7 of its step")
    chain = Chain({"divider_targets": MID_RUN})
    monkeypatch.setattr(measure, "run_chain", chain)
    raw, low, shorter = bench.run_chain(None, "divider_targets", WINDOWS, True)
    assert raw == {"name": "divider_targets_retry"} and low is True and shorter is True
    (_, first, _), (_, second, _) = chain.calls
    assert second == pytest.approx(bench.RETRY_STEP * first)
    assert [low for _, _, low in chain.calls] == [True, True]


def test_a_stall_carries_the_shorter_step_to_the_next_run(monkeypatch):
    print("divider_ends stalls, so divider_targets starts at 0.7 of the step, once")
    chain = Chain({"divider_ends": MID_RUN})
    monkeypatch.setattr(measure, "run_chain", chain)
    _, low, shorter = bench.run_chain(None, "divider_ends", WINDOWS)
    assert shorter is True and low is False
    _, _, still = bench.run_chain(None, "divider_targets", WINDOWS, low, shorter)
    assert still is True
    assert [name for name, _, _ in chain.calls] == ["divider_ends", "divider_ends_retry",
                                                    "divider_targets_retry"]
    assert chain.calls[2][1] == pytest.approx(chain.calls[1][1])
    assert chain.calls[1][1] == pytest.approx(bench.RETRY_STEP * chain.calls[0][1])


def test_a_clean_run_keeps_the_full_step_and_a_stall_at_the_shorter_one_fails(monkeypatch):
    chain = Chain({})
    monkeypatch.setattr(measure, "run_chain", chain)
    assert bench.run_chain(None, "divider_ends", WINDOWS)[2] is False
    chain = Chain({"divider_targets_retry": MID_RUN})
    monkeypatch.setattr(measure, "run_chain", chain)
    with pytest.raises(ngspice.SimulationError):
        bench.run_chain(None, "divider_targets", WINDOWS, False, True)


def test_chain_without_an_operating_point_at_the_low_bias_fails(monkeypatch):
    chain = Chain({"divider_ends": OP_FAILED, "divider_ends_low": OP_FAILED})
    monkeypatch.setattr(measure, "run_chain", chain)
    with pytest.raises(ngspice.SimulationError):
        bench.run_chain(None, "divider_ends", WINDOWS)
    assert [name for name, _, _ in chain.calls] == ["divider_ends", "divider_ends_low"]


def test_restart_spread_falls_back_to_the_two_transients(monkeypatch):
    print("one-run deck at the usual bias, two transients at the chain's bias where it fails")
    calls = []

    def retimed(corner, code, points, name, low_bias=False):
        calls.append((name, low_bias))
        return {"spread": 1.0}

    def failed(corner, code, points, name, low_bias=False):
        calls.append((name, low_bias))
        raise ngspice.SimulationError(OP_FAILED)

    def two_runs(corner, points, code, low_bias):
        calls.append(("two runs", low_bias))
        return {"spread": 2.0}

    monkeypatch.setattr(measure, "restart_spread", two_runs)
    monkeypatch.setattr(measure, "retimed_spread", retimed)
    assert bench.spread_at(None, None, True) == {"spread": 1.0}
    assert calls == [("divider_restart", False)]

    calls.clear()
    monkeypatch.setattr(measure, "retimed_spread", failed)
    assert bench.spread_at(None, None, False) == {"spread": 2.0}
    assert calls == [("divider_restart", False), ("two runs", False)]

    calls.clear()
    assert bench.spread_at(None, None, True) == {"spread": 2.0}
    assert calls == [("divider_restart", False), ("two runs", True)]
