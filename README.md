# Sievephase

Sievephase is an all-digital PLL that clocks a quad-lane serial receiver. It multiplies a 250 to 300 MHz reference by 16 and gives eight phases, 45° apart, at 4.0 to 4.8 GHz to the samplers of four lanes. The design is pre-layout, on the ASAP7 predictive FinFET kit, for 0.7 V ±5 % and -40 to 125 °C. The analog blocks are hand-written ngspice subcircuits in `circuits/`, the loop logic is synthesisable SystemVerilog in `rtl/`, and the benches in `benches/` measure every block at each corner.

```
                 +---------+  tdc[15:0]   +-------------------------+  coarse[5:0]  +--------------+  ph[7:0]  +---------------+
 ref ---[rxbuf]--| Vernier |------------->| logic (SystemVerilog)   |-------------->| ring DCO     |---------->| phase buffers |==> 4 lanes x 8 phases
   250-300 MHz   | TDC,    |              | ref: lock detect        |  fine[7:0]    | 4 stages     |           | (sampler      |
                 | 16 FF   |              | fb: PI filter           |-------------->| coarse bank  |           |  input loads) |
                 +---------+              | div8: modulator         |               | fine array   |           +-------+-------+
                     ^ fb                 +----^-----------^--------+               +------^-------+                   | ph0, ph4
                     |                         | div8 tap  | dcd flag           +----------+-------+       +---------------------------+
                     +---- TSPC /2 <---- CML-to-CMOS <---- FMCML /2 /2 /2 <-----| beta-multiplier  |       | duty-cycle detector (ph0) |
                               fb (/16)      div8 tap                           | bias, start-up   |       +---------------------------+
                                                                                +------------------+
```

The divide-by-16 is the part that sets the design apart: three folded MOS current-mode DIV2 cells, each with a source-follower level shifter, sized by the method of Centurelli, Scotti, Trifiletti and Palumbo (Design of Low-Voltage Power Efficient Frequency Dividers in Folded MOS Current Mode Logic, sections IV and V). `doc/divider.md` gives the per-stage numbers.

## Results

