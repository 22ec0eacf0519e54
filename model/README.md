# Phase-domain model

The model predicts what the transistor loop cannot show in ngspice: its bandwidth and margin over the output range, its random jitter, its locked limit cycle, and (in later work) its cold start and its drift through a temperature ramp. Every parameter comes from transistor runs that the bench `model` makes at the same corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and nothing is typed in from an earlier run. The controller in every time-domain run is the shipped RTL in Icarus, driven through cocotb, with the analog blocks as a NumPy plant around it.

You run it at one corner with

```
signoff sim signoff/sievephase.toml model --corner tt
```

and keep the tt phase-noise plot for the docs with `make model-plots`. The run folder (`build/signoff/sievephase.sim.model/spec/model/CORNER`) holds `parameters.json`, the decks and logs, `phase_noise.png` and the Icarus run in `model_cosim/`.

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices are silent in a transient, so the DCO noise is put together from a simulated sensitivity and the devices' small-signal noise, as below.

## Parameters

| Quantity | Symbol | Run that gives it |
|---|---|---|
| Code near 4.0 and 4.8 GHz, fine gain there | K_dco | `dco.nearest_code` (three short DCO runs each, after one `dco.code_span` run that both share), or `ringnoise.slow_end_code` where a window does not settle (ff_cold) |
| Band table at the corner, both fine ends | f_low(b), f_high(b) | one DCO run over the bands near 4.0 GHz and eight bands either side of the 4.8 GHz band |
| Band table near 4.8 GHz at -40, 0, 40, 85 and 125 °C | f_T(b, T) | five DCO runs, each with its own `.temp` after the header |
| TDC LSB, span and centre (middle of code 8) | LSB, c_0 | `tdc.measure_windows`: the coarse grid of `tdc.measure_lsb`, its fine grid only within 6 ps of the transitions into codes 1, 8, 9 and 16, and the centre sweep's 1 ps grid, each in two passes (every other point, then the points between those that bracket a transition used) |
| Drift-switch hit, up from fine 224 and down from fine 31 of the lock band (or of its neighbour where the lock band ends the table) | t_hit | `dco.switch_hit` over 15 ns after the switch, with the fine step that keeps the frequency |
| Divider restart delays | t_rst | `divider.retimed_spread`, 8 points 1/8 of a DCO period apart, at the 4.8 GHz code found above, in one transient |
| Impulse sensitivity of a ring node | h(x) = dt/dq | one ring transient with 24 kicks of 1 fC into node r0 |
| Drain current noise into a ring node | S_w(x), K_d(x) | `.noise` of the stage at 16 bias points of the cycle |

The five temperature runs are checked as they run: ngspice must report each analysis at the deck's own temperature, and the lock band must move by at least 1 % from -40 to 125 °C, or the bench stops. Within a band the period is taken as linear in the fine code, so that f = 1 / (1/f_low - (1/f_low - 1/f_high) c/255). Away from the corner's temperature each band is scaled by the share by which the nearest band of the temperature runs moved, f(b, c, T) = f(b, c) f_T(b', c, T) / f_T(b', c, T_corner).

The eight divider releases lie 1/8 of a DCO period apart from the start of a period, so they sample the whole period evenly. `divider.retimed_spread` needs no held run to find the ph0 edges: in its deck XSPICE flops raise rst on a ph0 edge plus each release's own share of the period and release it 2 ns later, and the bench fails when the measured phases leave a gap wider than 1.5/8 of a period. The restart delay falls by one period across the period and jumps back at its end, so the measured delays span 7/8 of a period (about 180 ps at 4.8 GHz) and any other release lies within 1/8 of a period (26 ps) of a measured delay. The cold starts run every measured delay, since they take only seconds of CPU.

Each transition that the TDC figures use still falls between neighbouring points of the grid that `tdc.measure_lsb` sweeps, so the LSB, span and centre came out the same to the printed digit at tt. At ff_cold the centre moved from -2.63 to -3.13 ps, one step of the 1 ps grid at one edge of code 8, which is the sweep's resolution; a single sweep of the same grid gave -3.13 ps too, as does bench `tdc`. The drift-switch hit grows slowly after the switch while the ring's start-up creep dies away, and over 15 ns it lay within 0.04 ps of its 30 ns value at tt and ff_cold, less than the 0.06 ps between trap and gear runs of the same switch.

