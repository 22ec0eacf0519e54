# Acquisition past its deadline at the latest restart delay

The cold start of the model over the restart spread, and the logic bench's case `cold_slow_300_late`, close the loop on the slow plant at 300 MHz with the divider's first fb edge 250 ps after its ref edge, the latest delay of a spread over one DCO period. The plant's loop gain is 0.13, 0.4 of the nominal 0.332 that the reset gains assume. On those gains the pull-in overshoots: the error runs from 296 ps through zero to beyond -140 ps, and the TDC code does not stay within ±2 of its centre for 8 cycles before the acquisition's deadline of 160 cycles. The sequencer then raises `cal_fail`, skips the calibration and the learning, and raises `lock` 2.50 µs after the release on the uncalibrated gains. The earliest delay (55 ps) acquired in 97 cycles. This is not mended. The acquisition needs a faster pull-in on a low loop gain, a later deadline that the 4 µs budget can carry, or a restart whose first edge is placed nearer its ref edge.
