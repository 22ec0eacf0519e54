# Acquisition past its deadline at the latest restart delay

The cold start of the model over the restart spread, and the logic bench's case `cold_slow_300_late`, close the loop on the slow plant at 300 MHz with the divider's first fb edge 250 ps after its ref edge, the latest delay of a spread over one DCO period. The plant's loop gain is 0.13, 0.4 of the nominal 0.332 that the reset gains assume. On those gains the pull-in overshot: the error ran from 296 ps through zero to -234 ps, and the TDC code did not stay within ±2 of its centre for 8 cycles before the acquisition's deadline of 160 cycles. The sequencer then raised `cal_fail`, skipped the calibration and the learning, and raised `lock` 2.50 µs after the release on the uncalibrated gains.

The cause is the slew of the integrator while the code is saturated. The search left the fine code about 16 LSB (15 MHz) above the lock code, and the saturated error of 8 moved the integrator by only 0.29 LSB a cycle. The phase crossed the whole span in three cycles with the integrator still 20 LSB high, and the doubled proportional gain alone (9 LSB) could not hold it, so the phase ran on to the far span end and the integrator needed some 80 cycles more to come back.

The filter now also raises the integral gain, by four, while the code sits at a span end with the raised gains on (closing, learning and relock). Inside the span the loop is back on its linear gains. In the logic bench's cold starts (direct runs of the 12 cold cases on the shipped logic) `cold_slow_300_late` locked after calibration and learning 2.97 µs after the release with no `cal_fail`, and `cold_slow_250_late` took the longest of the 12 with 3.49 µs. Over the 35 cold starts of `sievephase_ctrl_tb` (loop gains of 0.33x to 1.9x the nominal) the acquisition took 26 to 96 cycles, and every start locked within 3.48 µs. Seven of those starts, and `cold_slow_250_late` (872 cycles) and `cold_slow_300_late` (890 cycles), still miss the 868-cycle budget by up to 22 cycles, while all meet the 4 µs limit.