Every figure below comes from the schematic (no analog layout exists), from the routed controller, or from the phase-domain model fitted to schematic runs at the same corner, as its column says. The jitter figures of the model are estimates. A figure names its run: "CI" is the whole `.ci/run` in a clean clone described under Continuous integration, and "single" is a single-bench run (`signoff sim`) of the same circuits. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Result | Source, run |
|---|---|---|---|
| DCO lowest frequency | at most 4.0 GHz | 1.58 to 3.84 GHz | schematic, bench `dco` CI, every corner at -40 and 125 °C |
| DCO highest frequency | at least 4.8 GHz | 5.11 to 9.40 GHz | schematic, bench `dco` CI, every corner at -40 and 125 °C |
| Overlap of adjacent bands | at least 50 % | 65.3 % or more | schematic, bench `dco` CI, every corner at -40 and 125 °C |
| Drift-switch phase hit (band and fine step on one edge) | about 3 ps (plan) | 2.53 ps or less | schematic, bench `dco` CI of 556a67c, every corner at -40 and 125 °C; now measured by `make dco-extras` |
| First DIV2 range | 3.6 to 5.3 GHz | 1 GHz (the search floor) to 37.97 GHz at -40 °C and 36.85 GHz at 125 °C; 28.26 and 23.99 GHz with doubled wiring | schematic, bench `div2` CI, ss_hot at -40 and 125 °C |
| Divider chain count errors | 0 | 0 | schematic, bench `divider` CI, every corner at -40 and 125 °C |
| Least DIV2 t_CKQ margin to half the input period | (method) | 78.1 % or more (73.9 % with doubled wiring) | schematic, bench `divider` CI of 556a67c and single-bench runs, every corner at -40 and 125 °C; now measured by `make divider-extras` |
| Phase spacing error, 30 seeds | at most 4 ps | 2.02 ps (tt), 2.41 ps (ss_hot), 2.11 ps (ff_cold); 2.10, 3.11 and 2.11 ps with doubled wiring | schematic, bench `phases` CI |
| TDC missing codes and saturation errors | 0 | 0 | schematic, bench `tdc` CI, every corner |
| TDC LSB | about 4.2 ps at tt, at most 5.5 ps at ss_hot (plan) | 3.93 ps (tt), 4.87 ps (ss_hot), 3.06 ps (ff_cold) | schematic, bench `tdc` CI |
| Bias start-up | started | started | schematic, bench `bias` CI, every corner at -40 and 125 °C |
| Duty-cycle flag | 45/55 flagged, 48/52 quiet | met at every corner, 30 seeds | schematic, bench `dcd` CI |
| Random jitter, 10 kHz to 100 MHz at 4.8 GHz | at most 5 ps (stretch 3.5 ps) | 0.68 ps (tt), 0.82 ps (ss_hot), 0.48 ps (ff_cold), estimate | model, bench `model` CI |
| Loop bandwidth, worst over 4.0 to 4.8 GHz | 6.4 to 9.6 MHz | 7.13 (tt), 6.78 (ss_hot), 7.22 (ff_cold) MHz, the worst of the operating pairs that the controller reads back after its own calibration in the cold starts at 250 and 300 MHz, each start with the operating pair for its reference written, over the fine codes 31 to 224 of the lock band | model and RTL, bench `model` CI |
| Phase margin, worst over 4.0 to 4.8 GHz | at least 55° | 59.3° (tt), 59.0° (ss_hot), 59.6° (ff_cold), on the same gains | model and RTL, bench `model` CI |
| Cold lock, worst over 250 and 300 MHz and the restart spread | at most 4.0 µs | 3.299 µs (tt), 3.275 µs (ss_hot), 3.847 µs (ff_cold) | model, bench `model` CI |
| Peak phase error through the temperature ramp | at most 20 ps, no loss of lock | 10.89 ps (tt), 18.53 ps (ss_hot), 7.21 ps (ff_cold), no lol, with the operating pair for 300 MHz written | model, bench `model` CI |
| Lock at 4.8 GHz | locked | locked at tt, ss_hot and ff_cold on the gains that the controller sets for each corner's plant, lock flag 92.5 ns (tt and ss_hot) and 119.2 ns (ff_cold) after closing, 31 cycles held | schematic, bench `loop` CI |
| Model against transistors on a phase step | at most 20 % (stretch 10 %) | 8.91 % (tt), 5.37 % (ss_hot), 19.02 % (ff_cold) | schematic and model, bench `loop` CI |
| Deterministic jitter, TIE peak-to-peak of an output phase in lock | at most 8 ps at ss_hot | 7.16 ps over the 31 cycles after the lock flag, in which every 24-cycle window of the model's limit cycle (no period within 30 cycles on the operating pair) reaches its whole 5.89 ps; 5.57 ps at tt | schematic and model, bench `loop` CI |
| Power in lock at 4.8 GHz, samplers included | at most 32 mW (stretch 16 mW) | 4.75 mW (tt), 3.81 mW (ss_hot), 6.16 mW (ff_cold) | schematic, bench `loop` CI |
| Logic bench failures, cases | 0, at least 6 | 0 of 26 | Icarus around the model's plants, bench `logic` CI |
| cal_fail flagged for an unreachable reference | 1 | 1 | Icarus, bench `logic` CI |
| Unknown output bits after reset | 0 | 0 | Icarus, bench `logic` CI |
| Controller setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | setup 0.078 ns, hold 0.020 ns | routed logic, bench `flow` CI |
| Controller router violations, measured derate | 0, at least 5 % | 0, 5.00 % | routed logic, bench `flow` CI |
| Controller power at 300 MHz, typical corner | at most 2 mW (stretch) | 2.43 mW, with the static inputs still | routed logic, bench `flow` CI |
| Analog and controller power (goal) | at most 32 mW | 4.75 + 2.43 = 7.17 mW | schematic and routed logic, CI |

"CI" here is the whole `.ci/run` of revision e8486d3 in a clean clone (see Continuous integration), which ended in SIGNOFF OPEN with only `tdc_lsb_wire2x` open. Its block benches gave the figures of the CI runs of 54c76df and 0c80b98 again, and its model figures equal those of the single runs of 6c8aa07 in `model/README.md`. `make loop-step` is a single run of an earlier revision with the same loop circuits. `doc/loop-jitter.md` gives the jitter figures at every corner. Over the 10 cycles after the lock flag, the ss_hot loop gives 4.610 ps of TIE peak-to-peak at a 3 ps step and 4.612 ps when `make loop-step` reruns it at 1 ps, so the step does not move the figure.

## Release

`doc/datasheet.md` is the user guide, with pins, registers, start-up, the results over the three corners and the unmet rows. The release run, `signoff run signoff/sievephase.toml --release`, has not been made. It cannot pass while the binding row `tdc_lsb_wire2x` and the parts that `signoff/pending` lists as not built stand open, and a release run takes as long as CI with the model's planted fault added.

## Wiring margins

The design is pre-layout, so each block is also run with every wire load doubled (corner parameter `wire = 2`). `make wire-margins` prints every figure of benches `div2`, `divider`, `phases` and `tdc` with wire x1 and x2, the change and the margin left to the limit. The judged figures come from the last sign-off run. The figures that no row judges, such as the t_CKQ margins and the phase buffer power, are no longer measured in CI, and come from the last runs of `make divider-extras`, `make phases-extras` and `make tdc-extras`, which it prints as benches `divider_extras`, `phases_extras` and `tdc_extras` where those runs exist. `doc/wire-margins.md` gives the whole table with each figure's run. The main figures are below (schematic; `div2` and `divider` from single-bench runs of the circuits with the divider's input inverters, `phases` and the single-wiring `tdc` figures from CI of 65b8b7f, whose phase and TDC circuits are the present ones, and the doubled-wiring `tdc` figures from single-bench runs).

