# Loop bandwidth of the calibrated operating pair at ss_hot

Bench `model` judges `loop_bandwidth` on the operating pair that each cold start reads back from the register page after its own calibration. In single-bench runs at ss_hot on revisions 3b673be and 9e2605a (schematic parameters, model) the bandwidth ran from 6.38 MHz (250 MHz, band 56, fine code 31) to 9.73 MHz (300 MHz, band 63, fine code 224), so it left the row's 6.4 to 9.6 MHz at both ends, and the bench printed 9.73 MHz. The phase margin was at least 59.3°. Both runs gave the same range. At ff_cold runs of the same revisions gave 6.70 to 9.06 MHz.

## Cause

Three shares add up.

- The operating pair is calibrated to a fixed loop gain per reference cycle, so its bandwidth follows the reference. An exact calibration gives 7.0 MHz at 250 MHz and 8.4 MHz at 300 MHz, which leaves 9 % below and 14 % above for everything else.
- Drift tracking lets the fine code roam from 31 to 224, and the fine gain changes along a band with the square of the frequency. At ss_hot band 56 gives 1.196, 1.286 and 1.354 MHz per LSB at codes 31, 146 (lock) and 224, and band 63 gives 1.745, 1.831 and 2.025 MHz per LSB at codes 31, 95 (lock) and 224, so the gain moves by -7 % to +11 % about the lock code.
- The calibration scatters with the restart delay. At 300 MHz RATIO came out 1.250 to 1.342 over the eight starts of the run on 9e2605a, so kp ranged from 51/2^7 to 55/2^7. The start with the earliest delay (810 ps) set 55/2^7 and gave 8.77 MHz at its lock code, and the one at 967 ps set 51/2^7 and gave 8.14 MHz.

The earliest 300 MHz start at fine code 224 gives the 9.73 MHz.

## Fix

No signal inside the IP gives the reference's absolute frequency, so the first share is removed by configuration. The operating pair is written for the reference after the reset, with kp scaled by 275 MHz over the reference and ki by the square of that ratio (`sievephase.loopgain.operating_pair`: 45/2^7 and 33/2^11 at 250 MHz, 19/2^6 and 23/2^11 at 300 MHz). With an exact calibration the loop then gives 7.86 MHz at 250 MHz and 7.63 MHz at 300 MHz on the nominal loop gain. The sequencer takes the operating pair again at the end of the first acquisition, so the writes can come up to about 500 reference cycles after the release of `rst_n`. The model's cold starts, its temperature ramp and the logic bench's cold starts write the pair, and the datasheet gives the table.

A first run lost the first of the four writes, because the model wrote on the first reference edge after the release, while the register port was still in reset. The writes now wait four cycles, and `sievephase_ctrl_tb` checks that a pair written during the search is in force in operation.

Single-bench runs of bench `model` on revision 6c8aa07 (schematic parameters, model) gave these bandwidths over both references, every restart delay and fine codes 31, lock and 224, with the least phase margin:

| Corner | Bandwidth | Least margin | Drift error |
|---|---|---|---|
| tt | 7.13 to 8.50 MHz | 59.3° | 10.89 ps |
| ss_hot | 6.78 to 8.79 MHz | 59.0° | 18.53 ps |
| ff_cold | 7.22 to 8.40 MHz | 59.6° | 7.21 ps |

Bench `logic` on the same revision gave 7.57 to 8.43 MHz and at least 59.7° in its 14 cold cases, with the calibration's measured loop gain -8.9 % to +1.7 % from the plant's at the lock code. The calibration's scatter itself is unchanged (`doc/failures/logic-calibration-spread.md`).
