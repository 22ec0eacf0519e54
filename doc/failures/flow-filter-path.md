# Filter path from the TDC code to the modulator

The PI filter's output `level` is combinational. It runs from the filter's capture registers on fb's falling edge through the filter sum and the clamp of `loop_filter`, and then through the modulator's carry into its output register `modulator.codes` on the next rising edge of div8. fb is div8 halved in the same divider chain, so that edge comes half an fb period (1.67 ns) after the launch, less 100 ps of inter-clock uncertainty. The code change must reach the DCO one reference period after the TDC samples, because `sievephase/loopgain.py` sets the bandwidth and margin with that delay. A register on `level` would close the path at once, but it adds a reference period to the loop delay and costs about 7° of the 59.2° phase margin, so the path is shortened instead.

A miss on this path is a functional fault, not only a timing figure. The div8 edge half an fb period after the capture would load a half-settled fine code, so the DCO would run one div8 period on a wrong code every reference cycle. The RTL simulations do not show it, because they have no gate delays.

## Cause

The first filter counted the TDC's ones after the capture register, scaled the dithered error by each gain with a general multiplier and a 34-bit variable shift, summed the integrator and proportional terms through two clamped sums, and the modulator added the 16-bit fraction to its residue before the carry could reach the fine code. At about 40 ps a gate at the slow corner that is about 70 gate levels, 3.3 ns against 1.67 ns.

## Fix

The path now starts from registers that already hold the count and the gain words:
- The ones count, the span-end flags, the slip flags and the dither's sign for the next step are formed before the capture register, between fb's rising edge (where the TDC samples) and its falling edge.
- Each gain is held as a word (mantissa shifted by 16 - shift), together with the sum of the proportional and integral words for each raised setting (x1 and x1, x2 and x4, x1 and x8, x2 and x8). The words are loaded from the gain inputs on every fb falling edge, so a new gain acts one edge later than before.
- The dithered error (-10 to 10) is a sign and two shifted copies of the word (7 is 8 - 1). The level is the integrator register plus that multiple of the one word for both gains, the slip step and the calibration offset, in a carry-save tree with one prefix adder and the clamp. The integrator's own update is summed on the fb to fb path.
- The modulator takes its carry from the fraction that it registered on the previous div8 edge, so the fraction enters the fine code one div8 period later.
- `drift_track` holds its settling flag in a register, because the flag selects the gain word.

The level equals the old filter's output except where the integrator sum alone leaves the fine range and a slip step or the calibration offset acts against it, because the old filter clamped the integrator sum before it added the proportional term. A comparison of the two filters over 200,000 fb cycles with random codes, bubbles, holds, raised gains, slips, offsets, shifts, loads and pull-ins gave equal levels, integrators and errors on every compared cycle. The cycles that it left out were those where the old inner clamp acted and the two edges after a gain change.

## Attempts

| Attempt | Design | Setup slack, slow corner | Run |
|---|---|---|---|
| 1 | first filter, the kit's full-adder map (ripple chains of FAx1 and HAxp5) | -3.865 ns routed (-3.85 ns at the floorplan) | bench `flow` single, revision 98079ab |
| 2 | first filter, generic adders mapped by ABC (`ADDER_MAP_FILE` empty) | -1.610 ns routed (-1.66 ns at the floorplan), hold 0.010 ns | bench `flow` single |
| 3 | count before the capture, gain words, one carry-save sum, carry from the previous fraction | -0.119 ns routed (-0.112 ns at the floorplan), hold 0.018 ns, 0 violations | bench `flow` single, revision 6dac441 |
| 3, sparser placement | the same at 30 % utilisation and 0.50 density | -0.131 ns routed, hold 0.020 ns, 0 violations | bench `flow` single, revision 6dac441 with the placement of 6e54655 |

The floorplan figures come from the stock flow run only through floorplan. Two further variants of attempt 3 were run only that far. Multiplying the word by the count bit by bit, without the decode, gave -0.102 ns on the level path but left the count itself at -0.130 ns before its capture. Decoding the count before the capture, which fits only if the TDC input delay is cut from 1000 to 700 ps, gave -0.089 ns.

## Open

Attempt 3 misses by 0.12 ns at the slow corner. The repair after the clock tree stops near -0.12 ns, and the repair after global routing does not close it either. Two points limit the mapping. ABC maps the whole design with one script that reads no delay target (the speed script has no `{D}`, and runs at 1300 and 1666 ps gave the same netlist), so it recovers area on every path shorter than the design's longest, this path among them. It also sees no input delay, so the count before the capture gets the same treatment. The remaining choices are to feed the modulator's carry into the filter sum (a port on both modules, about 0.1 ns), to synthesise the filter as a module of its own so that ABC maps it for delay, or to cut the TDC input delay, which bench `tdc_extras` supports (its settling time is 325 ps at ss_hot on the schematic, single run on revision 6dac441).

With the slimmer start-up merged beside attempt 3 (revision 8a0a669), a single run of bench `flow` gave -0.746 ns at the slow corner on the same path, from `filter.count` to `modulator.codes`. The filter's RTL was unchanged, and the routed netlist carries the level's sum as chains of majority gates, so the carry-save tree and the prefix adder did not survive the mapping. The mapping for area, not the filter's logic depth, sets this figure, and the next attempt is to map the filter for delay on its own.