| Figure | Limit | Corner | wire x1 | wire x2 | Change | Margin x1, x2 | Measured by |
|---|---|---|---|---|---|---|---|
| First DIV2 highest frequency | at least 5.3 GHz | ss_hot -40 °C | 37.97 GHz | 28.26 GHz | -9.71 GHz | 32.67, 22.96 GHz | bench `div2` (CI) |
| First DIV2 highest frequency | at least 5.3 GHz | ss_hot 125 °C | 36.85 GHz | 23.99 GHz | -12.85 GHz | 31.55, 18.69 GHz | bench `div2` (CI) |
| First DIV2 lowest frequency | at most 3.6 GHz | ss_hot -40 and 125 °C | 1 GHz (search floor) | 1 GHz | 0 | at least 2.6 GHz | bench `div2` (CI) |
| Divider chain count errors | 0 | ff_cold and ss_hot at -40 °C | 0 | 0 | 0 | 0, 0 | bench `divider` (CI) |
| Divider chain count errors | 0 | tt at -40 and 125 °C, ss_hot and ff_cold at 125 °C | not rerun | 0 | - | -, 0 | bench `divider` (CI) |
| Least DIV2 t_CKQ margin | none | ff_cold -40 °C | 78.1 % | 73.9 % | -4.2 points | - | `make divider-extras` |
| Least DIV2 t_CKQ margin | none | ss_hot -40 °C | 81.4 % | 77.1 % | -4.4 points | - | `make divider-extras` |
| Phase spacing error | at most 4 ps | tt | 2.02 ps | 2.10 ps | +0.08 ps | 1.98, 1.90 ps | bench `phases` (CI) |
| Phase spacing error | at most 4 ps | ss_hot | 2.41 ps | 3.11 ps | +0.70 ps | 1.59, 0.89 ps | bench `phases` (CI) |
| Phase spacing error | at most 4 ps | ff_cold | 2.11 ps | 2.11 ps | 0.00 ps | 1.89, 1.89 ps | bench `phases` (CI) |
| Phase buffer power | none | tt | 2.25 mW | 3.85 mW | +1.60 mW | - | `make phases-extras` |
| TDC LSB | at most 5.5 ps (plan) | tt | 3.93 ps | 5.13 ps | +1.20 ps | 1.57, 0.37 ps | bench `tdc` (CI) |
| TDC LSB | at most 5.5 ps (plan) | ss_hot | 4.87 ps | 6.61 ps (bench stopped, read from its fine sweep) | +1.74 ps | 0.63, -1.11 ps (missed) | bench `tdc` (CI) |
| TDC LSB | at most 5.5 ps (plan) | ff_cold | 3.06 ps | 3.93 ps | +0.87 ps | 2.44, 1.57 ps | bench `tdc` (CI) |
| TDC missing codes, saturation errors | 0 | tt and ff_cold | 0 | 0 | 0 | 0, 0 | bench `tdc` (CI) |

The TDC misses the plan's 5.5 ps at ss_hot with doubled wiring (`doc/failures/tdc-lsb-doubled-wiring.md`). The divider chain counted errors at ss_hot with doubled wiring until its inputs were buffered and its converter widened (`doc/failures/divider-doubled-wiring.md`).

## Corner crossings

`make dco-extras` and the other extras targets measure the figures that no row judges (see Figures outside CI). `make crossings` runs the shortest bench of each block outside CI at four crossings of the specification's ranges and writes [doc/crossings.md](doc/crossings.md), failures included. On revision 35e5850 (schematic, single-bench runs) 24 of its 28 runs met every row. At the ss process with resistors and capacitors at 0.85 the divider chain miscounts and the first DIV2 with doubled wiring reaches 5.24 GHz against 5.3 GHz. These cases stand in `signoff/pending` with their causes, and their notes are in `doc/failures/`. At the ff process with resistors and capacitors at 1.15 benches `divider` and `tdc` found no operating point there, and after their fixes both meet their rows in later single-bench runs.

## The transistor loop

