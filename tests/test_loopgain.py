import math

import pytest

from sievephase import loopgain
from sievephase.loopgain import GainError, Loop

REF = 300e6
LSB = 4.2e-12
# a DCO gain that makes the plant exactly one TDC LSB per cycle per fine LSB
UNIT_GAIN = 16 * REF ** 2 * LSB


def test_plant_gain_by_hand():
    # 2 MHz / (16 * (300 MHz)^2 * 4.2 ps) = 2e6 / 6.048e6
    assert Loop(2e6, LSB).plant_gain == pytest.approx(0.3306878, rel=1e-6)


def test_open_loop_at_nyquist_by_hand():
    # z = -1: plant Kd z^-2 / (1 - z^-1) = Kd / 2, filter kp + ki / 2
    loop = Loop(2e6, LSB)
    value = loop.open_loop(0.5, 0.25, REF / 2)
    assert value.real == pytest.approx(0.3306878 / 2 * 0.625, rel=1e-6)
    assert abs(value.imag) < 1e-9


def test_proportional_loop_without_delay_by_hand():
    # L = K / (z - 1), K = 0.5: crossover at 2 asin(K/2), margin 90 - theta/2,
    # and the -3 dB point where cos(theta) = (1 + a^2 - 2K^2) / 2a with a = 1 - K
    loop = Loop(UNIT_GAIN, LSB, delay_cycles=0.0)
    result = loopgain.response(loop, 0.5, 0.0)
    theta = 2 * math.asin(0.25)
    assert result.crossover_hz == pytest.approx(theta / (2 * math.pi) * REF, rel=1e-4)
    assert result.margin_deg == pytest.approx(90 - math.degrees(theta) / 2, abs=0.01)
    assert result.bandwidth_hz == pytest.approx(math.acos(0.75) / (2 * math.pi) * REF, rel=1e-4)


def test_quantise():
    assert loopgain.quantise(39 / 128) == (39, 7)
    assert loopgain.quantise(63.0) == (63, 0)
    mant, shift = loopgain.quantise(0.0129)
    assert mant * 2.0 ** -shift == pytest.approx(0.0129, rel=1 / 64)
    for bad in (0.0, -0.1, 64.0, 2.0 ** -17, float("nan")):
        with pytest.raises(GainError):
            loopgain.quantise(bad)


def test_design_meets_bandwidth_and_margin():
    print("designing for 2 MHz per LSB and 4.2 ps")
    gains = loopgain.design(Loop(2e6, LSB))
    assert (gains.kp_mant, gains.kp_shift, gains.ki_mant, gains.ki_shift) == (39, 7, 53, 12)
    assert gains.response.bandwidth_hz == pytest.approx(8e6, rel=0.02)
    assert gains.response.margin_deg >= 55


def test_doubled_gain_moves_bandwidth_the_right_way():
    kp, ki = 39 / 128, 53 / 4096
    base = loopgain.response(Loop(2e6, LSB), kp, ki)
    faster = loopgain.response(Loop(4e6, LSB), kp, ki)
    coarser = loopgain.response(Loop(2e6, 2 * LSB), kp, ki)
    assert faster.bandwidth_hz > 1.5 * base.bandwidth_hz
    assert coarser.bandwidth_hz < base.bandwidth_hz / 1.5
    print("redesigning at twice the gain")
    redesigned = loopgain.design(Loop(4e6, LSB))
    assert redesigned.kp == pytest.approx(kp / 2, rel=0.05)


def test_more_delay_costs_margin():
    kp, ki = 39 / 128, 53 / 4096
    short = loopgain.response(Loop(2e6, LSB, delay_cycles=0.5), kp, ki)
    long = loopgain.response(Loop(2e6, LSB, delay_cycles=1.5), kp, ki)
    assert short.margin_deg > long.margin_deg + 3


@pytest.mark.parametrize("args", [(-2e6, LSB), (2e6, 0.0), (float("nan"), LSB),
                                  ("2e6", LSB), (2e6, LSB, -1.0)])
def test_garbled_loop_fails(args):
    with pytest.raises(GainError):
        Loop(*args)


def test_unreachable_bandwidth_fails():
    with pytest.raises(GainError):
        loopgain.design(Loop(2e6, LSB), bandwidth_hz=100e6)


def test_command_line(capsys):
    assert loopgain.main(["--dco-gain", "2e6", "--tdc-lsb", "4.2e-12"]) == 0
    out = capsys.readouterr().out
    assert "kp = 39 * 2^-7" in out and "bandwidth 8.0" in out
    assert loopgain.main(["--dco-gain=-2e6", "--tdc-lsb", "4.2e-12"]) == 1
    with pytest.raises(SystemExit):
        loopgain.main(["--dco-gain", "fast", "--tdc-lsb", "4.2e-12"])


def test_operating_pair_at_the_centre_is_the_reset_pair():
    assert loopgain.operating_pair(275e6) == loopgain.OPERATING_PAIR


def test_operating_pair_scales_kp_and_ki_by_hand():
    # 41/2^7 * 275/250 = 0.35234 -> 45/2^7, 55/2^12 * 1.21 = 0.016248 -> 33/2^11
    assert loopgain.operating_pair(250e6) == (45, 7, 33, 11)
    # 41/2^7 * 275/300 = 0.29362 -> 19/2^6, 55/2^12 * 0.84028 = 0.011283 -> 23/2^11
    assert loopgain.operating_pair(300e6) == (19, 6, 23, 11)


def test_operating_pair_holds_the_bandwidth_over_the_reference():
    def bandwidth(ref, pair):
        # a plant of 85/256 TDC LSB per cycle per fine LSB at this reference
        loop = Loop(85 / 256 * 16 * ref ** 2 * LSB, LSB, ref_hz=ref)
        kp_mant, kp_shift, ki_mant, ki_shift = pair
        return loopgain.response(loop, kp_mant / 2 ** kp_shift, ki_mant / 2 ** ki_shift).bandwidth_hz

    fixed = [bandwidth(ref, loopgain.OPERATING_PAIR) for ref in (250e6, 300e6)]
    scaled = [bandwidth(ref, loopgain.operating_pair(ref)) for ref in (250e6, 300e6)]
    assert fixed[1] / fixed[0] == pytest.approx(1.2, rel=0.03)
    assert scaled[1] / scaled[0] == pytest.approx(0.97, abs=0.04)
    assert 7.2e6 < min(scaled) and max(scaled) < 8.2e6


def test_operating_pair_outside_the_reference_range_fails():
    for ref in (249e6, 301e6, float("nan"), "300e6", None):
        with pytest.raises(GainError):
            loopgain.operating_pair(ref)
