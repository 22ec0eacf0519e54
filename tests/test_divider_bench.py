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