Bench `loop` measures the DCO gain and the TDC's LSB and centre at the corner with its own short runs, retunes the preset fine code in the whole deck, and places the reference so that fb lags the measured TDC centre by 5 LSB when the loop closes. The start runs hold the logic in reset and measure the ring from 16 to 18 ns, after the starve bias has recovered from the ring's start, and the loop closes on the first reference edge after 17.7 ns (`doc/failures/loop-model-agreement-ff-cold.md`). Where the first retune misses by over half an LSB, the gain between the two start runs sets a second, whose fb edges are scaled from the last start run rather than simulated again, and the loop run measures its own preset frequency before the release (`preset_error_mhz`). The filter gains are those that the shipped controller sets for this plant. The bench runs `rtl/sievephase_ctrl.sv` in Icarus (through `model/controller.py`) from reset around a plant made of its own measurements: the lock band through the measured code and fine gain, the other bands of the code search and band 63 at their measured fine ends, the other bands from a straight line of period over band, the measured TDC, and the first fb edge of the tune run after the divider's release as the restart delay, with no band-switch hit. Once the controller has calibrated, learned its band steps and locked, the bench reads the calibrated operating pair from the register page and prints it with the bandwidth and margin that it gives on the measured gain (`kp_mant` to `ki_shift`, `gains_bandwidth_mhz`, `gains_margin_deg`). A controller without every register of the page fails the bench. It then runs the whole transistor deck, with the loop logic in Icarus through d_cosim. The run pauses where the lock flag rises and ends 31 reference periods later, so that at least 30 cycles follow the flag, and a loop that locks late still has 30 spare cycles beyond the predicted lock before the planned stop. It reports `locked` = 1 only when the lock flag has risen and stayed high with no loss-of-lock flag, the TDC code of every cycle after the flag lies within ±2 of its centre, the edge error at the TDC inputs stays within 2 LSB of its locked value, and fb has exactly one edge per reference period. The bench then runs the model from the same gains, measured DCO gain, centre and first error, and prints `step_error_pct`: each response less its own settled mean, the cycles from closing to the transistor lock flag compared, and the largest difference divided by the transistor step. Its lock-transient plot draws both responses. The same model run goes on to 3300 cycles and gives the period and peak-to-peak of the locked limit cycle. The bench prints the deterministic jitter `dj_pp_ps`, the TIE peak-to-peak of phase 0 at a lane sampler over the cycles after the lock flag against an ideal clock at 16 times the reference, only when that window is at least one period of the model's limit cycle and long enough to reach its whole excursion (`doc/loop-jitter.md`).

The deck holds 886 transistors, kit inverters included, 420 of them in the TDC, whose samplers now hold their outputs in a set/reset latch through precharge. The deck's operating point needs a 1 GΩ shunt on every node and four TDC nodes held at their rest values while it is found, because Newton's iterates through the TDC's two long inverter lines overflow the device model at ff_cold (`doc/failures/loop-operating-point-ff-cold.md`). Bench `tdc` drives and loads the TDC as the deck does, so that its centre predicts where the loop holds code 8. The deck runs with a largest step of 3 ps, KLU and a relative tolerance of 3e-3. At ff_cold a 3 ps step stops at every TDC decision, where the samplers regenerate, so the bench falls back to 2 ps there.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot comes from `make loop` on a fresh clone of revision 22ded79 with an empty HOME (schematic and model), which ended with exit status 0 after 26 minutes: the loop locked 92.5 ns after closing, model agreement 8.91 %, 4.75 mW. `signoff sim` at tt also judged the deterministic-jitter row, met at 5.57 ps, which the specification states at ss_hot only.

The tuning curves of the DCO at tt, at -40, 25 and 125 °C, are in `doc/plots/dco_tuning_tt.png`, made by `make plots`.

## Controller

The controller `sievephase_ctrl` in `rtl/` holds the start-up sequencer, the band search, the PI filter with its modulator, the lock detector, drift tracking, the self-test and the register block. It starts the DCO, finds its band by counting the divide-by-8 tap, interpolates the fine code from two counts, restarts the divider on a reference edge, closes the loop and pulls the phase in from the divider's restart delay, calibrates the loop gain in closed loop, learns the band step to each neighbour of the lock band, and raises `lock` only after the final relock. `rtl/README.md` gives its ports, registers, sequence and budget (837 cycles, 3.35 µs at 250 MHz on the nominal plant of its Icarus bench). In lock the filter adds a dither of ±2 TDC LSB over eight cycles to the captured error, so that the locked limit cycle is short enough for a transistor window to hold its largest excursion.

## Self-test on transistors

`make self-test` runs the self-test once on the locked transistor loop at tt, in two cases side by side with one ngspice thread each. Each case is a bench of its own (`self_test` and `self_test_skew`), which measures the gains, presets and reference placement as bench `loop` does and then runs the deck of bench `loop` with `self_test_cosim` in d_cosim. That top holds the loop logic of `loop_cosim` and the shipped `regs` and `self_test`. The whole `sievephase_ctrl` is not run, because its start-up sequence takes about 850 reference cycles before lock, several times the length of a transistor run.

The run writes the registers through the register port as a user would. Four reference cycles after the logic's release it writes TEST_WINDOW = 4, so that the test counts falling div8 edges over 16 reference cycles (32 ± 1 to pass) rather than the 256 cycles of the reset value. It pauses where the lock flag rises, writes CONTROL = 0x07 (start, with drift tracking and calibration left on) over one reference edge, points the port at STATUS and ends three reference periods after `test_done` rises. The bench reads `test_pass`, the count and STATUS from the logic's outputs and `dcd_flag` from the IP's output over the test window.

