# Loop deck without an operating point

The first whole transistor deck found no operating point: gmin and source stepping both failed, and every node of the kit's BUFx2 cells that drove the DCO enable and the divider restart came out NaN.

The kit's BUFx2 netlist alone has no operating point with its input low, while INVx2 has one in both states. Its first stage has source and drain swapped in the netlist, and the OSDI model of the kit returns NaN in that bias. The enable and the restart are now driven through kit inverters from inverted bench sources.

With the Vernier TDC in the deck the operating point failed again. The TDC's outputs were dynamic and floated while its fb line was low, and both ref and fb are low at the start. Starting from zero instead (uic) left the bias in its zero-current state for many nanoseconds, because its start-up pull-up carries only tens of nA, and the ring ran at a third of its frequency. The deck then held ref and fb high while the operating point was found (`.ic`).

The TDC's samplers now hold their outputs in a latch (doc/failures/tdc-sampler-hold.md), and the `.ic` is gone. The operating point still failed at tt without it, with every node NaN after the first Newton iterations, so the floating outputs were not its only cause, and holding only one of ref and fb high failed as well. Nodesets on ref, fb, the bias core or the samplers' inner nodes, a gmin of 1e-9 or 1e-12, KLU and longer iteration limits did not help. A 1 Gohm shunt on every node (`rshunt`, as in the DCO bench's decks) lets it converge at tt and ss_hot. A TSPC divide-by-2 clocked at 600 MHz gave the same fb edges within 0.1 ps with and without the shunt at tt. At ff_cold the deck's operating point still failed with the shunt alone, which the TDC's long delay lines caused (doc/failures/loop-operating-point-ff-cold.md).
