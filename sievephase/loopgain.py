"""Loop filter gains from measured block gains"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

MANTISSA_BITS = 6
SHIFT_BITS = 4
MANTISSA_MAX = (1 << MANTISSA_BITS) - 1
SHIFT_MAX = (1 << SHIFT_BITS) - 1

# The TDC code is captured half a reference period after the sampling edge, and
# the fine code leaves the div8 register on the next div8 edge that fb made,
# half a period later again.
CAPTURE_DELAY = 0.5
REGISTER_DELAY = 0.5


class GainError(ValueError):
    pass


@dataclass
class Loop:
    """The sampled loop: plant gain, sampling rate and code delay"""

    dco_gain_hz: float
    tdc_lsb_s: float
    ref_hz: float = 300e6
    divide: int = 16
    delay_cycles: float = CAPTURE_DELAY + REGISTER_DELAY

    def __post_init__(self):
        for name in ("dco_gain_hz", "tdc_lsb_s", "ref_hz", "delay_cycles"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GainError("%s must be a finite number, not %r" % (name, value))
        if self.dco_gain_hz <= 0 or self.tdc_lsb_s <= 0 or self.ref_hz <= 0:
            raise GainError("gains and frequency must be positive")
        if self.delay_cycles < 0:
            raise GainError("delay must not be negative")
        if not isinstance(self.divide, int) or self.divide < 1:
            raise GainError("divide must be a positive integer")

    @property
    def plant_gain(self):
        """TDC LSB of phase change per reference cycle for one fine LSB"""
        return self.dco_gain_hz / (self.divide * self.ref_hz ** 2 * self.tdc_lsb_s)

    def open_loop(self, kp, ki, freq_hz):
        """Open-loop gain at the given frequencies.

        A code change made delay_cycles after a sampling edge acts on the
        following edges in proportion to the time it is in force, which is the
        modified z-transform of the DCO's phase integration.
        """
        z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / self.ref_hz)
        whole = math.floor(self.delay_cycles)
        part = self.delay_cycles - whole
        plant = self.plant_gain * z ** (-whole) * ((1 - part) / z + part / z ** 2) / (1 - 1 / z)
        controller = kp + ki / (1 - 1 / z)
        return controller * plant

    def closed_loop(self, kp, ki, freq_hz):
        gain = self.open_loop(kp, ki, freq_hz)
        return gain / (1 + gain)


@dataclass
class Response:
    bandwidth_hz: float
    margin_deg: float
    crossover_hz: float
    peaking_db: float


@dataclass
class Gains:
    kp_mant: int
    kp_shift: int
    ki_mant: int
    ki_shift: int
    response: Response

    @property
    def kp(self):
        return self.kp_mant * 2.0 ** -self.kp_shift

    @property
    def ki(self):
        return self.ki_mant * 2.0 ** -self.ki_shift


def _bisect(func, low, high, count=40):
    f_low = func(low)
    f_high = func(high)
    if f_low == 0:
        return low
    if np.sign(f_low) == np.sign(f_high):
        raise GainError("no root between %.4g and %.4g" % (low, high))
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = func(middle)
        if np.sign(f_middle) == np.sign(f_low):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def response(loop, kp, ki):
    """Closed-loop -3 dB bandwidth, phase margin, crossover and peaking"""
    if not (kp > 0 and ki >= 0 and math.isfinite(kp) and math.isfinite(ki)):
        raise GainError("kp must be positive and ki not negative")
    nyquist = loop.ref_hz / 2
    grid = np.geomspace(loop.ref_hz * 1e-7, nyquist * 0.999, 1500)

    # find the crossover and the margin
    magnitude = np.abs(loop.open_loop(kp, ki, grid))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise GainError("the open loop does not cross unity below Nyquist")
    index = above[-1]
    crossover = _bisect(lambda f: abs(loop.open_loop(kp, ki, f)) - 1, grid[index], grid[index + 1])
    phase = np.unwrap(np.angle(loop.open_loop(kp, ki, np.append(grid[: index + 1], crossover))))
    # start from the double integrator's -180 degrees at low frequency
    turns = np.round((phase[0] + np.pi) / (2 * np.pi))
    margin = math.degrees(phase[-1] - 2 * np.pi * turns + np.pi)

    # find the -3 dB point of the closed loop
    closed = np.abs(loop.closed_loop(kp, ki, grid))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise GainError("the closed loop stays above -3 dB up to Nyquist")
    first = below[0]
    bandwidth = _bisect(lambda f: abs(loop.closed_loop(kp, ki, f)) - 1 / math.sqrt(2),
                        grid[first - 1], grid[first])
    peaking = 20 * math.log10(closed[:first].max()) if first > 0 else 0.0
    return Response(bandwidth_hz=bandwidth, margin_deg=margin, crossover_hz=crossover,
                    peaking_db=peaking)


def quantise(value):
    """Nearest mantissa and shift, mantissa kept as large as the shift range allows"""
    if not (math.isfinite(value) and value > 0):
        raise GainError("a gain must be positive, not %r" % value)
    best = None
    for shift in range(SHIFT_MAX + 1):
        mant = round(value * 2 ** shift)
        if 1 <= mant <= MANTISSA_MAX:
            error = abs(mant * 2.0 ** -shift - value)
            if best is None or error < best[0]:
                best = (error, mant, shift)
    if best is None:
        raise GainError("gain %.4g is outside the register range" % value)
    return best[1], best[2]


# Operating pair at reset, set for a loop of about 7.7 MHz at the centre of the reference range
OPERATING_PAIR = (41, 7, 55, 12)
OPERATING_REF_HZ = 275e6
REF_LOW_HZ = 250e6
REF_HIGH_HZ = 300e6


def operating_pair(ref_hz):
    """Operating pair to write before calibration for a reference, as mantissas and shifts.

    The calibration holds the loop gain per reference cycle, so the bandwidth
    follows the reference. Scaling kp by 275 MHz over the reference and ki by
    its square holds the bandwidth and the margin over the range.
    """
    if not (isinstance(ref_hz, (int, float)) and math.isfinite(ref_hz)):
        raise GainError("reference must be a finite number, not %r" % (ref_hz,))
    if not REF_LOW_HZ <= ref_hz <= REF_HIGH_HZ:
        raise GainError("reference %.4g Hz is outside %.0f to %.0f MHz"
                        % (ref_hz, REF_LOW_HZ / 1e6, REF_HIGH_HZ / 1e6))
    kp_mant, kp_shift, ki_mant, ki_shift = OPERATING_PAIR
    scale = OPERATING_REF_HZ / ref_hz
    return (quantise(kp_mant * 2.0 ** -kp_shift * scale)
            + quantise(ki_mant * 2.0 ** -ki_shift * scale ** 2))


def design(loop, bandwidth_hz=8e6, margin_deg=55.0, target_margin_deg=60.0):
    """Register gains for the bandwidth, with the margin aimed at target_margin_deg.

    For a ratio ki/kp the proportional gain is scaled until the closed loop has
    the bandwidth; the ratio is then searched until the margin is the target.
    """
    if not (math.isfinite(bandwidth_hz) and 0 < bandwidth_hz < loop.ref_hz / 4):
        raise GainError("bandwidth %.4g Hz is outside the sampled loop's reach" % bandwidth_hz)
    if not (0 < margin_deg <= target_margin_deg < 90):
        raise GainError("margins must satisfy 0 < minimum <= target < 90")

    def kp_for(ratio):
        return _bisect(lambda kp: response(loop, kp, kp * ratio).bandwidth_hz - bandwidth_hz,
                       0.01 / loop.plant_gain, 1.0 / loop.plant_gain)

    def margin_for(ratio):
        kp = kp_for(ratio)
        return response(loop, kp, kp * ratio).margin_deg - target_margin_deg

    ratio = _bisect(margin_for, 1e-4, 0.5, count=30)
    kp = kp_for(ratio)
    kp_mant, kp_shift = quantise(kp)
    ki_mant, ki_shift = quantise(kp * ratio)
    gains = Gains(kp_mant, kp_shift, ki_mant, ki_shift, None)
    gains.response = response(loop, gains.kp, gains.ki)
    if gains.response.margin_deg < margin_deg:
        raise GainError("quantised gains leave %.1f deg of margin, below %.1f"
                        % (gains.response.margin_deg, margin_deg))
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop filter register gains")
    parser.add_argument("--dco-gain", type=float, required=True, help="Hz per fine LSB")
    parser.add_argument("--tdc-lsb", type=float, required=True, help="seconds per TDC LSB")
    parser.add_argument("--ref", type=float, default=300e6, help="reference frequency, Hz")
    parser.add_argument("--divide", type=int, default=16)
    parser.add_argument("--bandwidth", type=float, default=8e6, help="Hz")
    parser.add_argument("--margin", type=float, default=55.0, help="least phase margin, deg")
    args = parser.parse_args(argv)
    try:
        loop = Loop(args.dco_gain, args.tdc_lsb, args.ref, args.divide)
        gains = design(loop, args.bandwidth, args.margin)
    except GainError as exc:
        print("loopgain: %s" % exc, file=sys.stderr)
        return 1
    result = gains.response
    print("plant gain %.5f TDC LSB per cycle per fine LSB" % loop.plant_gain)
    print("kp = %d * 2^-%d = %.6g" % (gains.kp_mant, gains.kp_shift, gains.kp))
    print("ki = %d * 2^-%d = %.6g" % (gains.ki_mant, gains.ki_shift, gains.ki))
    print("bandwidth %.3f MHz, phase margin %.1f deg, crossover %.3f MHz, peaking %.2f dB"
          % (result.bandwidth_hz / 1e6, result.margin_deg, result.crossover_hz / 1e6,
             result.peaking_db))
    return 0


if __name__ == "__main__":
    sys.exit(main())
