import numpy as np
import pytest

from model import harness, timedomain
from model.harness import HarnessError, LoopCosimPorts
from sievephase import loopgain
from sievephase.cosim import Settings
from stand_ins import Handle

LSB = 4e-12
GAIN = 1.1e6
REF = 300e6


def test_step_response_of_the_shipped_logic(tmp_path):
    print("running a 20 ps phase step through loop_cosim in Icarus")
    gains = loopgain.design(loopgain.Loop(GAIN, LSB, REF))
    result = timedomain.step_response(GAIN, LSB, 0.0, gains, 20e-12, REF, tmp_path, cycles=100)
    errors = result["error_s"]
    assert errors[0] == pytest.approx(20e-12, abs=1e-15)
    assert result["code"][0] == 13
    # fb lags, so the fine code rises and the error falls towards the centre code
    assert np.max(result["fine"][:10]) > timedomain.PRESET_FINE
    assert np.all(np.abs(errors[60:]) < 2 * LSB)
    assert result["lock"][-1] == 1


def test_negative_step_lowers_the_fine_code(tmp_path):
    gains = loopgain.design(loopgain.Loop(GAIN, LSB, REF))
    result = timedomain.step_response(GAIN, LSB, 0.0, gains, -20e-12, REF, tmp_path, cycles=30)
    assert result["code"][0] == 3
    assert np.min(result["fine"][:10]) < timedomain.PRESET_FINE


def test_single_band_gives_the_asked_frequency_and_gain():
    table = timedomain.single_band(4.8e9, 1.1e6)
    band = timedomain.PRESET_BAND
    assert table.frequency(band, 128, 25.0) == pytest.approx(4.8e9, rel=1e-12)
    assert table.fine_gain(band, 128, 25.0) == pytest.approx(1.1e6, rel=1e-9)


def test_input_vector_order():
    settings = Settings(1, 2, 3, 4, 5, 6, 7)
    ports = LoopCosimPorts(settings)
    value = ports.vector({"ref": 1, "fb": 0, "div8": 0, "rst_n": 0, "tdc": 0})
    assert value >> 61 == 1
    value = ports.vector({"ref": 0, "fb": 0, "div8": 0, "rst_n": 0, "tdc": 0x00FF})
    assert (value >> 42) & 0xFFFF == 0x00FF
    assert value & 0xFF == 7
    with pytest.raises(HarnessError):
        LoopCosimPorts((1, 2))


def test_port_value_reads_bits_and_refuses_unknown_ones():
    print("bit strings 0101, x, z and empty")
    assert harness.port_value(Handle("0101"), "dout") == 5
    assert harness.port_value(Handle("1" * 40), "dout") == (1 << 40) - 1
    for bits in ("01x1", "z", ""):
        with pytest.raises(HarnessError):
            harness.port_value(Handle(bits), "dout")


def test_loop_ports_write_only_a_changed_vector():
    print("the same vector twice, then a new one, on stand-in handles")

    class Dut:
        din_high = Handle()
        din_low = Handle()
        dout = Handle("10" + "000011" + "00001111")

    ports = LoopCosimPorts(Settings(1, 2, 3, 4, 5, 6, 7))
    dut = Dut()
    signals = {"ref": 1, "fb": 0, "div8": 0, "rst_n": 0, "tdc": 0x00FF}
    ports.drive(dut, signals)
    ports.drive(dut, signals)
    assert len(dut.din_high.writes) == 1 and len(dut.din_low.writes) == 1
    value = ports.vector(signals)
    assert dut.din_high.writes[0] == value >> 31
    assert dut.din_low.writes[0] == value & ((1 << 31) - 1)
    signals["ref"] = 0
    ports.drive(dut, signals)
    assert len(dut.din_high.writes) == 2
    assert ports.read(dut) == {"lock": 1, "lol": 0, "coarse": 3, "fine": 15}
