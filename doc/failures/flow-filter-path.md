# Filter path from the TDC code to the modulator

The PI filter's output `level` is combinational. It runs from the TDC code register `filter.code` (fb falling edge) through the ones count, the dither, the two scaled products with their variable shifts, the clamps and the sums of `loop_filter`, and then through the modulator's fraction adder into the output register `modulator.codes` on the next rising edge of div8. fb is div8 halved in the same divider chain, so that edge comes half an fb period (1.67 ns) after the launch. In the routed controller the path takes about 5 ns at the slow corner, and setup misses by 3.86 ns (fb to fb paths of the same cone, such as the calibration's registers, miss by about 1 ns). No repair can close it, and the stock flow's repair after global routing spent more than ten minutes on it without gain, so the flow caps the setup repair after the clock tree and skips the repair after global routing.

A miss on this path is a functional fault, not only a timing figure. The div8 edge half an fb period after the code changes would load a half-settled fine code, so the DCO would run one div8 period on a wrong code every reference cycle. The RTL simulations do not show it, because in zero-delay simulation the modulator already takes the new `level` on the div8 edge that falls together with fb's falling edge, half an fb period earlier than any silicon could.

The fix is a register on `level` in the fb domain, so that the modulator reads a settled word. It adds one reference cycle (3.3 ns) to the loop's delay, which costs about 7° of phase margin at the present crossover, and the margin is 59.2° against the 55° row. The gains must therefore be set again and the model, loop and logic benches run again with the register in place. That has not been done, so `flow_setup` stays open.

## Attempts

| Attempt | Synthesis | Setup slack, slow corner | Run |
|---|---|---|---|
| 1 | the kit's full-adder map (ripple chains of FAx1 and HAxp5, 60 half and 42 full adders on the worst path) | -3.865 ns routed (-3.85 ns at the floorplan) | bench `flow` single, revision 98079ab |
| 2 | generic adders mapped by ABC against the div8 period (`ADDER_MAP_FILE` empty, `ABC_CLOCK_PERIOD_IN_PS` = 1666) | -1.610 ns routed (-1.66 ns at the floorplan), hold 0.010 ns, 0 violations, 7.90 mW | bench `flow` single on the same RTL with the second setting |

The second setting is kept, and the filter path still needs about 3.3 ns at the slow corner against its 1.67 ns. At about 40 ps a gate there, a PI filter with a ones count, a product, a shift and two clamped sums in series needs about 70 gate levels, so no synthesis setting can fit it into half a reference period. The path's budget has to grow, which only a register stage on the filter output (with the gains set again for the longer loop delay) or a code capture earlier than fb's falling edge can give.
