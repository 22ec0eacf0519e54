# Loop bandwidth of the calibrated operating pair at ss_hot

Bench `model` judges `loop_bandwidth` on the operating pair that each cold start reads back from the register page after its own calibration. In single-bench runs at ss_hot on revisions 3b673be and 9e2605a (schematic parameters, model) the bandwidth ran from 6.38 MHz (250 MHz, band 56, fine code 31) to 9.73 MHz (300 MHz, band 63, fine code 224), so it left the row's 6.4 to 9.6 MHz at both ends, and the bench printed 9.73 MHz. The phase margin was at least 59.3°. Both runs gave the same range. At ff_cold runs of the same revisions gave 6.70 to 9.06 MHz.

## Cause

Three shares add up.

- The operating pair is calibrated to a fixed loop gain per reference cycle, so its bandwidth follows the reference. An exact calibration gives 7.0 MHz at 250 MHz and 8.4 MHz at 300 MHz, which leaves 9 % below and 14 % above for everything else.
- Drift tracking lets the fine code roam from 31 to 224, and the fine gain changes along a band with the square of the frequency. At ss_hot band 56 gives 1.196, 1.286 and 1.354 MHz per LSB at codes 31, 146 (lock) and 224, and band 63 gives 1.745, 1.831 and 2.025 MHz per LSB at codes 31, 95 (lock) and 224, so the gain moves by -7 % to +11 % about the lock code.
- The calibration scatters with the restart delay. At 300 MHz RATIO came out 1.250 to 1.342 over the eight starts of the run on 9e2605a, so kp ranged from 51/2^7 to 55/2^7. The start with the earliest delay (810 ps) set 55/2^7 and gave 8.77 MHz at its lock code, and the one at 967 ps set 51/2^7 and gave 8.14 MHz.

The earliest 300 MHz start at fine code 224 gives the 9.73 MHz.

## Fix

Not built. A bandwidth that does not follow the reference (the operating pair scaled by the reference as well as by the measured gain) would put both references near 7.7 MHz and leave about ±20 % for the roaming and the calibration. The calibration's own spread and the attempts to narrow it are in `doc/failures/logic-calibration-spread.md`.
