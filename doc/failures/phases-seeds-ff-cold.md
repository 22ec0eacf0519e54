# Phases bench seeds at ff_cold

At ff_cold and -40 C the mismatch seeds move the ring by up to 5 % from the nominal code (seed 1 at 4.56 GHz, seed 6 at 5.06 GHz). The bench retuned only the fine code, whose range is about 2.7 band steps, so seed 1 ended at fine code 255 and 4.63 GHz, and its spacing was measured away from 4.8 GHz. Seed 6 found no operating point at all. The bias nodeset, which the nominal ring needs at -40 C, led its offset bias core astray, and the run stopped on a step too small.

A seed more than 2 % off now moves by the fine gain and by one band for every band step that the fine code would run off the array, using the band step that the code search measures beside the code. A second retune follows when the first lands more than 2 % off. A seed whose operating point fails is run again without the nodeset, and the progress line says so.