In the second case the duty-cycle detector sees ph0 at 45 % duty. The deck derives its top from `circuits/sievephase.sp` at run time and feeds the detector from a controlled source that rises with ph0 and falls when a copy of ph0, delayed by 93.75 ps (45 % of the 4.8 GHz period) on an ideal line, rises, so the detector input keeps 45 % whatever the duty of ph0 itself. A detector dummy (`tap_dcd`) keeps ph0's load, and the IP's cells are unchanged. The target prints both benches' progress, writes `build/self_test/summary.md` and fails when a case cannot run, when the first case does not pass with `dcd_flag` quiet, or when the second case is not failed with `dcd_flag` raised.

The run below is `make self-test` on revision 7eb49c0 at tt (schematic, both cases side by side on the shared machine). Both cases placed the reference as bench `loop` does (band 46, fine code 149 and 148, gains kp 9/2^4 and ki 49/2^11) and locked 92.5 ns after the release. The start write covered the reference edge at 115.8 ns, and the verdict came 70 ns (21 reference cycles) later. STATUS read back the same `test_pass`, with bit 3 set and bit 2 clear.

| Case | `test_pass` | div8 count (pass band) | `dcd_flag` in the window | Detector input duty | Locked through the test | CPU, self-test transient | CPU, whole bench |
|---|---|---|---|---|---|---|---|
| Detector on ph0 as built | 1 | 32 (31 to 33) | 0 | 51.18 % | yes | 21.2 min | 30.4 min |
| ph0 at 45 % into the detector | 0 | 32 (31 to 33) | 1 | 45.01 % | yes | 31.1 min | 41.6 min |

The target took 43 minutes from start to summary and passed. The skewed case fails on the flag alone, since its count is in the pass band. Its transient took about half again the CPU of the first case, from which it differs only in the skew elements. Two earlier runs are kept as notes. The first stopped in its start runs on a node name that voided the log (`doc/failures/self-test-node-name.md`). The second, on revision 8f20b11, gave the same verdicts with the detector input at 46.2 % rather than 45 % (`doc/failures/self-test-skew-duty.md`).

The start strobe rises where the lock flag rises, about 30 ps after a reference edge, and falls one period later, as a register master that launches on reference edges would drive it. The bench checks that each strobe covers exactly one reference edge. The self-test has been run on transistors at tt only.

## Flow

The controller goes through the stock OpenROAD flow for ASAP7 as bench `flow` (`make flow`). The figures are those of the routed logic, timed with parasitics that OpenRCX extracted from the routed wires. They say nothing about the analog blocks, which are not extracted. `flow/config.mk` synthesises at the slow corner and repairs and times at the slow and fast Liberty corners, `flow/constraints.sdc` holds the clocks (ref and fb at 300 MHz, div8 at 600 MHz), the port budgets, the crossings and a 5 % derate on early and late paths, and `flow/post_cts.tcl` repairs after the clock tree. `flow/report.tcl` then times the final database at both corners, measures the derate that the timing applies, counts the cells and gives power at the typical corner by group.

| Figure | Bench figure | Limit | Routed logic |
|---|---|---|---|
| Worst setup slack, slow and fast corners | `flow.setup_slack_ns` | at least 0 ns | 0.078 ns (slow), 0.383 ns (fast) |
| Worst hold slack, slow and fast corners | `flow.hold_slack_ns` | at least 0 ns | 0.048 ns (slow), 0.020 ns (fast) |
| Router violations | `flow.route_violations` | 0 | 0 |
| Derate in the timing | `flow.derate_pct` | at least 5 % | 5.00 % (measured) |
| Standard cells (fillers, decaps and taps left out) | `flow.cells` | none | 14,912 (besides 26,897 fillers and decaps and 976 taps) |
| Power at the typical corner | `flow.power_mw` | at most 2 mW (stretch) | 2.43 mW |
| of it in the clock tree | `flow.power_clock_mw` | none | 0.56 mW |
| of it in the registers | `flow.power_sequential_mw` | none | 0.36 mW |
| of it in the gates between them | `flow.power_combinational_mw` | none | 1.51 mW |
| of it in macros and pads | `flow.power_macro_pad_mw` | none | 0 mW (the block has none) |
| Analog power plus logic power (goal) | | at most 32 mW | 4.75 + 2.43 = 7.17 mW |

The figures come from bench `flow` in the CI run of revision e8486d3 (18.8 minutes of wall time and 43.7 of CPU on 4 threads, every core busy). A single run of revision c799367, before the operating pair was taken again at the end of the first acquisition, gave the same slacks with 14,817 cells and 2.65 mW. The analog power is bench `loop`'s figure at tt in CI.

### Power