The bench prints a `cpu:` line after each stage with its CPU in minutes, split into the finished ngspice and Icarus runs and Python's own work, and `cpu_min` for the whole bench. Every DCO transient ends on a whole number of its steps, because a stop half a step off the grid failed under trap at the stop time and sent the drift-switch runs to gear at four times the CPU (the note "Drift-switch runs fail under trap at their stop time").

`model.parameters.Parameters` holds the set and reads and writes it as JSON. A missing or garbled entry raises `ParameterError`. The drift-switch hit and the restart delays come from functions of the oscillator and divider benches. Where either function is missing, the bench still prints the figures that do not need it and then exits with an error that names the missing function.

## Loop

The loop is sampled at the reference rate f_ref. One fine LSB moves the feedback phase by

    K_d = K_dco / (N f_ref^2 LSB)    (TDC LSB per reference cycle, N = 16)

and a code change reaches the DCO one reference period after the sampling edge (half a period to capture the code on fb's falling edge, half a period to the next div8 edge). With the PI filter C(z) = k_p + k_i / (1 - z^-1), the open loop is

    L(z) = C(z) K_d z^-1 (1 - z^-1)^-1

and the closed loop from ref to fb is H = L / (1 + L). `sievephase/loopgain.py` computes both, the -3 dB bandwidth of H and the phase margin of L.

The gains are the ones that the shipped controller sets. Each cold start writes the operating pair for its reference (OP_KP_MANT to OP_KI_SHIFT, `sievephase.loopgain.operating_pair`), as the datasheet asks, and the gain calibration measures the loop gain against the plant and scales that pair by LOOP_GAIN over the measured gain. Once a start has held lock for 20 cycles, the bench reads the register page from CAL_KP_MANT to STEP_DOWN (0x14 to 0x1f) through the register port and decodes it with `model.controller.calibration_values`. The operating pair it holds (CAL_KP_MANT to CAL_KI_SHIFT) is evaluated on the plant's fine gain, the slope of the band table that the calibration measured, in the band where the start locked. Drift tracking lets the fine code roam from 1/8 to 7/8 of its range, where the fine gain differs, so each start is evaluated at fine codes 31 and 224 as well as at its lock code. `bandwidth_mhz` is the case farthest from 8 MHz in hertz, since the row allows 1.6 MHz either way, and `phase_margin_deg` the smallest margin, over every start at 250 and 300 MHz that locked after its calibration. The bench prints the page of each start and both ends of the bandwidth.

The register map states what an exact calibration gives: a plant gain of 85/256 TDC LSB per cycle per fine LSB, on which the operating pair gives 7.0 MHz at 250 MHz and 8.4 MHz at 300 MHz, both with 60.5° of margin.

## Noise estimate

Each source is a one-sided density of the output's timing jitter S_τ(f), in s²/Hz, shaped by the loop and integrated from 10 kHz to 100 MHz at 4.8 GHz.

| Source | Density | Transfer |
|---|---|---|
| TDC quantisation | LSB² / 12 / (f_ref / 2), white | \|H\|² |
| Reference | 2 · 10^(-150/10) / (2π f_ref)², the stated floor at 300 MHz | \|H\|² |
| DCO | W / f² + F / f³ | \|1 - H\|² |
| Fine code after the first-order modulator at div8 (f_m = f_0 / 8) | K_dco² (2 / 12 f_m) (2 sin(π f / f_m))² sinc²(f / f_m) / (f_0 (2π f))² | \|1 - H\|² |

The DCO terms follow Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, sections III and IV), written in timing rather than phase. The kicks give the node's sensitivity h(x) directly as the shift of the later edges per injected charge, which is Γ(x) / q_max scaled by -T / 2π, so no charge swing has to be assumed. The shifts are found by least squares on the edge times, t_i = t_0 + i T + drift_i + Σ d_k (kicks before edge i), with a sixth-order polynomial in the edge number taking up the slow settling of the ring's bias, and with the two periods after each kick left out. The white and flicker parts of each of the stage's 15 devices come from `.noise` with r0 held through a sensed source, at 16 instants of the cycle taken from the same transient before the first kick. Then, for the eight ring nodes,

    W = 8 <h(x)² S_w(x)> / (2π)²
    F = 8 Σ_d <h(x) √K_d(x)>² / (2π)²

