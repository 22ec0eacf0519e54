# Phase-domain model

## Controller harness and the logic bench

The whole controller, `rtl/sievephase_ctrl.sv` as shipped, runs in Icarus through cocotb, and the NumPy plant of `model/plant.py` closes its loops. No second implementation of the logic exists in Python. `model/controller.py` holds the ports class `ControllerPorts`, the plant `ControllerPlant` and the `Driver` that runs inside the simulator, and `model/controller_cases.py` is the cocotb test module that runs the cases of a job.

The driver puts every edge at the plant's time. Each ref edge is followed 20 ps later by a settle point, where the outputs are sampled into the per-cycle trace, ref falls and the register port takes its next address or write. Each div8 edge moves the plant by eight DCO cycles at the present codes, every other one is an fb edge with its TDC code, and the codes read 20 ps after a div8 edge act on the DCO from then on. The divider runs only while `dco_en` is high and `div_rst` low. When the divider is released on a ref edge, the first fb edge follows that edge by a delay from the plant's restart spread, and the case gives the index of the delay for each restart in turn. While the divider is held, the codes set the DCO frequency at once and no edge runs. The driver reads `dco_en` and `div_rst` at each settle point of ref, so after an asynchronous reset the divider stops up to one reference period late. The div8 edges run at the DCO frequency over 8 through the band search, so the controller counts them as it would count the divider.

A case is a list of steps, each run in order:

| Step | What it does |
|---|---|
| `reset` | holds `rst_n` low for a number of ref cycles and releases it a quarter period after a ref edge |
| `run` | runs ref cycles, and can stop a number of cycles after an output reads high |
| `write`, `read` | a register write through the port on ref, or a read one cycle after its address |
| `hit` | moves every later fb edge by a time, as a phase hit |
| `glitch` | puts spurious div8 pulses halfway between div8 edges |
| `dcd` | sets `dcd_flag` |
| `ramp` | sets the plant's temperature over time, linear between points |
| `probe` | reads an inner signal for a figure that the ports do not show (the learned steps, the self-test count) |

`run_cases(cases, workdir)` builds the logic with `-g2012`, runs the cases in one Icarus session and returns one record each: the trace per ref cycle (`TRACE`), the fb edges with their phase error and TDC code, the releases of `rst_n`, the divider restarts with their delays, and the reads and probes. A missing, garbled or short results file raises `HarnessError`. The measurements `lock_time`, `lock_order`, `states`, `peak_error`, `rises` and `longest_saturation` work on a record and are tested in `tests/test_model_controller.py`.

The band search needs all 64 bands. `plant_description` fills the bands that were not run on transistors from a straight line of the period over the band number at each fine end, fitted to the bands that were, and names them. The measured bands keep their own figures.

### Cold start and temperature ramp

The model bench calls two functions once its parameters are measured, and only when the restart spread and the drift-switch hits are among them.

| Function | Returns | Bench figures |
|---|---|---|
| `model.coldstart.cold_start(parameters, ref_hz, workdir)` | `ColdStart`, with the lock time of a cold start at each delay of the restart spread, all restarts of a run at the same delay, and `worst_s` | `lock_time_us`, the worst of 250 and 300 MHz |
| `model.drift.temperature_ramp(parameters, workdir, ref_hz=300e6)` | `Ramp`, with the peak phase error and the lol rises from the first lock on, the band moves and the fine-code range | `drift_error_ps`, `drift_lol_flags` |

The ramp locks at 4.8 GHz (300 MHz) and -40 °C, ramps the plant to 125 °C in 1 ms with drift tracking on, and runs 200 cycles more. The plant takes each band's frequency at the corner and scales it by the nearest band of the temperature table, and adds the measured drift-switch hit to the edges after each band switch. A start that never locks gives the run's length (6.4 µs at 250 MHz) as its lock time, which fails the row.

On the generated plants of `tests/cases/controller_plants.json`, direct calls of both functions gave these model figures (16 restart delays at each reference, ramp at 300 MHz):

| Plant | Worst cold start at 250 MHz | at 300 MHz | Ramp peak error | lol rises | Band moves | CPU, cold starts and ramp |
|---|---|---|---|---|---|---|
| tt | 3.34 µs | 2.81 µs | 18.7 ps | 0 | 5 up | 13 s, 111 s |
| slow | 3.51 µs | failed at the 250 ps delay (5.33 µs printed) | 18.5 ps | 0 | 7 up | 15 s, 116 s |
| fast | 3.43 µs | 2.75 µs | 30.0 ps | 1 | 2 up | 12 s, 127 s |

At the slow plant's latest restart delay the acquisition ran past its deadline, which raised `cal_fail` and skipped the calibration and learning (see `doc/failures/logic-acquisition-deadline.md`).

