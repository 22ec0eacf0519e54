# DCO code search stops at ff_cold

At ff_cold and -40 C the search for the code nearest 4.8 GHz, which the phases and loop benches run first, stopped on its first run. Its windows at the highest code (9.3 GHz) refused to settle, with single periods between 107 and 111 ps and jumps of 1.5 % while the codes stood still. The dco bench itself, which measures the ends at a 5 ps step, passed at that corner.

The first run of the search measures three corners of the code space before any period is known, so its time step was planned from a guessed period of 0.6 ns and came out at the 8 ps longest step, 14 steps for each period at 9.3 GHz. The disconnected capacitors, suspected before, were not the cause: the same run with the old bank drivers settles as well once the step is fine.

That run now takes a 2.5 ps step. Its periods at the highest code then stay within 0.2 % and the search ends at code 21/131 (4.798 GHz) at ff_cold and -40 C (schematic, a run of the search alone outside the benches). The windows are still judged by the drift between their halves rather than the scatter of single periods, and the first window still waits 3 ns for the starve filters after the ring starts.

With the search working, bench `phases` at ff_cold (schematic, `signoff sim signoff/sievephase.toml phases --corner ff_cold`) gives a worst spacing error of 2.11 ps over the 30 seeds, both with normal and with doubled wire loads, against the limit of 4 ps. Its seeds ran between 4.66 and 4.89 GHz after retuning.
