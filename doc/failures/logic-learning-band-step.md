# Learning from the nominal band step, and the pull-in after a restart

BAND_STEP reset to 56 fine codes, while the DCO as built steps 82 to 88 codes a band. A learning relock that starts 26 codes from the neighbour's code misses its 96-cycle deadline and raises `cal_fail`, and an earlier run of bench `model` put the failed cold starts at tt and ff_cold down to that. The tt temperature ramp started from such a start and lost lock at its first band switch, which used the nominal step.

A reset value of 82 alone made one start of `sievephase_ctrl_tb` raise `cal_fail`, because the lower neighbour's shifted code lay past the top of the array and its relock could not settle. BAND_STEP now resets to 85, the middle of the measured steps. The learning skips a neighbour whose shifted code would fall below 8 or above 247, keeps BAND_STEP as its step and leaves `cal_fail` low (`rtl/README.md`, Start-up sequence). The guard of 8 codes covers the spread of the true step around 85.

With that change every cold start of bench `model` at tt still failed, in the acquisition, which ends before the learning. The revision before it fails there too on the parameters that bench `model` measures on the present circuits. The restart puts the first fb edge 0.79 to 0.97 ns after the ref edge at tt and 0.87 to 1.06 ns at ff_cold, about 15 times the TDC span. While the code sat at the span end, the quadrupled integral gain wound the integrator up by 50 to 110 codes, the phase swung 0.4 to 1.5 ns past the span, and the acquisition ran past its deadline of 160 cycles. With the deadline lifted to 600 cycles as a probe, the acquisition took 166 to 243 cycles at tt and 287 to 439 cycles at ff_cold, where the worst start locked 4.87 µs after the release.

The attempts below were direct runs of `model.coldstart.cold_start` on the parameter sets that bench `model` measured at tt and ff_cold, with the eight restart delays at 250 and 300 MHz each.

| Attempt | tt, worst lock | ff_cold, worst lock |
|---|---|---|
| Integrator back to its value at the closing when the code first leaves the span end | 3.46 µs, acquisition 55 to 98 cycles | two starts at 250 MHz past the deadline |
| Also, at the end of every later run, the middle of the integrator's ramp plus the raised proportional part | 3.54 µs | two starts at 250 MHz past the deadline |
| The first attempt with an eightfold integral gain while the pull-in slews | 3.43 µs | two starts at 250 MHz past the deadline |
| The same with an acquisition deadline of 256 cycles | 3.43 µs | 3.85 µs, acquisition 57 to 189 cycles |

The middle of the ramp is the lock value when the phase leaves and returns to the span over a run that is long against the loop's delay. It did not shorten the two slow starts at ff_cold enough, and on short runs at high loop gain it set the integrator wrongly, so that one start of `sievephase_ctrl_tb` missed its deadline. It was dropped. The two slow starts at ff_cold come from a search residual of about 30 codes there (9.6 MHz at a fine LSB of 0.32 MHz). After the return to the closing value that residual drives a second run, and the uncalibrated loop gain of 0.1 settles it slowly.

The logic now uses the last form of the table. The closing command after a restart arms a pull-in in the filter, which raises the integral gain eightfold while the code stays at its first span end and returns the integrator to its closing value when the code leaves that end. The acquisition deadline is 256 cycles.

In single runs of bench `model` on this revision (schematic parameters, model figures) the figures were:

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| `lock_time_us` | 3.431 | 3.379 | 3.847 | at most 4.0 |
| `drift_error_ps` | 9.36 | 14.80 | 6.58 | at most 20 |
| `drift_lol_flags` | 0 | 0 | 0 | 0 |

Every cold start locked after calibration and learning with no `cal_fail`, and the ramps moved four bands up at tt and ss_hot and five at ff_cold without `lol`. At ss_hot, where both rows were met before, the cold start went from 3.999 to 3.379 µs and the ramp from 15.1 to 14.8 ps. The ff_cold cold start keeps 0.15 µs of margin to the row. Its two latest restart delays at 250 MHz take 3.85 µs, against 3.33 to 3.52 µs for the others, because the search residual of about 30 codes there drives a second saturated run after the pull-in.
