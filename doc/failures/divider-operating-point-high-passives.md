# Divider bench without an operating point at ff -40 C with resistors and capacitors at 1.15

At the crossing of the ff process (0.735 V, -40 C) with every resistor and capacitor at 1.15 of nominal, bench divider stopped at the operating point of its first deck (`divider_ends`), with ngspice naming `xbias.vn` after gmin and source stepping failed. It printed no figure. This is the single-bench schematic run of `make crossings` on revision 35e5850 (crossing `ff_passives_high` in `doc/crossings.md`). The bench passes at ff_cold itself.

## Cause

The bench sets the bias core's nodes near their running values (`vn` 0.3 V, `vp` vdd - 0.4 V, `vm` 0.46 V), which were found at the sign-off corners. At this crossing the bias runs at 14.2 uA on itail1, against 19.0 uA at ff_cold, so its nodes sit further from that nodeset. Scratch reruns of the failing deck alone, with a 20 ps transient and the crossing's own header, gave:

| Change | Operating point |
|---|---|
| none | fails at `xbias.vn` |
| nodeset on `xbias.src` removed | fails at `xbias.vn` |
| `gmin=1e-10 rshunt=1e9`, the options of the DCO bench's decks | converges |

## Status

Not fixed in the bench. The options change every deck of the divider chain, which benches divider and model share, so it needs those benches rerun at the sign-off corners before it can go in. With those options added in a scratch copy, bench divider ran through at this crossing (schematic, single-bench run) and met row divider_chain: 0 wrong div8 and 0 wrong fb counts at code 0/0 (2.71 GHz), 63/255 (7.64 GHz), 31/128 (3.99 GHz) and 43/128 (4.81 GHz), a least t_CKQ margin of 77.1 % in the first DIV2, and a restart spread of 196 ps.
