# Margins against wiring

The design is pre-layout, so every net carries an estimated wire load: 0.15 fF on a local net, 1 fF from a ring node to its buffer, 2 fF on fb, ref and the divider input, and a per-lane phase trunk of 100 Ω and 20 fF. The corner parameter `wire` multiplies all of them, the trunks' resistance included. A run with `wire = 2` shows how much margin each block keeps if the routed wiring comes out at twice the estimate.

## Rows

| Row | Figure | Limit | Where |
|---|---|---|---|
| div2_high_wire2x | div2.fmax_ghz | at least 5.3 GHz | ss_hot, -40 and 125 °C |
| div2_low_wire2x | div2.fmin_ghz | at most 3.6 GHz | ss_hot, -40 and 125 °C |
| phase_spacing_wire2x | phases.spacing_error_ps | at most 4 ps | every corner |
| divider_chain_wire2x | divider.count_errors | 0 | every corner, -40 and 125 °C |
| tdc_lsb_wire2x | tdc.lsb_ps | at most 5.5 ps | every corner |

The first three rows are the specification's. divider_chain_wire2x and tdc_lsb_wire2x are the project's own. The TDC row holds the plan's bound of 5.5 ps at ss_hot, where the LSB is longest, at every corner. The divider row runs at both temperature ends, because before the fix below each end failed by a different mechanism: at 125 °C the slow ph0 edge made the first DIV2 race at every DCO code, and at -40 °C the converter stalled at the highest code. One end alone would have missed one of them.

## Printing the pairs

Every bench runs at one wire setting, so `benches/wire_margins.py` pairs the runs after the fact. It reads each run's `command.log` under `spec/BENCH/` of one or more signoff output folders, pairs the runs of bench div2, divider, phases and tdc that differ only in `wire`, and prints every figure with wire x1 and x2, the change and the margin left to the tightest row on that figure (min or max, stretch rows left out). A margin that shrinks by more than half, or goes negative, is flagged. A pair in which a run stopped is listed as failed, since signoff already judges that run.

| Command | What it prints |
|---|---|
| `make wire-margins` | the table from the last `signoff run` (build/signoff/sievephase) and from the last runs of `make divider-extras`, `make phases-extras` and `make tdc-extras` (build/signoff/extras) where they exist; `make test` runs it after the sign-off |
| `python3 -m benches.wire_margins FOLDER... --extras EXTRAS...` | the same with the extras folders named, each such as build/signoff/extras/divider; an absent one is named and skipped |
| `python3 -m benches.wire_margins FOLDER...` | the table from single-bench folders, such as those of `signoff sim ... --out FOLDER`; a later folder's run replaces an earlier one's |
| `python3 -m benches.wire_margins --markdown FOLDER...` | the same as a markdown table |

It costs no simulation, so CI pays only for the wire = 2 runs that the rows ask for.

## Results

CI measures only the figures that a row judges. The others, the divider's power, restart figures and t_CKQ, the phase buffer power and frequencies, and the TDC's centre, DNL, span, settling and power, come from the extras targets, and `make wire-margins` prints them as benches `divider_extras`, `phases_extras` and `tdc_extras`. The values below are from the runs named in the last column, made when the CI benches still measured them.

Every figure below is schematic. The divider and div2 runs are single-bench runs (`signoff sim`) of the present circuits, with the divider's input inverters and its 16-fin converter pair. The phases and TDC runs marked CI come from the CI run of 65b8b7f, whose phase and TDC circuits are the present ones, and the TDC's doubled-wiring runs are single-bench runs. Margins are in the figure's unit, and "kept" is the share of the single-wiring margin left with doubled wiring.