Power is worked out by OpenSTA at the typical corner from stated activities, not from a simulation of the locked loop. The clocks switch at their SDC rates, and every static input (`rst_n`, the register port `reg_addr`, `reg_wdata` and `reg_we`, and `dcd_flag`) holds still. Each bit of the `tdc` bus toggles 0.125 times an fb cycle, as when two of its sixteen thermometer bits move each cycle around the locked code. The bench prints this activity as `flow.tdc_activity`. OpenSTA carries the activity through the gates and registers itself, and on the final database of the CI run of revision 54c76df it gave the 1,126 register outputs 1.04 × 10⁸ transitions a second on average, about one in three reference cycles. In lock most of the sequencer, the band search and the calibration hold still, so the figure is likely high. Before this change every input, `rst_n` and the register port included, toggled in 10 % of its clock's cycles, and the CI run of revision 556a67c gave 7.90 mW.

`flow.cells` counts every placed instance that is neither a spacer (fillers and decaps) nor a well tap, so tie cells, clock buffers and the buffers of the repairs are in it.

### Synthesis at each clock's period

The stock flow gives ABC one delay target for the whole design: it reads one period and passes it to a single `abc -D` call, so ref and fb cannot be mapped at 3.33 ns and div8 at 1.67 ns in one run. `ABC_CLOCK_PERIOD_IN_PS` holds div8's period, 1666 ps, which is also the budget of the filter path from fb's falling edge to the next div8 edge, so the ref and fb logic is mapped tighter than it needs. The 5 % derate on early and late paths is unchanged.

### Run time

| Stage | Wall time | CPU time |
|---|---|---|
| Synthesis (Yosys and ABC) | 0.7 min | 0.7 min |
| Floorplan, taps and power grid | 0.3 min | 0.3 min |
| Placement and its repair | 1.2 min | 2.0 min |
| Clock tree and the repair after it | 0.3 min | 0.5 min |
| Global routing and the repair after it | 1.2 min | 3.4 min |
| Detailed routing | 9.6 min | 35.0 min |
| Fill, GDS and the flow's final report | 1.1 min | 1.5 min |
| Whole flow, as bench `flow` measured it | 14.7 min | 43.8 min |

The stage times are those of the stock flow's logs in the single-bench run of revision c799367 on 4 threads, with other benches running on the machine. In the CI run of revision e8486d3, with every core busy, the flow took 18.8 minutes of wall time and 43.7 of CPU. Detailed routing takes about 65 % of the time. The placement runs at 30 % utilisation and a density of 0.50, which cut detailed routing from 15.2 to 10.9 minutes on the controller before its start-up was slimmed, and cost 12 ps of setup slack. The metric reports of every stage but the final one are skipped (`SKIP_REPORT_METRICS`), because no row reads them and bench `flow` checks only the final report's worst slacks against its own timing.

### Setup

Setup is met, by 0.078 ns at the slow corner. The PI filter's output is combinational from its capture registers on fb's falling edge to the modulator's register on the next div8 edge, half an fb period later, and that path is the worst. The next is the filter's capture itself (0.097 ns), where the TDC code's count and its encoding as a multiple of the gain word are formed in the half period after fb's rising edge. The filter adds the modulator's carry to its sum beside the clamp and hands the modulator the stepped fine code. `flow/config.mk` keeps the count before the capture and the level's sum as modules of their own (`SYNTH_KEEP_MODULES`), because ABC otherwise maps the flattened controller with one script that recovers area on every path shorter than the design's longest. Flattened, the filter before these steps missed by 0.746 ns in the CI run of 54c76df, with its sum mapped as chains of majority gates. The design, every attempt and its run are in `doc/failures/flow-filter-path.md`. The constraints treat ref as asynchronous to fb and div8, with false paths only to the first stage of each two-flop synchroniser and from `rst_n`, and the words that a handshake holds (the command, the reply and the div8 edge counts) bounded by one destination period. fb and div8 come from one divider chain and are timed as related clocks with 100 ps of extra uncertainty for the divider's delay.

### Planted fault

The layout fault `fault_layout` (`tests/faults/flow_derate_slip.patch`) gives the derate on cell delays only. With it applied to a scratch copy of revision 4231546, a single-bench run of bench `flow` measured a derate of 4.95 % (late 1.0497, early 0.9505), so row `flow_derate` fails on it. That run took 28.1 minutes of wall time and 52.8 minutes of CPU on 2 threads. In the CI run of revision 556a67c signoff's own fault check caught it.

![Routed controller](doc/plots/flow_layout.png)

The picture shows metals M1 to M5 of `6_final.gds` from the run of c799367 and is generated by `make flow-plot`.

## Phase-domain model

The model in `model/` (NumPy, SciPy, and the shipped RTL in Icarus through cocotb) takes every parameter from transistor runs that bench `model` makes at the corner: the DCO's band table, fine gain and drift-switch hit, its frequency at five temperatures, the TDC's LSB, span and centre, the divider restart delays over a whole DCO period, and the ring's impulse sensitivity and device noise. `model/README.md` gives its equations. The jitter figures are estimates, since ngspice has no periodic noise analysis and its devices are silent in a transient. Phase noise by source at tt is in `doc/plots/phase_noise_tt.png`.

