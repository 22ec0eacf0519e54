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
| `make wire-margins` | the table from the last `signoff run` (build/signoff/sievephase); `make test` runs it after the sign-off |
| `python3 -m benches.wire_margins FOLDER...` | the table from single-bench folders, such as those of `signoff sim ... --out FOLDER`; a later folder's run replaces an earlier one's |
| `python3 -m benches.wire_margins --markdown FOLDER...` | the same as a markdown table |

It costs no simulation, so CI pays only for the wire = 2 runs that the rows ask for.

## Results

RESULTS_TABLE

## Where a margin shrinks by more than half

The TDC's LSB keeps 23 % of its margin at tt (3.93 to 5.13 ps against 5.5 ps) and misses the bound at ss_hot, where the bench stopped in its fine sweep and the same sweep, read without its one unresolved pair, gives 6.61 ps. The slow ref line sets its stage delay with a one-fin inverter, and the wire load on its internal node is a large share of that node, so doubling it slows the ref stage about three times as much as the three-fin fb stage, and the difference of the two, which is the LSB, grows by about a third. Its span and settling time grow with it. This is not fixed (`doc/failures/tdc-lsb-doubled-wiring.md`).

The divider chain has no margin to show in its count, which is 0 against 0 in every run. Before the fix it counted errors at both temperature ends of ss_hot with doubled wiring (`doc/failures/divider-doubled-wiring.md`). The least DIV2 t_CKQ margin, which has no row, falls by 3 to 5 points, since doubled wiring slows every DIV2 output by 25 to 32 %.

The phase spacing at ss_hot keeps 56 % of its margin (2.41 to 3.11 ps against 4 ps). Doubling the trunks doubles both their capacitance and their resistance, so the phase edges at the samplers slow, and the same threshold offsets of the 30 seeds turn into larger time errors. The buffers' power rises by about 70 % (1.6 mW at tt) for the same reason, which would still leave the 4.74 mW that bench `loop` measures at tt far below the specification's 32 mW.

The first DIV2's highest frequency keeps 59 % of its margin at ss_hot 125 °C (36.8 to 24.0 GHz against 5.3 GHz). Before the divider's inputs were buffered, the bench's kit inverter drove the 2 fF input wire, doubled to 4 fF, straight into the first DIV2, its clock no longer reached the rails above about 11 GHz, and the cell stopped dividing at 10.3 GHz (CI of 65b8b7f). With only the 2 fF on the input doubled the cell failed at 11.2 GHz as well, and with everything but that 2 fF doubled it divided, which located the cause.
