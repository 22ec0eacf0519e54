# Sievephase datasheet

Sievephase is an all-digital PLL for a quad-lane serial receiver. It multiplies a 250 to 300 MHz reference by 16 and delivers eight phases, 45° apart, at 4.0 to 4.8 GHz to the samplers of four lanes. A four-stage ring DCO is tuned by a coarse capacitor bank and a fine switched-capacitor array, a 16-stage Vernier TDC compares the reference with the divided clock, and a synthesisable controller closes the loop, searches the band at start-up, calibrates its own gain and tracks the die's temperature drift. The design is pre-layout on the ASAP7 predictive FinFET kit, for 0.7 V ±5 % and -40 to 125 °C.

The IP has no analog trim and needs no register write to lock. Four writes of the operating gain pair set the loop bandwidth for your reference (see Loop bandwidth). You release reset with a running reference, and `lock` rises about 3.4 µs later (3.9 µs at the fast corner).

## Block diagram

```
                 +---------+  tdc[15:0]   +-------------------------+  coarse[5:0]  +--------------+  p0..p7   +---------------+
 refin --[rxbuf]-| Vernier |------------->| sievephase_ctrl         |-------------->| ring DCO     |---------->| phase buffers |==> 4 lanes x 8 phases
  250-300 MHz    | TDC,    |              | ref: sequencer, search, |  fine[7:0]    | 4 stages,    |           +-------+-------+
                 | 16 FF   |              |      lock, self-test,   |-------------->| coarse bank, |                   | p0, p4
                 +---------+              |      registers          |   dco_en      | fine array   |                   |
                     ^ fb                 | fb: PI filter, drift    |-------------->|              |   +---------------+--------+
                     |                    | div8: modulator         |               +------^-------+   | duty-cycle detector (p0) |
                     |                    +----^----------^----^----+                      |           +-----------+--------------+
                     |                 div8 tap|  dcd_flag|    | div_rst          +--------+---------+              |
                     +---- TSPC /2 <---- CML-to-CMOS <---- FMCML /2 /2 /2 <------| beta-multiplier  |   dcd_flag   |
                          fb (/16)      div8 tap                                  | bias, start-up   |<-------------+
                                                                                  +------------------+
```

The divide-by-16 is three folded MOS current-mode DIV2 cells, each with a source-follower level shifter, sized by the method of Centurelli, Scotti, Trifiletti and Palumbo (Design of Low-Voltage Power Efficient Frequency Dividers in Folded MOS Current Mode Logic, sections IV and V), then a CML-to-CMOS converter and a TSPC divide-by-2. The divide-by-8 tap clocks the fine-code modulator and the band search's counters.

## Pins

The analog top is the subcircuit `sievephase` in `circuits/sievephase.sp` and the controller is the module `sievephase_ctrl` in `rtl/`. The pins below are those that you connect. The nets between the two (tdc, fb, div8, ref, dcd_flag, coarse, fine, en, div_rst) are internal.

| Pin | Block | Direction | Width | Meaning |
|---|---|---|---|---|
| `refin` | analog | in | 1 | reference clock, 250 to 300 MHz, CMOS levels |
| `p0` to `p7` | analog | out | 8 | output phases, 45° apart, each loaded by four lanes' sampler inputs |
| `vdd`, `vss` | analog | supply | | 0.7 V ±5 % |
| `rst_n` | logic | in | 1 | asynchronous reset, active low |
| `lock` | logic | out | 1 | in operation and in lock |
| `lol` | logic | out | 1 | loss of lock, latched until reset or a write of CONTROL bit 3 |
| `cal_fail` | logic | out | 1 | a search, calibration or relock failed, latched until reset |
| `test_pass` | logic | out | 1 | verdict of the last self-test |
| `reg_addr`, `reg_wdata`, `reg_we` | logic | in | 5, 8, 1 | register write port, on the reference clock |
| `reg_rdata` | logic | out | 8 | read data of the address one reference cycle earlier |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 0.665 to 0.735 V |
| Junction temperature | -40 to 125 °C |
| Reference frequency | 250 to 300 MHz |
| Output frequency | 16 times the reference, 4.0 to 4.8 GHz |
| Load of each phase | four lanes' sampler input stages and a trunk of 100 Ω and 20 fF a lane |
| Corners judged | tt (0.7 V, 25 °C, resistors and capacitors nominal), ss_hot (ss, 0.665 V, 125 °C, passives at 1.15) and ff_cold (ff, 0.735 V, -40 °C, passives at 0.85), with benches that reach both temperature ends at each process |

