# TDC bench without an operating point at ff -40 C with resistors and capacitors at 1.15

At the crossing of the ff process (0.735 V, -40 C) with every resistor and capacitor at 1.15 of nominal, bench tdc stopped at the operating point of its first deck (`tdc_coarse`), with ngspice naming `rin`, the receiver input behind the 50 ohm source, after gmin and source stepping failed. It printed no figure. This is the single-bench schematic run of `make crossings` on revision 35e5850 (crossing `ff_passives_high` in `doc/crossings.md`). The bench passes at ff_cold itself.

## Cause

The failure matches the note on the loop deck without an operating point at ff_cold, where Newton's iterates through the TDC's long inverter lines overflowed the device model. Scratch reruns of the failing deck alone, with a 20 ps transient and the crossing's own header, gave:

| Change | Operating point |
|---|---|
| none | fails at `rin` |
| `itl1=2000 itl2=2000`, as in the divider and div2 benches | converges |
| `.ic` on the four TDC nodes that bench loop holds (`rb1` and `o1` at vdd, `r8` and `f8` at 0) | converges |

## Status

Not fixed in the bench. The deck is shared with benches model and loop through `sievephase/tdc.py`, so a change needs those benches rerun at the sign-off corners before it can go in. With `itl1=2000 itl2=2000` added to that deck in a scratch copy, bench tdc ran through at this crossing (schematic, single-bench run) with 0 missing codes, 0 saturation errors, an LSB of 3.26 ps and a centre of -3.3 ps.
