# TDC LSB over 5.5 ps at ss_hot with doubled wiring

With every wire load doubled, the TDC's LSB grew from 3.93 to 5.13 ps at tt (bench `tdc`, schematic; wire x1 from CI of 65b8b7f, x2 single). At ss_hot bench `tdc` stopped in its fine sweep, because one pair placed exactly on a decision left the stage 14 sampler at 0.22 V at the end of its 500 ps slot. Read from the same fine sweep without that pair, the transitions run from -53.7 to 45.4 ps, an LSB of 6.61 ps against 4.87 ps with single wiring and the plan's 5.5 ps at ss_hot. Its coarse sweep also had to reach out to -128 ps, since the path offset between ref and fb moved by about 27 ps.

The slow ref line sets its stage delay with a one-fin inverter that charges the five-fin gate of the next inverter through node rm. The 0.15 fF wire load on rm is a large share of that node, and doubling it slows a one-fin driver three times as much as it slows the three-fin driver of the fb line, so the difference of the two stage delays, which is the LSB, grows by about a third. The deterministic jitter at ss_hot scales with the LSB (1.1 to 1.25 LSB of limit cycle plus about 0.7 ps of modulator steps), so 6.6 ps would leave about 8.0 to 9.0 ps against the specification's 8 ps.

Not fixed yet. A stage that is insensitive to wiring drives both lines with equal devices and sets the LSB by the difference of their gate loads, so that a wire load added to rm and fm moves both delays alike. The other way is to double the ref stage (two fins into ten), which halves the share of the wire load at the cost of the ref line's power and input load. Either change moves the TDC's centre, span and LSB at every corner, and therefore the loop and the model, so it needs the TDC, model and loop benches at every corner.