| Bench | Corner | Temperature | Figure | wire x1 | wire x2 | Change | Limit | Margin x1 | Margin x2 | Runs |
|---|---|---|---|---|---|---|---|---|---|---|
| div2 | ss_hot | -40 °C | fmax_ghz | 37.97 | 28.26 | -9.712 | >= 5.3 | 32.67 | 22.96 (70 % kept) | single, both |
| div2 | ss_hot | -40 °C | fmin_ghz | 1 | 1 | +0 | <= 3.6 | 2.6 | 2.6 (100 % kept) | single, both |
| div2 | ss_hot | 125 °C | fmax_ghz | 36.85 | 23.99 | -12.85 | >= 5.3 | 31.55 | 18.69 (59 % kept) | single, both |
| div2 | ss_hot | 125 °C | fmin_ghz | 1 | 1 | +0 | <= 3.6 | 2.6 | 2.6 (100 % kept) | single, both |
| divider | ff_cold | -40 °C | count_errors | 0 | 0 | +0 | <= 0 | 0 | 0 | single, both |
| divider | ff_cold | -40 °C | power_mw | 0.2114 | 0.2135 | +0.002024 | - | - | - | single, both |
| divider | ff_cold | -40 °C | restart_edges | 4 | 5 | +1 | - | - | - | single, both |
| divider | ff_cold | -40 °C | restart_mean_ps | 925 | 980.5 | +55.42 | - | - | - | single, both |
| divider | ff_cold | -40 °C | restart_spread_ps | 194.5 | 192.7 | -1.749 | - | - | - | single, both |
| divider | ff_cold | -40 °C | tckq1_ps | 12.35 | 15.23 | +2.882 | - | - | - | single, both |
| divider | ff_cold | -40 °C | tckq2_ps | 15.02 | 18.74 | +3.719 | - | - | - | single, both |
| divider | ff_cold | -40 °C | tckq3_ps | 20.81 | 25.44 | +4.632 | - | - | - | single, both |
| divider | ff_cold | -40 °C | tckq_margin_pct | 78.13 | 73.89 | -4.241 | - | - | - | single, both |
| divider | ss_hot | -40 °C | count_errors | 0 | 0 | +0 | <= 0 | 0 | 0 | single, both |
| divider | ss_hot | -40 °C | power_mw | 0.1273 | 0.1291 | +0.001841 | - | - | - | single, both |
| divider | ss_hot | -40 °C | restart_edges | 7 | 8 | +1 | - | - | - | single, both |
| divider | ss_hot | -40 °C | restart_mean_ps | 1346 | 1581 | +234.5 | - | - | - | single, both |
| divider | ss_hot | -40 °C | restart_spread_ps | 191.3 | 197.4 | +6.149 | - | - | - | single, both |
| divider | ss_hot | -40 °C | tckq1_ps | 16.22 | 20.99 | +4.771 | - | - | - | single, both |
| divider | ss_hot | -40 °C | tckq2_ps | 21.28 | 28.08 | +6.803 | - | - | - | single, both |
| divider | ss_hot | -40 °C | tckq3_ps | 28.47 | 36.89 | +8.422 | - | - | - | single, both |
| divider | ss_hot | -40 °C | tckq_margin_pct | 81.43 | 77.05 | -4.383 | - | - | - | single, both |
| phases | ff_cold | -40 °C | frequency_max_ghz | 4.894 | 4.882 | -0.01197 | - | - | - | CI 65b8b7f, both |
| phases | ff_cold | -40 °C | frequency_min_ghz | 4.659 | 4.705 | +0.04552 | - | - | - | CI 65b8b7f, both |
| phases | ff_cold | -40 °C | power_mw | 2.302 | 3.842 | +1.54 | - | - | - | CI 65b8b7f, both |
| phases | ff_cold | -40 °C | spacing_error_ps | 2.107 | 2.108 | +0.00174 | <= 4 | 1.893 | 1.892 (100 % kept) | CI 65b8b7f, both |
| phases | ss_hot | 125 °C | frequency_max_ghz | 4.854 | 4.846 | -0.00737 | - | - | - | CI 65b8b7f, both |
| phases | ss_hot | 125 °C | frequency_min_ghz | 4.757 | 4.749 | -0.00718 | - | - | - | CI 65b8b7f, both |
| phases | ss_hot | 125 °C | power_mw | 2.185 | 3.625 | +1.44 | - | - | - | CI 65b8b7f, both |
| phases | ss_hot | 125 °C | spacing_error_ps | 2.414 | 3.114 | +0.6995 | <= 4 | 1.586 | 0.8864 (56 % kept) | CI 65b8b7f, both |
| phases | tt | 25 °C | frequency_max_ghz | 4.891 | 4.89 | -0.00099 | - | - | - | CI 65b8b7f, both |
| phases | tt | 25 °C | frequency_min_ghz | 4.716 | 4.714 | -0.00159 | - | - | - | CI 65b8b7f, both |
| phases | tt | 25 °C | power_mw | 2.249 | 3.853 | +1.604 | - | - | - | CI 65b8b7f, both |
| phases | tt | 25 °C | spacing_error_ps | 2.024 | 2.1 | +0.07643 | <= 4 | 1.976 | 1.9 (96 % kept) | CI 65b8b7f, both |
| tdc | ff_cold | -40 °C | centre_ps | -3.128 | -1.408 | +1.72 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | dnl_lsb_max | 0.3563 | 0.2762 | -0.08004 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | lsb_ps | 3.063 | 3.934 | +0.8708 | <= 5.5 | 2.437 | 1.566 (64 % kept) | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | missing_codes | 0 | 0 | +0 | <= 0 | 0 | 0 | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | power_mw | 0.01251 | 0.01544 | +0.002925 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | saturation_errors | 0 | 0 | +0 | <= 0 | 0 | 0 | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | settle_ps | 166.3 | 199.2 | +32.9 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | ff_cold | -40 °C | span_ps | 45.95 | 59.01 | +13.06 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | ss_hot | 125 °C | (run failed) | ran | failed | - | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | centre_ps | -4.197 | -2.48 | +1.717 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | dnl_lsb_max | 0.2223 | 0.1697 | -0.05255 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | lsb_ps | 3.931 | 5.133 | +1.202 | <= 5.5 | 1.569 | 0.3671 (23 % kept) (shrinks by over half) | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | missing_codes | 0 | 0 | +0 | <= 0 | 0 | 0 | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | power_mw | 0.01083 | 0.01402 | +0.003192 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | saturation_errors | 0 | 0 | +0 | <= 0 | 0 | 0 | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | settle_ps | 227.7 | 285.3 | +57.67 | - | - | - | x1 CI 65b8b7f, x2 single |
| tdc | tt | 25 °C | span_ps | 58.97 | 76.99 | +18.03 | - | - | - | x1 CI 65b8b7f, x2 single |

