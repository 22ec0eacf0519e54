# TDC bench without an operating point at ff -40 C with resistors and capacitors at 1.15

At the crossing of the ff process (0.735 V, -40 C) with every resistor and capacitor at 1.15 of nominal, bench tdc stopped at the operating point of its first deck (`tdc_coarse`), with ngspice naming `rin`, the receiver input behind the 50 ohm source, after gmin and source stepping failed. It printed no figure. This is the single-bench schematic run of `make crossings` on revision 35e5850 (crossing `ff_passives_high` in `doc/crossings.md`), and the bench stopped the same way on revision d392c74. The bench passes at ff_cold itself.

## Cause

The failure matches the note on the loop deck without an operating point at ff_cold, where Newton's iterates through the TDC's long inverter lines overflowed the device model. Every corner's deck needs dynamic gmin stepping, so the solve sits close to failing everywhere. Scratch reruns of the failing deck, with a 20 ps transient and each corner's own header, gave:

| Change | Crossing | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| none | fails at `rin` | converges | converges | converges |
| `itl1=2000 itl2=2000` | converges | converges | converges, after source stepping | fails |
| `itl2=2000` | converges | converges | converges, after source stepping | fails |
| `gminsteps=100`, `gminsteps=0` or `noopiter` | fails | | | fails |
| `srcsteps=100` | fails | | | converges |
| `.ic` on the four TDC nodes that bench loop holds | converges | converges | converges | converges |

The iteration limits that first looked like the cure move the failure to ff_cold, so they were not taken. The held nodes also converge with doubled wiring at tt, ss_hot and ff_cold.

## Fix

Every deck of bench tdc holds the four nodes that bench loop holds while the operating point is found (`rest_hold` in `sievephase/tdc.py`, taken by `deck` and `sweep` with `hold`):

| Node | Held at | Cuts |
|---|---|---|
| `xtdc.rb1` | vdd | the ref line at the ref buffer |
| `xtdc.o1` | vdd | the fb line at the offset chain |
| `xtdc.r8` | 0 | the ref line in half |
| `xtdc.f8` | 0 | the fb line in half |

Both ref and fb are low at time 0 in every deck of the bench, so these are the levels of the solution itself, and the hold ends at time 0. Bench model shares the deck and does not hold the nodes, so its runs are unchanged.

## Result

The crossing run on revision e6b1a8c (`signoff sim signoff/sievephase.toml tdc --corner ff_cold --at temp=-40 --at rscale=1.15 --at cscale=1.15`, schematic) met rows tdc_codes and tdc_saturation, with 0 missing codes, 0 saturation errors, an LSB of 3.263 ps, a centre of -3.32 ps, a largest DNL of 0.23 LSB and a span of 48.9 ps.

The held nodes change the tt figures only beyond the digits that signoff prints. Bench tdc at tt on revision e6b1a8c (`signoff sim signoff/sievephase.toml tdc --corner tt`, schematic) and the CI run of d392c74 without the hold gave:

| Figure | d392c74, no hold | e6b1a8c, held |
|---|---|---|
| missing_codes, saturation_errors | 0, 0 | 0, 0 |
| lsb_ps | 3.93113 | 3.93113 |
| centre_ps | -4.19715 | -4.19716 |
| dnl_lsb_max | 0.222267 | 0.222265 |
| span_ps | 58.967 | 58.967 |
| settle_ps | 227.669 | 227.669 |
| power_mw | 0.0108275 | 0.0108275 |

The progress lines of the two runs, the transition ranges and the codes beyond the span and through the 300 MHz period included, are the same, and the two differences lie in the sixth digit.