## Start-up

After reset the controller waits for the bias, enables the DCO at band 32 and fine code 128, finds the band by a successive approximation on counts of the divide-by-8 tap, interpolates the fine code from two counts, restarts the divider on a reference edge and closes the loop. It then measures the loop gain in closed loop and rescales the filter gains, learns the band step to each neighbour of the lock band, returns to the lock band and raises `lock` once the TDC code has stayed within ±2 of its centre for the lock window. `lock` never rises before this final relock.

| Step | Reference cycles | µs at 250 MHz |
|---|---|---|
| Reset synchroniser and bias wait | 27 | 0.108 |
| DCO enable and divider release | 4 | 0.016 |
| Band search, compare and fine step | 528 | 2.112 |
| Divider restart and loop closing | 8 | 0.032 |
| Acquisition | 22 | 0.088 |
| Gain calibration | 110 | 0.440 |
| Learning of both neighbours | 106 | 0.424 |
| Final lock window and flag delay | 32 | 0.128 |
| Total | 837 | 3.348 |

The cycles are those of the controller's Icarus bench on its nominal plant. The acquisition and the learning relocks depend on the plant, and the model's cold starts over the divider's whole restart spread give the lock times in the results table. A reference that the DCO cannot reach ends the search at a band end, raises `cal_fail` and leaves the DCO at band 32 and fine code 128. Only a reset starts the sequence again.

In lock, drift tracking moves the band by one when the fine code passes 7/8 or 1/8 of its range and shifts the fine code by the learned step, both on the same divide-by-8 edge, so the loop holds lock through a temperature ramp. At band 0 or 63 the band holds and STATUS bit 1 is set.

## Registers

The register port runs on the reference clock. A write to a read-only address, or a value outside the legal range, is refused, leaves every register as it was and counts in REFUSALS. The acquisition pair, BAND_STEP and FINE_PER_COUNT are taken when the bias wait ends, and the operating pair when the first acquisition ends, so later writes act from the next reset.