where < > is the mean over the cycle and K_d is device d's flicker coefficient (S = K_d / f). Each device's flicker is coherent over the cycle, so only the mean of its effective sensitivity turns it into close-in noise. The correlation between the two outputs of a stage through their shared foot, the bias's own noise and the switches of the capacitor banks are left out.

The loop in the noise estimate is the operating pair read at 300 MHz on the plant's fine gain at its lock code. Where the starts read different pairs, the largest `rj_ps` of them is printed.

`rj_ps` is the root sum of squares of `rj_tdc_ps`, `rj_dco_ps`, `rj_fine_ps` and `rj_ref_ps`. The plot `phase_noise.png` shows L(f) = (2π f_0)² S_τ / 2 of each source in the closed loop.

## Time domain

`model.plant.Plant` is the analog side, stepped one div8 edge at a time:

| Part | Model |
|---|---|
| DCO | band table as above, codes acting from the moment they are read, the drift-switch hit added to the following edges at every band change (positive delays them), temperature from a function of time |
| Divider | a div8 edge every 8 DCO cycles and an fb edge on every other one; a restart places the first fb edge one measured restart delay after the releasing ref edge |
| TDC | code = clip(floor((t_fb - t_ref - c_0) / LSB + 8.5), 0, 16) against the nearest ref edge, given to the logic as a thermometer code |

`model.harness.close_loop` drives the logic with ref, fb and div8 edges at the plant's times and with the TDC code of each fb edge. Each edge has a settle point 20 ps later (the output register's clock-to-output time, as in the d_cosim deck), where the outputs are read, ref or div8 fall, and new codes reach the plant. fb falls at the settle point of the div8 edge after it rises, so the filter captures its code half a reference period after sampling and the modulator takes the new level one div8 period later, as in the logic's timing. Edges are rounded to the simulator's 1 ps and those on the same tick are written together. The ports are written through the simulator handle at once (`model.harness.deposit`), not through cocotb's queue of writes for the ReadWrite phase, which took about 30 % of the CPU and gave the same records to the bit. A reference cycle then costs about 0.23 ms of CPU (the 300 200-cycle ramp at tt took 71 s on a loaded machine).

### Interfaces

| Call | What it does |
|---|---|
| `model.timedomain.step_response(dco_gain_hz, tdc_lsb_s, tdc_centre_s, gains, start_error_s, ref_hz, workdir, cycles=120, lock_window=16)` | phase step through `rtl/loop_cosim.sv`; returns arrays `ref_s`, `error_s`, `code`, `fine`, `lock` per reference cycle, from the first fb edge after reset is released |
| `model.harness.run_job(job, workdir, ports)` | builds the logic with `-g2012` into `workdir/build` and runs the job's cases in one Icarus session; returns one result per case or raises `HarnessError` |
| `model.timedomain.case(plant_description, ref_hz, settings, start_error_s, cycles)` | one case of a job; `Plant.describe()` gives the plant description |
| `model.plant.Plant.from_parameters(parameters, ref_hz, coarse, fine, temperature_at=None)` | the plant of a corner; `temperature_at(t)` gives the die temperature in °C at time t |
| `Plant.code_for(frequency)`, `Plant.restart(release_s, index)`, `Plant.place_fb(first_fb_s, earlier)` | code that gives a frequency; divider restart from the measured spread; fb phase for a start error |

`step_response` holds the DCO exactly on 16 f_ref at its preset code with the given fine gain, releases reset a quarter period after a ref edge (as the transistor loop bench does), and places the first fb edge after the release at the start error. `gains` is a `loopgain.Gains` or a tuple (kp_mant, kp_shift, ki_mant, ki_shift).

A ports class adapts the harness to a top level. It gives `toplevel` and `sources` (file names in `rtl/`), and three methods: `drive(dut, signals)` writes ref, fb, div8, rst_n and tdc; `read(dut)` returns the outputs as a dict with at least coarse, fine, lock and lol, and must raise on an unknown bit; `configure(dut, signals)` is a coroutine that writes the registers after reset is asserted. `LoopCosimPorts` serves `rtl/loop_cosim.sv`, whose registers are static inputs. For `rtl/sievephase_ctrl.sv` a ports class writes the gains and windows through reg_addr, reg_wdata and reg_we on ref edges in `configure`, and its `read` adds div_rst, dco_en, cal_fail and test_pass. `close_loop` then passes a rising div_rst release to `Plant.restart` and holds the DCO while dco_en is low; that handling, the 250 and 300 MHz cold starts over every restart delay, and the ramp from -40 to 125 °C in 1 ms are not written yet.