Bench `logic` closes the controller's loops around the model's plant with three generated plants committed in `tests/cases/` (fine LSB 0.64 to 1.88 MHz, TDC LSB 3.07 to 4.80 ps). Its 24 self-checking cases cover cold starts at 250 and 300 MHz over the restart spread, a reference that the DCO cannot reach, drift with band switches, an end band, a neighbour band that the fine array cannot reach, reset in operation, loss of lock and recovery, the self-test passing and failing, and refused register writes. The reset test in Icarus counts unknown output bits after reset.

## Getting started

The sign-off tool `signoff` must be on the PATH; the project needs it and does not ship it. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open rows in `signoff/pending`. ngspice 45 with the Icarus link (ivlng), Icarus Verilog 13 and the ASAP7 kit under `$PDK_ROOT` are also needed, and the Python packages of `requirements.txt` (NumPy, SciPy, matplotlib, pytest and cocotb, which runs the controller in Icarus for the model and the logic bench).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic, runs the whole transistor loop at tt and leaves `doc/plots/lock_transient_tt.png` |
| `make test` | installs the Python packages, builds the logic, runs the unit tests and the Icarus benches, then `signoff run signoff/sievephase.toml` |

`.ci/run` calls `make test` and prints `signoff/pending`. Other targets are `make rtl`, `make rtl-test`, `make pytest`, `make model` (bench `model` at tt), `make model-plots` (the phase-noise plot), `make loop-step` (the locked ss_hot loop rerun at a 1 ps step, outside CI), `make loop-behavioural` (the loop on behavioural stand-ins), `make self-test` (the self-test on the locked transistor loop at tt, outside CI), `make plots` (the DCO tuning curves at -40, 25 and 125 °C) and `make flow` (bench `flow` and the picture of the routed controller). `make crossings` runs the shortest bench of each block (`dco`, `divider`, `tdc`, `phases`, `dcd`, `div2` and `bias`) outside CI at four crossings of the corners, slow and cold, fast and hot at low supply, and the passives against the transistors at each end, two runs at a time, and writes `doc/crossings.md`. It took about 150 minutes of CPU on revision 35e5850.

## Continuous integration

`.ci/run` installs the Python packages, runs `make test` (unit tests, Icarus benches and the whole `signoff run`) and prints `signoff/pending`. The benches run side by side on the machine's 8 cores, one ngspice thread each (bench `flow` runs the stock flow on 4), in the order of the rows, so the loop, logic, flow and model benches start first. The budget below is in thread-minutes as CI runs the bench, every core busy, all its corners and temperature ends together. Its sum, 499 thread-minutes, is 62 minutes of the 8 cores, and the layout fault repeats the flow after that.

| Bench | Runs | Budget | Measured |
|---|---|---|---|
| `loop` | 3 | 105 | 90.8 (26.3 at tt, 25.4 at ss_hot, 39.1 at ff_cold; 18.8, 17.1 and 29.8 of them in the loop runs) |
| `model` | 3 | 60 | 37.8 (12.0 at tt, 11.4 at ss_hot, 14.4 at ff_cold) |
| `flow` | 1 on 4 threads | 100 | 43.7, in 18.8 minutes of wall time |
| `logic` | 1 | 16 | 5.0 |
| `dco` | 6 | 24 | 17.6 (2.5 to 3.3 a run) |
| `divider` | 12 | 72 | 40.5 (2.3 to 4.9 a run) |
| `tdc` | 6 | 36 | 27.1 (4.0 to 5.1 a run) |
| `phases` | 6 | 42 | 28.4 (3.1 to 6.9 a run) |
| `div2` | 4 | 20 | 18.8 (4.1 to 5.3 a run) |
| `dcd` | 3 | 18 | 10.5 (3.4 to 3.6 a run) |
| `bias` | 6 | 6 | 6.4 (1.0 to 1.1 a run), wall time above its budget of 6; its CPU was not measured |

The loop, model, flow and logic figures are those that the benches printed in the CI run of revision e8486d3 described below. The block benches print no CPU, so their figures are the wall times of their runs in the same CI run, from the first to the last file that each run wrote, one ngspice thread a run with every core busy. Where a bench prints its CPU, that wall time came out 10 to 20 % above it (bench `loop` at tt 30.6 against 26.3 minutes, bench `model` at tt 14.5 against 12.0), so these figures are upper bounds. Each block bench's `minutes` is at least 15. Bench `logic` took 5.0 minutes once the level's final addition was written as one `+` again (Icarus ran its explicit prefix loop about eight times slower), so its budget of 16, which held the 14.6 minutes of the CI run of 54c76df, now has room. The budget of `div2` gave 8 of its unused minutes to it.

