# Junction capacitance moves the DCO's top end below 4.8 GHz

The circuits gave no transistor its junction areas and perimeters, so every drain and source carried only its overlap capacitance, about 0.011 fF a fin. The junction rule in `circuits/README.md` (section Junctions) adds 0.0140 fF a fin and 0.034 fF a device to an own drain at 0 V, and 0.0117 fF and 0.0285 fF at 0.7 V of reverse bias. Written onto every transistor of `circuits/*.sp` by `tools/apply_junction_rule.py`, it slows the DCO's top end by about a fifth, and the highest frequency at ss_hot falls below the specification's 4.8 GHz at both temperature ends.

## Cause

Each ring node carries the drains of six devices with 644 fins together: the main pair (2 × 140), the keepers (2 × 42), and the forcing device with the dummy that mirrors the other side's forcing device (2 × 140). The rule gives them 7.7 to 9.2 fF a node, all of it fixed capacitance. The coarse and fine switches put 504 and 41 fins of drain on the bottom plates of their capacitors, which adds 6.5 to 7.2 fF on the coarse plates of each node. An open switch leaves its plate's capacitor in series with that junction, so the bank's capacitance at the highest code rises and the switched part shrinks. The lowest code, with every switch closed, sees only the ring's share.

## Impact

Every figure below is from the schematic. The figures after come from single-bench runs of `signoff sim` at one corner with one core, on revision 6c8aa07 with `tools/apply_junction_rule.py` run on `circuits/`, which writes the rule onto every transistor. The figures before are those of 6c8aa07 itself. The DCO's figures at ss_hot and ff_cold come from runs of bench `dco` on 6c8aa07 made beside those after, and the others from the CI run of 0c80b98, whose circuits are the same, except the doubled-wiring figures of benches `div2` and `tdc`, which come from the single-bench runs in the datasheet.

| Figure | Corner | Limit | Before | After | Row |
|---|---|---|---|---|---|
| DCO lowest frequency | ss_hot -40 °C | at most 4.0 GHz | 1.737 GHz | 1.667 GHz | met |
| DCO lowest frequency | ss_hot 125 °C | at most 4.0 GHz | 1.575 GHz | 1.512 GHz (a) | met |
| DCO lowest frequency | ff_cold -40 °C | at most 4.0 GHz | 3.836 GHz | 3.659 GHz | met |
| DCO lowest frequency | ff_cold 125 °C | at most 4.0 GHz | 3.605 GHz | 3.438 GHz | met |
| DCO lowest frequency | tt -40 / 125 °C | at most 4.0 GHz | 2.61 / 2.40 GHz | 2.499 / 2.300 GHz (a) | met |
| DCO highest frequency | ss_hot -40 °C | at least 4.8 GHz | 5.775 GHz | 4.629 GHz | **missed** |
| DCO highest frequency | ss_hot 125 °C | at least 4.8 GHz | 5.113 GHz | 4.126 GHz (a) | **missed** |
| DCO highest frequency | ff_cold -40 °C | at least 4.8 GHz | 9.398 GHz | 7.781 GHz | met |
| DCO highest frequency | ff_cold 125 °C | at least 4.8 GHz | 8.725 GHz | 7.253 GHz | met |
| DCO highest frequency | tt -40 / 125 °C | at least 4.8 GHz | 7.57 / 6.83 GHz | 6.144 / 5.575 GHz (a) | met |
| Overlap of adjacent bands | ss_hot -40 / 125 °C | at least 50 % | 65.27 / 65.27 % | 64.48 / 64.42 % (a) | met |
| Overlap of adjacent bands | ff_cold -40 / 125 °C | at least 50 % | 65.33 / 65.84 % | 64.67 / 64.49 % | met |
| Overlap of adjacent bands | tt -40 / 125 °C | at least 50 % | 65.3 % or more | 64.54 / 64.46 % (a) | met |
| First DIV2 highest frequency | ss_hot -40 / 125 °C | at least 5.3 GHz | 37.97 / 36.85 GHz | 28.43 / 29.00 GHz | met |
| First DIV2 highest frequency, wiring doubled | ss_hot -40 / 125 °C | at least 5.3 GHz | 28.26 / 23.99 GHz | 24.30 / 21.86 GHz | met |
| First DIV2 lowest frequency | ss_hot, both ends and wirings | at most 3.6 GHz | 1 GHz (search floor) | 1 GHz (search floor) | met |
| TDC LSB | ss_hot | at most 5.5 ps (plan) | 4.87 ps | 5.73 ps (b) | plan missed |
| TDC missing codes, saturation errors | ss_hot | 0 | 0, 0 | 0, 0 in the sweeps (b) | bench stopped |
| TDC LSB, wiring doubled | ss_hot | at most 5.5 ps | 6.61 ps, one pair unresolved | none, 37 of 131 pairs unresolved (c) | pending (`tdc_lsb_wire2x`) |