### Limit cycle

No row judges the limit cycle, so it runs only in bench `model_extras` (`make model-extras`, which writes `doc/extras/model.md`), after the same parameter runs. At 4.8 GHz the loop is started in lock at the plant's code for 16 f_ref and run for 300 cycles to settle and 3000 to record. The candidates are the gains that `sievephase.loopgain.design` gives for 8 MHz scaled on a grid (kp by 0.75 to 1.3, ki by 0.2 to 2.8) and gains on coarse lattices (kp with a shift of at most 5, ki of at most 7) in the same ranges, and only those that keep the bandwidth between 6.4 and 9.6 MHz and the margin at least 55° at fine codes 31, lock and 224 are run. All run in one Icarus session.

`model.limitcycle.find` takes the shortest period P of at most 30 cycles for which the TDC code repeats exactly, every error recurs P cycles later within a quarter LSB, and every window of P cycles reaches the record's whole peak-to-peak within a quarter LSB. The last condition keeps a slow drift through a TDC bin from passing as a period of one. A record whose TDC code never changes holds no correction at all, so its cycle is counted as longer than the record. When no P qualifies, the P with the smallest shortfall is printed with `limit_cycle_repeats` = 0. `limit_cycle_cover_cycles` is the shortest window that reaches the whole excursion wherever it starts, which is how long a transistor run in lock must be to pass through the largest error.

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
| `model.coldstart.cold_start(parameters, ref_hz, workdir, reads=(), writes=())` | `ColdStart`, with the lock time of a cold start at each delay of the restart spread, all restarts of a run at the same delay, and `worst_s`, and for each start the band and fine code at lock and the registers named in `reads` (name and address), read once lock has held, after the steps in `writes` (`model.controller.operating_writes` for the reference) | `lock_time_us`, the worst of 250 and 300 MHz, and from the register page `bandwidth_mhz` and `phase_margin_deg` |
| `model.drift.temperature_ramp(parameters, workdir, ref_hz=300e6)` | `Ramp`, with the peak phase error and the lol rises from the first lock on, the band moves and the fine-code range | `drift_error_ps`, `drift_lol_flags` |

The ramp locks at 4.8 GHz (300 MHz) and -40 °C, ramps the plant to 125 °C in 1 ms with drift tracking on, and runs 200 cycles more. The plant takes each band's frequency at the corner and scales it by the nearest band of the temperature table, and adds the measured drift-switch hit to the edges after each band switch. A start that never locks gives the run's length (6.4 µs at 250 MHz) as its lock time, which fails the row.

On the generated plants of `tests/cases/controller_plants.json`, direct calls of both functions gave these model figures (16 restart delays at each reference, ramp at 300 MHz):

| Plant | Worst cold start at 250 MHz | at 300 MHz | Ramp peak error | lol rises | Band moves | CPU, cold starts and ramp |
|---|---|---|---|---|---|---|
| tt | 3.26 µs | 2.82 µs | 20.05 ps | 0 | 3 up | 15 s, 124 s |
| slow | 3.30 µs | 2.87 µs | 19.91 ps | 0 | 5 up | 10 s, 110 s |
| fast | 3.39 µs | 2.81 µs | 16.04 ps | 0 | 2 up | 11 s, 123 s |

These figures are from the logic with the quadrupled integral gain at a span end in acquisition, the pull-in after a restart, the raised gains for 32 cycles after a drift switch, the dither of the error, BAND_STEP at 85 and the plants' band steps of 82 to 88 codes. Before the first two changes the slow plant's start at 300 MHz and its latest restart delay ran past the acquisition deadline (see `doc/failures/logic-acquisition-deadline.md`), and before the third the fast plant's ramp raised `lol` with 30.0 ps of peak error (see `doc/failures/logic-drift-step-onward.md`).