At ss_hot with doubled wiring bench `tdc` stopped in its fine sweep, where one pair sat exactly on a decision and left the stage 14 sampler at 0.22 V at the end of its 500 ps slot. The same fine sweep, read without that pair, gives transitions from -53.7 to 45.4 ps and an LSB of 6.61 ps, against 4.87 ps with single wiring (CI of 65b8b7f).

Four divider runs with doubled wiring have no single-wiring run on the present circuits yet. They counted no error:

| Corner | Temperature | count_errors | tckq_margin_pct | tckq1_ps to tckq3_ps | power_mw | restart_edges | restart_mean_ps, restart_spread_ps |
|---|---|---|---|---|---|---|---|
| ss_hot | 125 °C | 0 | 81.1 % | 19.3, 25.8, 36.7 ps | 0.212 mW | 5 | 994.1, 199.1 ps |
| tt | -40 °C | 0 | 74.8 % | 17.8, 23.1, 30.9 ps | 0.165 mW | 6 | 1156.3, 195.0 ps |
| tt | 125 °C | 0 | 77.9 % | 17.1, 22.6, 32.7 ps | 0.289 mW | 4 | 909.0, 195.1 ps |
| ff_cold | 125 °C | 0 | 75.7 % | 14.8, 19.1, 28.2 ps | 0.386 mW | 4 | 873.3, 198.1 ps |

With single wiring on the circuits before the input inverters, these conditions counted no error either (CI of 65b8b7f), and ss_hot 125 °C counted none on the present divider with inverters also in the phase dummies (count_errors 0, tckq_margin_pct 84.5 %).

## Where a margin shrinks by more than half

The TDC's LSB keeps 23 % of its margin at tt (3.93 to 5.13 ps against 5.5 ps) and misses the bound at ss_hot, where the bench stopped in its fine sweep and the same sweep, read without its one unresolved pair, gives 6.61 ps. The slow ref line sets its stage delay with a one-fin inverter, and the wire load on its internal node is a large share of that node, so doubling it slows the ref stage about three times as much as the three-fin fb stage, and the difference of the two, which is the LSB, grows by about a third. Its span and settling time grow with it. This is not fixed (`doc/failures/tdc-lsb-doubled-wiring.md`).

The divider chain has no margin to show in its count, which is 0 against 0 in every run. Before the fix it counted errors at both temperature ends of ss_hot with doubled wiring (`doc/failures/divider-doubled-wiring.md`). The least DIV2 t_CKQ margin, which has no row, falls by 3 to 5 points, since doubled wiring slows every DIV2 output by 25 to 32 %.

The phase spacing at ss_hot keeps 56 % of its margin (2.41 to 3.11 ps against 4 ps). Doubling the trunks doubles both their capacitance and their resistance, so the phase edges at the samplers slow, and the same threshold offsets of the 30 seeds turn into larger time errors. The buffers' power rises by about 70 % (1.6 mW at tt) for the same reason, which would still leave the 4.74 mW that bench `loop` measures at tt far below the specification's 32 mW.

The first DIV2's highest frequency keeps 59 % of its margin at ss_hot 125 °C (36.8 to 24.0 GHz against 5.3 GHz). Before the divider's inputs were buffered, the bench's kit inverter drove the 2 fF input wire, doubled to 4 fF, straight into the first DIV2, its clock no longer reached the rails above about 11 GHz, and the cell stopped dividing at 10.3 GHz (CI of 65b8b7f). With only the 2 fF on the input doubled the cell failed at 11.2 GHz as well, and with everything but that 2 fF doubled it divided, which located the cause.
