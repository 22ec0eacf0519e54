# TDC sampler output floating through precharge

The sampler drove q only after a decision: sb low pulled it up and an inverted rb pulled it down, and while clk was low both devices were off. Every q node floated for half of each fb period, and with fb low the whole deck had no defined DC voltage on q0 to q15. The TDC benches therefore started from initial conditions (`uic`, q set to 0), and the loop deck held ref and fb high while its operating point was found (`.ic`). The logic's inputs also floated for half of each period, held only by the node capacitance.

## Fix

The four output devices were replaced by a NAND set/reset latch on sb and rb, as in a sense-amplifier flip-flop. Both NAND gates are built from one-fin devices and have the same fins, so sb and rb carry equal gate loads and the regenerative pair stays balanced. While both nodes are precharged high the latch holds the last decision, and every node has a driven DC path. The sampler now has 17 devices, and the TDC 420.

The TDC sweeps now solve the operating point with fb low. The samplers' inner nodes (a, b and t) then sit at their fully rested voltages, about 30 to 70 mV below vdd at tt. That moved the first decision of a sweep by more than 1 ps and gave a falling code at the 0-to-1 transition at tt. Each sweep therefore leads with one pair whose code is not used. With that leading pair placed 500 ps ahead of a pair where fb leads by 187 ps, the last stages at ss_hot still saw the ref pulse of the leading pair and gave a bubble, so the pairs beyond the span are now 1 ns apart.

A scratch sweep at tt that set each time difference once after code 0 and once after code 16 shows a hysteresis of about 0.5 ps (an eighth of an LSB): a stage whose q was low decides high about 0.5 ps earlier. This is below the 1 ps step of the fine sweep, and it moves the two edges of code 8 by equal amounts in opposite directions, so the centre does not move.

## Figures

All figures are from the schematic in single-bench runs (`signoff sim signoff/sievephase.toml tdc --corner X`), with the kit-inverter fb drive that the bench then used.

| Corner | Missing codes | Saturation errors | LSB (ps) | Middle of code 8 (ps) | Worst DNL (LSB) | Power (mW) |
|---|---|---|---|---|---|---|
| tt, floating q | 0 | 0 | 3.94 | +0.62 | 0.24 | 0.0113 |
| tt, latch | 0 | 0 | 3.93 | +0.62 | 0.27 | 0.0113 |
| ss_hot, latch | 0 | 0 | 4.87 | -0.02 | 0.23 | 0.0105 |
| ff_cold, latch | 0 | 0 | 3.07 | +0.28 | 0.35 | 0.0130 |

The earlier sign-off run gave an LSB of 4.80 ps at ss_hot and 3.07 ps at ff_cold with the floating outputs.

The loop deck now finds its operating point without holding ref and fb (doc/failures/loop-kit-buffer-operating-point.md). One run of bench loop at tt on the schematic locked 102.5 ns after closing, held 36 cycles with every TDC code within 1 of the centre, and drew 4.74 mW, as before. The deck holds 886 transistors instead of 822, and its main transient took 33.6 minutes of CPU for 80,452 time points, against 21.5 minutes for about 79,000 points before, so the whole bench took 42 of its 45 minutes.