The whole `.ci/run` of revision e8486d3 in a clean clone on this machine, with no other work running, took 3466 s (58 minutes) and passed: the spec took 2610 s and ended with 35 of 36 items met, `tdc_lsb_wire2x` open as listed, and the three planted faults took 820 s and were all caught. The last line read SIGNOFF OPEN. The ff_cold loop, at 39.1 minutes of CPU, was the longest bench, and the layout fault's second flow the longest fault. The landing run of the previous revision, 319bc1c, passed in 3771 s.

The loop deck's cost per ns of simulated time, which a review run had found doubled to about 12 s, was measured again on revision 27bbd77 at tt. A 120 ns piece of the loop run took 5.7 s of CPU per ns (3 ps steps, 3.8 Newton iterations a step, 90 % of it in device evaluation), and the whole bench took 30.6 minutes beside three other runs, as in the CI run of 556a67c. The doubling was not seen here and its cause was not found. ngspice also held every node of the 890 devices in memory, 810 MB for 120 ns, so the loop decks now keep only the vectors that they write (39 MB), which saved 4 % of the CPU. A loop run at the 2 ps step of ff_cold uses a relative tolerance of 2e-3, because the CI run of 54c76df stopped there on a step too small at 3e-3.

Earlier runs: revision 54c76df ended its spec in SIGNOFF ERROR after 2781 s on the ff_cold loop's stop and was not run to its end; revision 0c80b98 took 4972 s (83 minutes), 3722 s of it for the spec and 1208 s for the faults, all three caught; revision 556a67c took 5451 s (91 minutes) alone on the machine; revision 65b8b7f took 4314 s (72 minutes).

### Figures outside CI

CI measures only the figures that a row judges, each exactly as before (same codes, seeds, temperatures, windows, search ends, loads and wiring). Each block bench takes the argument `extras` to measure its other figures instead, as bench `BENCH_extras` in `signoff/sievephase.toml`, and `make BENCH-extras` runs it at the corners below, two runs at a time, and writes `doc/extras/BENCH.md` with every run, failed runs included. No row judges these figures. The tables in `doc/extras/` now hold one run of each target's bench at tt (single-bench runs of revision 230507c, schematic), made to show that each moved measurement runs, and `make BENCH-extras` replaces them with every corner. `doc/extras/bias.md` is already the whole target, which took under a minute on revision 1cf0c06, and `doc/extras/model.md` holds one run at tt of revision e3198e0.

| Target | Figures | Corners | CPU of one run at tt |
|---|---|---|---|
| `make dco-extras` | fine LSB, largest band step, supply sensitivity, power at the code nearest 4.8 GHz, start from rest and from the latch (`started`), drift-switch hit | every corner at -40 and 125 °C | 7.5 minutes |
| `make divider-extras` | divider power, restart count, t_CKQ of each DIV2 and the least t_CKQ margin, restart spread and mean | every corner at -40 and 125 °C, wire x1 and x2 | 6.1 minutes |
| `make tdc-extras` | centre of code 8 at the reference period, DNL, span, settling, power | every corner, wire x1 and x2 | 6.4 minutes |
| `make phases-extras` | phase buffer power, lowest and highest seed frequency | tt, wire x1 and x2 | 4.3 minutes |
| `make div2-extras` | divide-by-8 highest frequency and its DIV2 power | tt | 4.0 minutes |
| `make dcd-extras` | trip and quiet margins of the DC trip points, duty error of the calibrated clock | every corner | 3.7 minutes |
| `make bias-extras` | output currents, istarve and supply current at the operating point | every corner at -40 and 125 °C | under 0.1 minute |
| `make model-extras` | locked limit cycle of the model at 4.8 GHz over its candidate gains: period, whether it repeats, peak-to-peak, covering window, chosen gains and their loop | every corner | 11.8 minutes (the model's parameter runs included) |

Bench `model` runs its own drift switches on the ring at each corner for the switch hit that its temperature ramp uses. No bench in CI measures the DCO's supply sensitivity any longer, and `make dco-extras` gives it.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the levels `dco.sp`, `divider.sp`, `tdc.sp`, `phases.sp` and `sievephase.sp`; `circuits/README.md` gives the netlist conventions |
| `rtl/` | the controller `sievephase_ctrl` and its modules, and the co-simulation tops `loop_cosim` and `self_test_cosim`; `rtl/README.md` |
| `benches/` | the command benches that `signoff` runs, and the lane load `lanes.inc` |
| `flow/` | the controller's stock-flow configuration, constraints, repair after the tree, final report and layout picture |
| `tools/` | `apply_junction_rule.py`, which writes the junction rule of `circuits/README.md` onto every transistor of `circuits/` |
| `sievephase/` | the bench library: ngspice runs, edge measurements, loop gains, co-simulation lines |
| `model/` | the phase-domain model, its plant and the cocotb harness around the controller; `model/README.md` |
| `tests/` | unit tests of every measurement, the Icarus benches in `tests/rtl/`, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the open rows |
| `doc/` | the datasheet, the design review table, design notes, notes on failures met, plots |
