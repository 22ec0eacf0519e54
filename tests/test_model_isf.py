import numpy as np
import pytest

from model import isf
from model.parameters import ParameterError

PERIOD = 208e-12
CHARGE = 1e-15


def synthetic(count=24, spacing=6, amplitude=0.3e-12, dc=0.05e-12, start_phase=0.1):
    """Edges of a ring whose kicks shift later edges by -amplitude sin(x) + dc per fC"""
    kicks = 5 * PERIOD + np.arange(count) * (spacing + 1.0 / count) * PERIOD + start_phase * PERIOD
    n = int(kicks[-1] / PERIOD) + 10
    edges = np.arange(n) * PERIOD
    x, shifts = [], []
    # each kick's instant counts from the last edge as already shifted by the kicks before it
    for at in kicks:
        last = edges[edges < at][-1]
        x.append(2 * np.pi * (at - last) / PERIOD)
        shifts.append((-amplitude * np.sin(x[-1]) + dc) * (CHARGE / 1e-15))
        edges[edges > at] += shifts[-1]
    return edges, kicks, np.array(x), np.array(shifts)


def test_recovers_known_isf():
    print("extracting a known ISF from 24 synthetic kicks")
    edges, kicks, x, shifts = synthetic()
    result = isf.extract(edges, kicks, np.full(kicks.size, CHARGE), nodes=8)
    order = np.argsort(x)
    assert result.x == pytest.approx(x[order], abs=1e-6)
    assert result.shift_per_charge == pytest.approx(shifts[order] / CHARGE, rel=1e-6, abs=1e-3)
    assert result.period_s == pytest.approx(PERIOD, rel=1e-9)


def test_slow_period_drift_is_taken_up():
    print("extracting the ISF from a ring whose period settles through the record")
    edges, kicks, x, shifts = synthetic()
    # the period starts 45 fs short and settles with a 10 ns time constant
    edges = edges - 45e-15 / PERIOD * 10e-9 * (1 - np.exp(-edges / 10e-9))
    result = isf.extract(edges, kicks, np.full(kicks.size, CHARGE), nodes=8)
    order = np.argsort(x)
    assert result.shift_per_charge == pytest.approx(shifts[order] / CHARGE, rel=0.02, abs=5.0)


def test_sign_of_a_delay_and_of_negative_charge():
    edges, kicks, _, shifts = synthetic(dc=0.2e-12, amplitude=0.0)
    result = isf.extract(edges, kicks, np.full(kicks.size, CHARGE), nodes=8)
    assert np.all(result.shift_per_charge > 0)
    flipped = isf.extract(edges, kicks, np.full(kicks.size, -CHARGE), nodes=8)
    assert np.all(flipped.shift_per_charge < 0)


def test_gamma_is_dimensionless_and_scaled():
    edges, kicks, _, _ = synthetic(amplitude=0.0, dc=0.1e-12)
    result = isf.extract(edges, kicks, np.full(kicks.size, CHARGE), nodes=8)
    # a delay of 0.1 ps for 1 fC on a 70 fC swing is -2 pi 0.1/208 * 70 of Gamma
    assert isf.gamma(result, 70e-15) == pytest.approx(-2 * np.pi * 0.1 / 208 * 70, rel=1e-4)


def test_missing_edge_fails():
    edges, kicks, _, _ = synthetic()
    with pytest.raises(ParameterError):
        isf.extract(np.delete(edges, 40), kicks, np.full(kicks.size, CHARGE), nodes=8)


def test_garbled_inputs_fail():
    edges, kicks, _, _ = synthetic()
    charges = np.full(kicks.size, CHARGE)
    bad = edges.copy()
    bad[3] = np.nan
    for args in ((bad, kicks, charges), (edges, kicks[::-1], charges),
                 (edges, kicks, charges[:-1]), (edges, kicks + edges[-1], charges),
                 (edges[:5], kicks[:1], charges[:1]), (edges, kicks, np.zeros(kicks.size))):
        with pytest.raises(ParameterError):
            isf.extract(*args, nodes=8)


def test_kicks_too_close_fail():
    edges, kicks, _, _ = synthetic(spacing=1)
    with pytest.raises(ParameterError):
        isf.extract(edges, kicks, np.full(kicks.size, CHARGE), nodes=8)
