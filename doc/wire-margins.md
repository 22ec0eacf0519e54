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

SHRINK_NOTES
