# Divider miscounts at ss 125 C with resistors and capacitors at 0.85

At the crossing of the ss process (0.665 V, 125 C) with every resistor and capacitor at 0.85 of nominal, the divider chain miscounts. These figures come from the schematic, in the single-bench runs of `make crossings` on revision 35e5850 (crossing `ss_passives_low` in `doc/crossings.md`).

| Bench | Figure | At the crossing | At ss_hot (CI) |
|---|---|---|---|
| divider | wrong div8 and fb counts, code 0/0 (2.05 GHz) | 6 and 3 | 0 and 0 |
| divider | wrong div8 and fb counts, code 63/255 (5.73 GHz) | 5 and 2 | 0 and 0 |
| div2 | highest input frequency, nominal wiring | 11.0 GHz | 15 GHz, the search's end |
| div2 | highest input frequency, doubled wiring | 5.24 GHz (row div2_high_wire2x needs 5.3) | 10.3 GHz |
| div2 | lowest input frequency | 1 GHz, the search's end | 1 GHz |

Bench divider stopped after its first run, since an output no longer toggled once per rising clock edge, so it printed no figure. In that run the second DIV2's outputs lost their difference within 2 ns of the start and stayed within 1.2 mV of each other to the end at 44 ns, while the first DIV2 kept a differential swing of 0.18 V. This is the balanced state of the note on the second DIV2 stalling at ss 125 C. The first DIV2's differential output rose through zero three times in every two input periods, where a divide-by-2 rises once, and the stalled stage that it drives may cause this.

## Cause

The resistors set it, not the capacitors. Bench div2 at ss, 0.665 V, 125 C with the two scales apart (schematic, single-bench runs on revision 35e5850) gave:

| rscale | cscale | Highest input frequency, nominal wiring | Doubled wiring |
|---|---|---|---|
| 0.85 | 0.85 | 11.0 GHz | 5.24 GHz |
| 0.85 | 1.15 | 8.51 GHz | does not divide at 4.8 GHz |
| 1.15 | 0.85 | 15 GHz, the search's end | 13.7 GHz |
| 1.15 | 1.15 (ss_hot) | 15 GHz, the search's end | 10.3 GHz |

The bias is a constant-gm reference, so its currents scale as one over its resistor. With rscale at 0.85 the bias bench gives 24.3 uA on itail1 and 55.4 uA on ils1, against 20.5 uA and 43.6 uA at ss_hot. R_D falls by the same factor, so the DIV2 swing should hold, yet the first DIV2 is slower. The first suspect is drain room: the larger currents leave the tail source and the clock pair less headroom at 0.665 V and 125 C, and the hold pairs then lose the gain above one that keeps the second DIV2 out of its balanced state. The sign-off corner ss_hot takes rscale at 1.15, so it does not show this.

## Status

Not fixed. The next step is to read the tail and clock-pair drain voltages of the first two DIV2 cells with rscale at 0.85 and at 1.15, and to try a bias current that does not follow the resistor, or more drain room in the tail, against both.