| Address | Name | Bits | Reset | Legal range |
|---|---|---|---|---|
| 0x0 | CONTROL | 0 start self-test, 1 drift tracking on, 2 gain calibration on, 3 clear `lol`, 4 dither off | 0x06 | 0x00 to 0x1f |
| 0x1 | KP_MANT | proportional mantissa | 36 | 1 to 63 |
| 0x2 | KP_SHIFT | proportional shift | 6 | 0 to 15 |
| 0x3 | KI_MANT | integral mantissa | 37 | 1 to 63 |
| 0x4 | KI_SHIFT | integral shift | 10 | 0 to 15 |
| 0x5 | LOCK_WINDOW | final lock window in reference cycles | 32 | 8 to 255 |
| 0x6 | FINE_PER_COUNT | fine LSB per count of the 128-cycle window, 4 fractional bits | 125 | 16 to 255 |
| 0x7 | BAND_STEP | nominal band step in fine LSB | 85 | 8 to 96 |
| 0x8 | LOOP_GAIN | nominal loop gain in 1/256 | 85 | 16 to 255 |
| 0x9 | SLIP_STEP | integrator step at a cycle slip, in fine LSB | 8 | 0 to 63 |
| 0xa | TEST_WINDOW | self-test window in units of 4 reference cycles | 64 | 1 to 255 |
| 0xb | BIAS_WAIT | bias wait in reference cycles | 25 | 4 to 255 |
| 0xc | STATUS | 7 `lock`, 6 `lol`, 5 `cal_fail`, 4 `test_pass`, 3 self-test done, 2 self-test running, 1 band held at an end, 0 in operation | 0x00 | read only |
| 0xd | BAND | lock band | 32 | read only |
| 0xe | STATE | sequencer state | 0 | read only |
| 0xf | REFUSALS | refused writes, saturating | 0 | read only |
| 0x10 | OP_KP_MANT | operating proportional mantissa before calibration | 41 | 1 to 63 |
| 0x11 | OP_KP_SHIFT | operating proportional shift | 7 | 0 to 15 |
| 0x12 | OP_KI_MANT | operating integral mantissa before calibration | 55 | 1 to 63 |
| 0x13 | OP_KI_SHIFT | operating integral shift | 12 | 0 to 15 |
| 0x14 to 0x17 | CAL_KP_MANT to CAL_KI_SHIFT | operating pair after calibration, in force in operation | OP_KP_MANT to OP_KI_SHIFT | read only |
| 0x18 to 0x1b | ACQ_KP_MANT to ACQ_KI_SHIFT | acquisition pair after calibration | KP_MANT to KI_SHIFT | read only |
| 0x1c, 0x1d | RATIO_LOW, RATIO_HIGH | LOOP_GAIN / 256 over the measured loop gain, 13 bits with 10 fractional | 0 | read only |
| 0x1e, 0x1f | STEP_UP, STEP_DOWN | learned band steps, whole fine codes | 0 | read only |

### Loop bandwidth

The calibration holds the loop gain per reference cycle, so with the reset operating pair the bandwidth follows the reference (7.0 MHz at 250 MHz and 8.4 MHz at 300 MHz with an exact calibration). To hold it near 7.7 MHz, write the operating pair for your reference between the third and about the 500th reference cycle after releasing `rst_n` (the register port leaves reset on the second reference edge), with kp scaled by 275 MHz over the reference and ki by the square of that ratio, rounded to a 6-bit mantissa.

| Reference | OP_KP_MANT, OP_KP_SHIFT | OP_KI_MANT, OP_KI_SHIFT | Bandwidth and margin, exact calibration |
|---|---|---|---|
| 250 MHz | 45, 7 | 33, 11 | 7.86 MHz, 59.7° |
| 275 MHz | 41, 7 (reset) | 55, 12 (reset) | 7.71 MHz, 60.5° |
| 300 MHz | 19, 6 | 23, 11 | 7.63 MHz, 61.6° |

The model's cold starts and the logic bench's cold starts write these pairs. Bench `loop` runs the transistor loop at 300 MHz on the reset pair, as after a reset without writes.

`rtl/README.md` gives the state codes, the command words between the clock domains and the gain arithmetic.

## Self-test

A write of CONTROL bit 0 starts the self-test. It counts falling edges of the divide-by-8 tap over 4 x TEST_WINDOW reference cycles and passes on 8 x TEST_WINDOW ± 1 (512 ± 1 over 256 cycles at the reset value) with the duty-cycle detector's flag low over the whole window. The detector watches phase 0 and flags a duty cycle of 45/55 or worse, and stays quiet at 48/52. `test_pass` and STATUS bit 4 show the verdict. The self-test runs on request only.

The self-test has been run once end to end on the locked transistor loop at tt (schematic, `make self-test` on revision 7eb49c0), with TEST_WINDOW set to 4 through the register port so that the transient stays short. With the detector on phase 0 as built (51.2 % duty) the test counted 32 falling div8 edges over 16 reference cycles, the flag stayed low and `test_pass` read 1. With phase 0 fed to the detector at 45 % duty by a bench source outside the IP, the count was again 32, the flag rose and `test_pass` read 0. The README gives the run in full.

## Results