(a) Bench `dco` stopped at ss_hot 125 °C in its first run, because its window of 1.3 guessed periods of 0.6 ns held only two intervals once the lowest code ran at 1.51 GHz. The figures come from a rerun of that temperature with the guess raised to 0.8 ns in a copy of the bench, which is not committed. The tt run used the same copy.

(b) Bench `tdc` stopped at its check for a falling code, because its coarse and fine sweeps both placed a pair at 1.439 ps and read codes 10 and 9 there, so the transition from 9 to 10 lies within a femtosecond of that pair. The LSB is read from the fine sweep's raw file with the bench's own functions, which give the bench's 4.867 ps from the fine sweep of a run on 6c8aa07 made beside it, and the coarse sweep gives 5.87 ps (transitions from -50.6 to 37.4 ps, against -40.4 to 31.6 ps before). Every code appears in the sweeps, and the twelve pairs beyond the span give the end codes.

(c) With every wire load doubled bench `tdc` stopped in its fine sweep, as it does before the rule at ss_hot, but now q13 or q14 is still between logic levels at the end of the 500 ps slot in 37 of the sweep's 131 pairs, against one pair before, and the codes that remain are not monotonic.

The rule was also written onto the ring's stages alone and onto the two banks alone, at ss_hot 125 °C with the same copy of the bench:

| Rule on | Lowest | Highest | Overlap |
|---|---|---|---|
| no device (6c8aa07) | 1.575 GHz | 5.113 GHz | 65.27 % |
| `dco_stage` only | 1.512 GHz | 4.497 GHz | 65.55 % |
| `coarse_bank` and `fine_array` only | 1.575 GHz | 4.637 GHz | 64.32 % |
| every device | 1.512 GHz | 4.126 GHz | 64.42 % |

The rows of bench `dco` at tt and ff_cold stay met, and so do the first DIV2's rows. At ss_hot the highest frequency misses by 0.17 GHz at -40 °C and by 0.67 GHz at 125 °C. The lowest frequency falls everywhere, which widens the margin at ff_cold -40 °C from 0.16 to 0.34 GHz. The TDC's LSB at ss_hot grows by 18 % to 5.73 ps, past the plan's 5.5 ps, and the deterministic jitter at ss_hot, which scales with the LSB, would come to about 7.0 to 7.9 ps against the specification's 8 ps by the relation in `doc/failures/tdc-lsb-doubled-wiring.md`. Benches `divider`, `phases`, `dcd`, `model` and `loop` were not run with the rule, and every figure that they take from the DCO (fine LSB, band step, gain, preset codes) moves with it.

## Fix

Not fixed yet, and the circuits on the main line do not carry the rule. A re-centring must bring the highest frequency at ss_hot 125 °C from 4.13 GHz back above 4.8 GHz, about 16 % plus margin, while the lowest frequency at ff_cold -40 °C stays below 4.0 GHz, where 0.34 GHz of room is now left. The ring's own drains alone cost 12 % of the highest frequency there and the switches' drains alone 9 %. The candidates are:

- a smaller fixed capacitor `Cfix` in `coarse_bank` (16.5 fF a node), which can give back the ring's 8 fF of junction directly,
- narrower forcing devices and dummies (280 of the 644 fins on each node), as far as they still win against a fully on main device at the ring's closure, and narrower keepers,
- fewer coarse switch fins per unit (8 now, for an Ron·C of 1.5 ps), with the bank values recomputed, because they take the switch's drain capacitance into account,
- in the TDC, stage loads recut so that the LSB at ss_hot returns below 5.5 ps (which of its nodes gains most was not measured),
- a longer period guess in the first run of bench `dco`, so that it measures a lowest frequency below about 1.55 GHz.

Whichever is chosen moves the DCO's tables at every corner, so it needs benches `dco`, `divider`, `phases`, `model` and `loop` at every corner. To repeat the application, run `python3 tools/apply_junction_rule.py` from the project's root, which rewrites every transistor line of `circuits/*.sp` and is idempotent.
