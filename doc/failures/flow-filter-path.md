# Filter path from the TDC code to the modulator

The PI filter's output `level` is combinational. It runs from the filter's capture registers on fb's falling edge through the filter sum and the clamp of `loop_filter`, and then through the modulator's carry into its output register `modulator.codes` on the next rising edge of div8. fb is div8 halved in the same divider chain, so that edge comes half an fb period (1.67 ns) after the launch, less 100 ps of inter-clock uncertainty. The code change must reach the DCO one reference period after the TDC samples, because `sievephase/loopgain.py` sets the bandwidth and margin with that delay. A register on `level` would close the path at once, but it adds a reference period to the loop delay and costs about 7° of the 59.2° phase margin, so the path is shortened instead.

A miss on this path is a functional fault, not only a timing figure. The div8 edge half an fb period after the capture would load a half-settled fine code, so the DCO would run one div8 period on a wrong code every reference cycle. The RTL simulations do not show it, because they have no gate delays.

## Cause

The first filter counted the TDC's ones after the capture register, scaled the dithered error by each gain with a general multiplier and a 34-bit variable shift, summed the integrator and proportional terms through two clamped sums, and the modulator added the 16-bit fraction to its residue before the carry could reach the fine code. At about 40 ps a gate at the slow corner that is about 70 gate levels, 3.3 ns against 1.67 ns.

The rebuilt filter (attempt 3) was short enough in logic, but the mapping then set the figure. The stock flow runs ABC on the flattened controller with one script that reads no delay target. ABC keeps the design's longest path fast and recovers area on every shorter one, and the filter's path is far from the controller's longest. With the slimmer start-up beside it, the routed netlist held the level's carry-save tree and prefix adder as chains of majority gates, about 55 gate levels.

## Fix

The path now starts from registers that already hold the encoded error and the gain words:
- The ones count, its encoding as a multiple of a gain word for the plain and the dithered error, the span-end flags and the slip flags are formed before the capture register, between fb's rising edge (where the TDC samples) and its falling edge. The dither switch picks one of the two captured multiples.
- Each gain is held as a word (mantissa shifted by 16 - shift), together with the sum of the proportional and integral words for each raised setting (x1 and x1, x2 and x4, x1 and x8, x2 and x8). The words are loaded from the gain inputs on every fb falling edge, so a new gain acts one edge later than before.
- The dithered error (-10 to 10) is a sign and two shifted copies of the word (7 is 8 - 1). The level is the integrator register plus that multiple of the one word for both gains, the slip step and the calibration offset, in a carry-save tree with one prefix adder and the clamp. The integrator's own update is summed on the fb to fb path.
- The modulator takes its carry from the fraction that it registered on the previous div8 edge, so the fraction enters the fine code one div8 period later. The filter adds that carry to the sum's whole part beside the clamp and returns the stepped code (`stepped`), which the modulator registers, so that the increment no longer waits for the clamp.
- `drift_track` holds its settling flag in a register, because the flag selects the gain word.

The mapping is fixed in `flow/config.mk`. `SYNTH_KEEP_MODULES` keeps two modules of `rtl/loop_filter.sv` out of the flattening, so that ABC maps each on its own and for its own delay: `code_count` (count, encoding and flags before the capture) and `level_sum` (gain modes, word select, the sum, the clamp and the stepped code). Slang names a module after its instance, so the variable names them as `level_sum$sievephase_ctrl.filter.level_adder` and so on. The constraints are unchanged.

The level equals the old filter's output except where the integrator sum alone leaves the fine range and a slip step or the calibration offset acts against it, because the old filter clamped the integrator sum before it added the proportional term. A comparison of the two filters over 200,000 fb cycles with random codes, bubbles, holds, raised gains, slips, offsets, shifts, loads and pull-ins gave equal levels, integrators and errors on every compared cycle. The cycles that it left out were those where the old inner clamp acted and the two edges after a gain change. The later steps (kept modules, the stepped code, the encoding before the capture) leave the outputs of the filter and the modulator as they were on every cycle, and the Icarus testbenches (`make rtl-test`) print the same as before, besides the new checks of the stepped code.

## Attempts