The ramp's peak errors come at the band switches. Drift tracking shifts the integrator by the step that the last switch settled to, and the generated bands vary their step by ±5 % in a three-band pattern, so a switch onward in the same direction can miss by up to 10 % of a band step. On the tt plant that is 8.5 codes (about 10 MHz) at its third switch, band 47 to 48, which gave the 20.05 ps, just over the 20 ps row. A miss of about 7 MHz is what the row tolerates. The DCO's own steps at tt differ by at most 2 codes between neighbours (bench `model`), and its ramp peaked at 9.36 ps.

### Logic bench

`benches/logic.py` is the command bench `logic`. It runs the reset test `tests/rtl/reset_tb.sv` in Icarus and prints `reset_unknowns`, then runs each case below in its own Icarus session around the generated plants, each with its own restart delays drawn with a fixed seed. It prints a pass or fail line with the figures of each case, then `failures`, `cases`, `cal_fail_flagged` (1 only when the `cal_fail` case passed), `cold_lock_us` and `cpu_min`.

| Plant | TDC LSB | Fine LSB near 4.8 GHz | Band step | Range at its corner | Corner |
|---|---|---|---|---|---|
| tt | 3.94 ps | 1.20 MHz | 85 codes ±5 % | 2.37 to 7.70 GHz | 25 °C |
| slow | 4.80 ps | 0.92 MHz (0.64 MHz at 4.0 GHz) | 88 codes ±5 % | 2.33 to 5.05 GHz | 125 °C |
| fast | 3.07 ps | 1.88 MHz | 82 codes ±5 % | 1.80 to 8.90 GHz | -40 °C |

The plants are generated by `tests/cases/make_controller_plants.py` from round figures in the spread of the schematic benches. They are not measurements.

| Case | Plant, reference | Passes when |
|---|---|---|
| `cold_tt_250` to `cold_fast_300` | each plant at 250 and 300 MHz, restart delays drawn | `lock` rises within 4.0 µs of the release, only in OPERATE after calibration, learning and the return, and stays high, with no `lol` or `cal_fail` |
| `cold_tt_250_late` to `cold_fast_300_late` | the same, every restart at the latest delay of the spread | as above |
| `cal_fail` | slow, 6 % above its top band | `cal_fail` rises, band 32, fine code 128 and `dco_en` high at the end, `lock` low throughout |
| `drift_tt`, `drift_slow`, `drift_fast` | each plant at 300 MHz, from 25 °C up and then down at 165 °C/ms, far enough to move the fine code 140 codes up and 200 down (within -40 to 125 °C) | bands move up and down, no `lol`, `lock` kept, peak error within 20 ps |
| `neighbour_off` | tt at 85 °C, fine 164 of its 4.8 GHz band, then cooled at 165 °C/ms far enough to move the fine code 150 codes down | lock within 4 µs without `cal_fail`, the downward step left at BAND_STEP and the upward one learned, a band move down on that step, no `lol`, `lock` kept, peak error within 20 ps |
| `end_band` | slow at 85 °C, fine 150 of band 63 | lock in band 63 within 4 µs, the upward step left at BAND_STEP and the downward one learned, band held at 63 as the fine code passes 224, STATUS bit 1 set, `lock` kept |
| `reset_in_operation` | tt, 300 MHz | reset values while `rst_n` is low, relock within 4 µs in the right order |
| `loss_of_lock` | fast, 250 MHz, 1.5 ns phase hit | TDC at a span end for more than 8 cycles, `lol` rises, stays high through the relock until CONTROL bit 3 clears it |
| `self_test_pass`, `self_test_dcd`, `self_test_count` | tt | count 512 ± 1 passes; `dcd_flag` high for 10 cycles fails; two spurious div8 pulses (514) fail |
| `register_refusal` | tt, 300 MHz | ten writes to read-only addresses or out of range leave every register, REFUSALS counts ten, and a legal write then reads back |

The register map uses all 16 addresses, so the read-only ones stand for an unused address.

In the last run of `signoff sim signoff/sievephase.toml logic` all 24 cases passed, with `reset_unknowns = 0`, `cal_fail_flagged = 1`, `failures = 0` and `cold_lock_us = 3.359` (`cold_fast_250_late`). `cold_slow_300_late` locked after calibration and learning 2.85 µs after the release, and the drift cases peaked at 5.94 ps (tt), 7.28 ps (slow) and 6.20 ps (fast) with no `lol`. In `neighbour_off` the lower neighbour was skipped (shifted code 249) and the switch down on the nominal step peaked at 7.37 ps. The locked errors of the cold starts over their 100 held cycles were 5.2 to 6.9 ps with the dither of the error on. The bench took 5.1 minutes of CPU, nearly all of it in the four drift cases (9.2 before the ports were written directly).