Every figure below comes from the schematic (no layout of the analog blocks exists) or from the phase-domain model fitted to schematic runs at the same corner, as its column says. The jitter figures of the model are estimates, because ngspice has no periodic noise analysis and its devices are silent in a transient. "CI" names the whole `.ci/run` of revision e8486d3 in a clean clone, which passed with every row met but the TDC LSB with doubled wiring. The controller's timing and power are those of the routed logic, not of an extracted layout.

| Parameter | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| DCO lowest frequency, -40 and 125 °C | at most 4.0 GHz | 2.61 / 2.40 GHz | 1.74 / 1.58 GHz | 3.84 / 3.60 GHz | schematic, bench `dco`, CI |
| DCO highest frequency, -40 and 125 °C | at least 4.8 GHz | 7.57 / 6.83 GHz | 5.78 / 5.11 GHz | 9.40 / 8.73 GHz | schematic, bench `dco`, CI |
| Overlap of adjacent bands | at least 50 % | 65.3 % | | | schematic, bench `dco`, CI, least over all corners |
| First DIV2 input range, -40 and 125 °C | 3.6 to 5.3 GHz | | 1 to 37.97 GHz (-40 °C), 1 to 36.85 GHz (125 °C), 1 GHz the search floor | | schematic, bench `div2`, CI |
| Divider chain count errors, -40 and 125 °C | 0 | 0 | | | schematic, bench `divider`, CI, every corner |
| Phase spacing error, 30 seeds | at most 4 ps | 2.02 ps | 2.41 ps | 2.11 ps | schematic, bench `phases`, CI |
| TDC LSB | about 4.2 ps (plan) | 3.93 ps | 4.87 ps | 3.06 ps | schematic, bench `tdc`, CI |
| TDC missing codes, saturation errors | 0 | 0 | 0 | 0 | schematic, bench `tdc`, CI |
| Duty-cycle flag at 45/55, quiet at 48/52, 30 seeds | flagged, quiet | met | met | met | schematic, bench `dcd`, CI |
| Lock at 4.8 GHz from preset codes with a phase error | locked | locked, flag 92.5 ns after closing | locked, flag 92.5 ns after closing | locked, flag 119.2 ns after closing | schematic, bench `loop`, CI |
| Power in lock at 4.8 GHz, samplers included | at most 32 mW | 4.75 mW | 3.81 mW | 6.16 mW | schematic, bench `loop`, CI |
| Deterministic jitter, TIE peak-to-peak in lock | at most 8 ps at ss_hot | 5.57 ps over 31 cycles, not judged | 7.16 ps over 31 cycles | not judged | schematic, bench `loop`, CI |
| Model against transistors on a phase step | at most 20 % | 8.91 % | 5.37 % | 19.02 % | schematic and model, bench `loop`, CI |
| Random jitter, 10 kHz to 100 MHz at 4.8 GHz (estimate) | at most 5 ps rms | 0.68 ps | 0.83 ps | 0.48 ps | model, bench `model`, CI |
| Loop bandwidth, worst over 4.0 to 4.8 GHz, operating pair written for the reference | 6.4 to 9.6 MHz | 7.13 MHz (7.13 to 8.50) | 6.78 MHz (6.78 to 8.79) | 7.22 MHz (7.22 to 8.40) | model and RTL, bench `model`, CI |
| Phase margin, worst over 4.0 to 4.8 GHz | at least 55° | 59.3° | 59.0° | 59.6° | model and RTL, bench `model`, CI |
| Cold lock at 250 and 300 MHz, whole restart spread | at most 4.0 µs | 3.299 µs | 3.275 µs | 3.847 µs | model, bench `model`, CI |
| Peak phase error, -40 to 125 °C in 1 ms, no loss of lock | at most 20 ps | 10.89 ps, no flag | 18.53 ps, no flag | 7.21 ps, no flag | model, bench `model`, CI |
| Controller setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.078 ns (slow), 0.383 ns (fast) | | | routed logic, bench `flow`, CI |
| Controller hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.048 ns (slow), 0.020 ns (fast) | | | routed logic, bench `flow`, CI |
| Controller router violations | 0 | 0 | | | routed logic, bench `flow`, CI |
| Controller power at 300 MHz, static inputs still | at most 2 mW (stretch) | 2.43 mW | | | routed logic, bench `flow`, CI |
| Total power, analog and controller | at most 32 mW | 4.75 + 2.43 = 7.17 mW | | | schematic and routed logic, CI |
| Controller bench failures, cases | 0, at least 6 | 0 of 26 | | | Icarus around the model's plants, bench `logic`, CI |
| Unknown output bits after reset | 0 | 0 | | | Icarus, bench `logic`, CI |

