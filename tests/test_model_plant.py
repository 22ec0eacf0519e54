import json
from pathlib import Path

import pytest

from model.parameters import ParameterError, Parameters, Tdc
from model.plant import Plant

CASE = Path(__file__).parent / "cases" / "model_parameters.json"


def plant(**options):
    parameters = Parameters.load(CASE)
    point = parameters.point(4.8e9)
    return Plant.from_parameters(parameters, point.ref_hz, point.coarse, point.fine, **options)


def test_parameters_round_trip(tmp_path):
    parameters = Parameters.load(CASE)
    parameters.save(tmp_path / "p.json")
    again = Parameters.load(tmp_path / "p.json")
    assert again.to_dict() == parameters.to_dict()
    assert again.missing() == []


def test_missing_or_garbled_parameters_fail(tmp_path):
    data = json.loads(CASE.read_text())
    for key in ("tdc", "isf", "points"):
        broken = dict(data)
        del broken[key]
        with pytest.raises(ParameterError):
            Parameters.from_dict(broken)
    garbled = json.loads(CASE.read_text())
    garbled["tdc"]["lsb_s"] = "four"
    with pytest.raises(ParameterError):
        Parameters.from_dict(garbled)
    garbled = json.loads(CASE.read_text())
    garbled["bands"]["high"][0][0] = garbled["bands"]["low"][0][0] / 2
    with pytest.raises(ParameterError):
        Parameters.from_dict(garbled)
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "bad.json")


def test_tdc_code_centre_sign_and_saturation():
    tdc = Tdc(lsb_s=4e-12, span_s=60e-12, centre_s=-2e-12)
    assert tdc.code(-2e-12) == 8
    assert tdc.code(-2e-12 + 4.1e-12) == 9
    assert tdc.code(-2e-12 - 4.1e-12) == 7
    assert tdc.code(1e-9) == 16 and tdc.code(-1e-9) == 0
    assert Plant.thermometer(3) == 0b111 and Plant.thermometer(16) == 0xFFFF


def test_div8_edges_at_constant_code():
    p = plant(first_ref_s=0.0)
    start = p.last_div8
    edge = p.advance()
    assert edge - start == pytest.approx(8 / p.frequency, rel=1e-12)


def test_code_change_inside_an_interval():
    p = plant(first_ref_s=0.0)
    old = p.frequency
    start = p.last_div8
    p.set_codes(p.coarse, p.fine + 10, start + 20e-12)
    new = p.frequency if not p.changes else p.changes[0][1]
    assert new > old
    edge = p.advance()
    # 20 ps at the old frequency, the rest of the 8 cycles at the new one
    assert edge - start == pytest.approx(20e-12 + (8 - 20e-12 * old) / new, rel=1e-12)


def test_band_switch_adds_the_hit_in_both_directions():
    for step, index in ((1, 0), (-1, 1)):
        p = plant()
        q = plant()
        start = p.last_div8
        hit = (p.switch_hits[index])
        # a band switch with a fine code of the same frequency, against the same change without the hit
        p.set_codes(p.coarse + step, p.fine, start + 20e-12)
        q.changes.append((start + 20e-12, p.changes[0][1], 0.0))
        assert p.advance() - q.advance() == pytest.approx(hit, abs=1e-18)
        assert p.hits == 1


def test_band_switch_without_a_measured_hit_fails():
    parameters = Parameters.load(CASE)
    point = parameters.point(4.8e9)
    bare = Plant(parameters.bands, parameters.tdc, point.ref_hz, point.coarse, point.fine)
    with pytest.raises(ParameterError):
        bare.set_codes(point.coarse + 1, point.fine, bare.last_div8)
    with pytest.raises(ParameterError):
        bare.restart(0.0, 0)


def test_frequency_follows_temperature():
    cold = plant(temperature_at=lambda t: -40.0)
    hot = plant(temperature_at=lambda t: 125.0)
    assert cold.frequency > hot.frequency
    with pytest.raises(ParameterError):
        plant(temperature_at=lambda t: 150.0)


def test_corner_temperature_keeps_the_corner_table():
    parameters = Parameters.load(CASE)
    p = plant()
    for band in (p.coarse - 1, p.coarse):
        assert p.dco_frequency(band, 100, 25.0) == pytest.approx(
            parameters.bands.frequency(band, 100, 25.0), rel=1e-12)


def test_code_for_a_frequency():
    p = plant()
    band, fine = p.code_for(4.8e9)
    assert p.dco_frequency(band, fine, 25.0) == pytest.approx(4.8e9, abs=0.6 * p.bands.fine_gain(band, fine, 25.0))
    with pytest.raises(ParameterError):
        p.code_for(9e9)