The fault `tests/faults/logic_slip.patch` turns drift tracking the wrong way. On a patched copy of the same logic the bench printed `failures = 4`: each drift case moved the band down two or three times as the fine code rose, raised `lol` and lost the phase by half a reference period (1667 ps), `neighbour_off` moved up instead of down and lost the phase likewise, and the other 20 cases passed.

## Figures

| Figure | Meaning |
|---|---|
| `bandwidth_mhz` | closed-loop bandwidth of the calibrated operating pair farthest from 8 MHz over the 250 and 300 MHz cold starts and the roaming fine codes |
| `phase_margin_deg` | smallest phase margin over the same cases |
| `lock_time_us` | worst lock time of the cold starts over the restart spread at 250 and 300 MHz |
| `drift_error_ps`, `drift_lol_flags` | peak phase error and lol rises of the temperature ramp at 300 MHz |
| `rj_ps`, `rj_tdc_ps`, `rj_dco_ps`, `rj_fine_ps`, `rj_ref_ps` | random jitter estimate, 10 kHz to 100 MHz at 4.8 GHz, total and by source |
| `cpu_min` | CPU time of the bench, ngspice included |

Bench `model_extras` prints `limit_cycle_cycles` and `limit_cycle_repeats` (period of the locked limit cycle, or the best of at most 30 cycles, and whether it repeats), `limit_cycle_pp_ps` (peak-to-peak of fb against ref over the recorded 3000 locked cycles), `limit_cycle_cover_cycles` (shortest window that always holds the whole excursion), and the chosen gains with their loop at the 4.8 GHz lock code (`limit_cycle_kp_mant` to `limit_cycle_ki_shift`, `limit_cycle_bandwidth_mhz`, `limit_cycle_margin_deg`).

## Results

The bench was run once at each corner with `signoff sim signoff/sievephase.toml model --corner C -j 1`, three runs and the logic bench at a time beside a flow run, with the controller of the same revision in Icarus, on revision 6c8aa07. Each cold start and the temperature ramp write the operating pair for their reference after the reset. The CI run of e8486d3 gave every figure of the table again, with 12.0, 11.4 and 14.4 minutes of CPU. Every figure below is from the model fitted to schematic runs, and the jitter figures are estimates.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| `bandwidth_mhz` | 7.13 | 6.78 | 7.22 | 6.4 to 9.6 |
| bandwidth, lowest and highest | 7.13, 8.50 | 6.78, 8.79 | 7.22, 8.40 | |
| `phase_margin_deg` | 59.3 | 59.0 | 59.6 | at least 55 |
| `rj_ps` (estimate) | 0.68 | 0.83 | 0.48 | at most 5 (stretch 3.5) |
| `lock_time_us` | 3.299 | 3.275 | 3.847 | at most 4.0 |
| `drift_error_ps` | 10.89 | 18.53 | 7.21 | at most 20 |
| `drift_lol_flags` | 0 | 0 | 0 | 0 |
| `cpu_min` | 14.8 | 14.2 | 17.1 | under 15 (plan) |

Every cold start locked after calibration and learning with no `cal_fail`. With the reset operating pair at both references, revision 9e2605a left the bandwidth row at ss_hot at both ends, 6.38 to 9.73 MHz (`doc/failures/model-loop-bandwidth-ss-hot.md`). The calibration's RATIO scattered by up to 7 % over the eight restart delays of one reference. The limit cycle of the model is in `doc/extras/model.md`. It still runs on candidate gains around those that `sievephase.loopgain.design` gives for 8 MHz, not on the calibrated operating pair. The CPU by stage is in `doc/failures/model-cpu.md`.

## Tests

`tests/test_model_*.py` test each measurement on inputs with a known answer: the ISF of synthetic edge lists (with and without a settling drift), each noise density and its integral against closed forms, the transfers each source sees, the worst bandwidth and margin in both orders, the period finder and cover window on synthetic sequences, the plant's TDC, edges, code changes and switch hits, and a phase step through the logic in Icarus. They use the generated parameter set `tests/cases/model_parameters.json`, which `tests/cases/make_model_parameters.py` writes.