| Attempt | Design | Setup slack, slow corner | Run |
|---|---|---|---|
| 1 | first filter, the kit's full-adder map (ripple chains of FAx1 and HAxp5) | -3.865 ns routed (-3.85 ns at the floorplan) | bench `flow` single, revision 98079ab |
| 2 | first filter, generic adders mapped by ABC (`ADDER_MAP_FILE` empty) | -1.610 ns routed (-1.66 ns at the floorplan), hold 0.010 ns | bench `flow` single |
| 3 | count before the capture, gain words, one carry-save sum, carry from the previous fraction | -0.119 ns routed (-0.112 ns at the floorplan), hold 0.018 ns, 0 violations | bench `flow` single, revision 6dac441 |
| 3, sparser placement | the same at 30 % utilisation and 0.50 density | -0.131 ns routed, hold 0.020 ns, 0 violations | bench `flow` single, revision 6dac441 with the placement of 6e54655 |
| 3, slimmer start-up | the same filter beside the slimmer start-up | -0.746 ns routed (-0.764 ns at the floorplan) | bench `flow` single, revision 8a0a669, and CI of 54c76df |
| 4 | the level's sum alone kept as a module | -0.266 ns at the floorplan | floorplan only, revision c3e35cc with `SYNTH_KEEP_MODULES` |
| 5 | gain modes, word select and the preset's bypass moved into the kept module | -0.115 ns at the floorplan | floorplan only, scratch copy of c3e35cc |
| 6 | attempt 5, and the modulator's increment kept as a module of its own | 0.004 ns on the filter path at the floorplan, but -0.090 ns on the count before the capture, still flattened | floorplan only, scratch copy of 8793a92 |
| 7 | attempt 6, and the count before the capture kept | -0.061 ns at the floorplan | floorplan only, revision 8793a92 with the three modules kept |
| 8 | attempt 7 with the gain modes formed in the level's module | 0.022 ns at the floorplan (scratch copy of the same logic); -0.016 ns after the repair after the tree and -0.053 ns after the repair after global routing | bench `flow` single, revision 5bdab42, stopped in detailed routing |
| 9 | attempt 8 with the error encoded before the capture | 0.023 ns on the filter path at the floorplan, -0.050 ns before the capture | floorplan only, revision a79f1ef |
| 10 | attempt 8 with the modulator's carry fed into the level's module (stepped code) | 0.080 ns at the floorplan | floorplan only, revision b9ec525 |
| 11 | attempt 10 with the error encoded before the capture | 0.053 ns routed (0.065 ns on the filter path, the worst on the encoding before the capture), 0.364 ns at the fast corner, hold 0.019 ns, 0 violations | bench `flow` single, revision 3216c34 |
| 11, registered modes | attempt 11 with the pull-in's two states held in registers of their own | 0.073 ns on the filter path at the floorplan, against 0.113 ns without them | floorplan only, scratch copy of 3216c34 |
| 12 | attempt 11 with the final add written as an add, which the stock flow maps as a Kogge-Stone prefix adder | **0.078 ns routed** on the filter path (0.105 ns at the floorplan), 0.097 ns on the encoding before the capture, 0.383 ns at the fast corner, hold 0.020 ns, 0 violations | bench `flow` single, revision c799367 |

The floorplan figures come from the stock flow run only through floorplan (synthesis, and the floorplan's repair by sizing and pin swaps), timed at the slow corner with ideal clocks. They ran 0.05 to 0.08 ns above the routed figure on the filter path, mostly because the clock tree reaches fb's falling-edge registers through an inverter and a deeper tree than div8's, which leaves the filter's launch later than the modulator's capture. The path from the `tdc` port to the capture gains as much after the tree, because its input delay is set against the ideal edge: it was -0.054 ns at the floorplan in attempt 11 and 0.053 ns routed. Keeping the count's module (attempt 7) moved the filter path itself by 65 ps, through the mapping of the rest of the design alone, so a floorplan figure ranks variants only roughly.

## Simulation time

Attempt 11 wrote the level's final add, as before, as a prefix network in a function with two nested loops, and used the same sum for the integrator. Icarus reruns such a function on every change of an input, so `sievephase_ctrl_tb` took 60 s of CPU on revision bed5fc3, against 41 s on the revision before these attempts, and a single run of bench `logic` on bed5fc3 hit its 20 minutes after 19.4 minutes of CPU, before its last cases. Attempt 12 writes the add as an add. The stock flow maps it as a Kogge-Stone prefix adder (its `lcu_kogge_stone.v` map) before ABC, so the explicit network only repeated that, and `sievephase_ctrl_tb` takes 7.6 s. Every Icarus testbench prints the same as with the explicit network. A single run of bench `logic` on c799367 passed its 26 cases with no failure in 4.8 minutes of CPU, against 14.6 in the CI run of 54c76df, and its first 19 cases printed the same lines as the stopped run of bed5fc3.

## Margin

Attempt 12 meets setup by 0.078 ns at the slow corner, on the filter's path to the modulator, with the error's encoding before the capture at 0.097 ns. The TDC input delay of 1000 ps is unchanged. Bench `tdc_extras` gives a settling time of 325 ps at ss_hot on the schematic (single run on revision 6dac441), so a smaller input delay would be supported if a later change takes the margin of the path before the capture.