### Rows not met

These rows are not met and stand as open in the project's sign-off. The release is not cut while they do.

| Row | Limit | Best figure | Cause |
|---|---|---|---|
| TDC LSB with every wire load doubled, ss_hot | at most 5.5 ps (plan) | 6.61 ps, read from the fine sweep where the bench stops | the one-fin driver of the slow reference line is sensitive to its wire load (`doc/failures/tdc-lsb-doubled-wiring.md`) |

Of the stretch rows, random jitter (3.5 ps) and power (16 mW) are met, while model agreement within 10 % is met at tt and ss_hot only (19.02 % at ff_cold) and the controller's power is 2.43 mW against 2 mW. The schematics are not yet simulated with junction areas, which moves the DCO's range at ss_hot below 4.8 GHz (`doc/failures/junction-capacitance.md`). Outside the specification's corners, the divider chain miscounts at the ss process, 0.665 V and 125 °C with resistors and capacitors at 0.85 (`doc/crossings.md`).

## Tuning curves

The DCO covers 4.0 to 4.8 GHz (shaded) with overlapping bands at every corner and temperature. The curves below are at tt, every fourth band (schematic, `make plots`).

![DCO tuning at tt, -40, 25 and 125 °C](plots/dco_tuning_tt.png)

## Lock transient

The transistor loop at tt from a preset code with a phase error, and the model started from the same measured gains and error (schematic and model, bench `loop` at tt, `make loop`).

![Lock transient at tt](plots/lock_transient_tt.png)

## Phase noise

Phase noise at 4.8 GHz by source at tt. It is an estimate: the DCO's noise comes from its impulse sensitivity and the stage's `.noise` at the cycle's bias points, the TDC's from its measured LSB, and the reference floor is stated (model, `make model`).

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Wiring margins

Each block is also run with every wire load doubled. The table gives the figures with the least margin (schematic); `doc/wire-margins.md` has them all.

| Figure | Limit | Corner | Wire x1 | Wire x2 |
|---|---|---|---|---|
| First DIV2 highest frequency | at least 5.3 GHz | ss_hot 125 °C | 36.85 GHz | 23.99 GHz |
| Divider chain count errors | 0 | every corner | 0 | 0 |
| Phase spacing error | at most 4 ps | ss_hot | 2.41 ps | 3.11 ps |
| TDC LSB | at most 5.5 ps (plan) | tt | 3.93 ps | 5.13 ps |
| TDC LSB | at most 5.5 ps (plan) | ss_hot | 4.87 ps | 6.61 ps, not met |
| TDC LSB | at most 5.5 ps (plan) | ff_cold | 3.06 ps | 3.93 ps |

These are schematic figures. The DIV2, divider, phase and single-wiring TDC figures are from CI, and the TDC's doubled-wiring figures from single-bench runs (`signoff sim`), because at ss_hot with doubled wiring bench `tdc` stops in its fine sweep and 6.61 ps is read from the sweep without its one unresolved pair.

## Routed controller

The controller is placed and routed by the kit's stock OpenROAD flow (`make flow`). It holds about 13,800 cells after synthesis. The picture shows metals M1 to M5 of the routed block.

![Routed controller](plots/flow_layout.png)