The ramp's peak errors come at the band switches. Away from them the error stays within 3 ps. Drift tracking shifts the integrator by the step that the last switch settled to, and the generated bands alternate their step by ±5 %, so a switch onward in the same direction can miss by up to 10 % of a band step. At the fast plant's fine LSB of 1.88 MHz, the second upward switch (band 44 to 45, 49.4 fine LSB, shifted by the 54.6 of bands 43 to 44) left about 5 fine LSB (10 MHz), which held the TDC at its span end for more than 8 cycles and raised `lol`. A trial with the doubled proportional gain at a span end kept on in operation (not in the shipped logic) kept lock on the same plant, with 24.5 ps of peak error. On the tt plant a miss of 5.6 fine LSB (6.7 MHz) gave 18.7 ps, so the drift row holds only while neighbouring band steps differ by less than about 7 MHz. How far the measured DCO stays inside that depends on how much its band steps differ from band to band.

### Logic bench

`benches/logic.py` is the command bench `logic`. It runs the reset test `tests/rtl/reset_tb.sv` in Icarus and prints `reset_unknowns`, then runs each case below in its own Icarus session around the generated plants, each with its own restart delays drawn with a fixed seed. It prints a pass or fail line with the figures of each case, then `failures`, `cases`, `cal_fail_flagged` (1 only when the `cal_fail` case passed), `cold_lock_us` and `cpu_min`.

| Plant | TDC LSB | Fine LSB near 4.8 GHz | Range at its corner | Corner |
|---|---|---|---|---|
| tt | 3.94 ps | 1.20 MHz | 3.06 to 7.70 GHz | 25 °C |
| slow | 4.80 ps | 0.92 MHz (0.64 MHz at 4.0 GHz) | 2.78 to 5.05 GHz | 125 °C |
| fast | 3.07 ps | 1.88 MHz | 2.50 to 8.90 GHz | -40 °C |

The plants are generated by `tests/cases/make_controller_plants.py` from round figures in the spread of the schematic benches. They are not measurements.

| Case | Plant, reference | Passes when |
|---|---|---|
| `cold_tt_250` to `cold_fast_300` | each plant at 250 and 300 MHz, restart delays drawn | `lock` rises within 4.0 µs of the release, only in OPERATE after calibration, learning and the return, and stays high, with no `lol` or `cal_fail` |
| `cold_tt_250_late` to `cold_fast_300_late` | the same, every restart at the latest delay of the spread | as above |
| `cal_fail` | slow, 6 % above its top band | `cal_fail` rises, band 32, fine code 128 and `dco_en` high at the end, `lock` low throughout |
| `drift_tt`, `drift_slow`, `drift_fast` | each plant at 300 MHz, from 25 °C up and then down at 165 °C/ms, far enough to move the fine code 140 codes up and 200 down (within -40 to 125 °C) | bands move up and down, no `lol`, `lock` kept, peak error within 20 ps |
| `end_band` | slow at 85 °C, fine 150 of band 63 | lock in band 63 within 4 µs, the upward step left at BAND_STEP and the downward one learned, band held at 63 as the fine code passes 224, STATUS bit 1 set, `lock` kept |
| `reset_in_operation` | tt, 300 MHz | reset values while `rst_n` is low, relock within 4 µs in the right order |
| `loss_of_lock` | fast, 250 MHz, 1.5 ns phase hit | TDC at a span end for more than 8 cycles, `lol` rises, stays high through the relock until CONTROL bit 3 clears it |
| `self_test_pass`, `self_test_dcd`, `self_test_count` | tt | count 512 ± 1 passes; `dcd_flag` high for 10 cycles fails; two spurious div8 pulses (514) fail |
| `register_refusal` | tt, 300 MHz | ten writes to read-only addresses or out of range leave every register, REFUSALS counts ten, and a legal write then reads back |

The register map uses all 16 addresses, so the read-only ones stand for an unused address.

In the last run of `signoff sim signoff/sievephase.toml logic` 22 of the 23 cases passed, with `reset_unknowns = 0`, `cal_fail_flagged = 1` and `failures = 1`. The case that failed is `cold_slow_300_late`, whose acquisition ran past its deadline and raised `cal_fail` (see `doc/failures/logic-acquisition-deadline.md`), so `cold_lock_us` was not printed. The bench took 7.1 minutes of CPU, nearly all of it in the three drift cases (about a million reference cycles). signoff did not take the figures of that run, because the bench reads no netlist (see the open rows in `signoff/pending`).

The fault `tests/faults/logic_slip.patch` turns drift tracking the wrong way. On a patched copy the bench printed `failures = 4`: besides `cold_slow_300_late`, each drift case moved the band down three or four times as the fine code rose, raised `lol` and lost the phase by half a reference period.
