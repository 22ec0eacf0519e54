# Loop-gain calibration spread and the major carries

With one gain pair for acquisition and operation, the calibration rescaled the acquisition gains, so the locked loop ran at 14 to 15 MHz against the specification's 8 MHz. An operating pair (41/2^7 and 55/2^12) now sits beside the acquisition pair, both scaled by the same ratio, and it is loaded for the final lock window.

The triangles of the calibration span about 15 fine codes either side of the lock code, and the fine array can lose gain at its major carries (codes 64, 128 and 192). On a tt plant whose fine gain dips by 3 codes over 4 codes at 128, with the lock code at 138, a calibration in the lock band measured the loop gain 6.4 % low at 250 MHz (bench `logic`, case `cold_carry_250`, with the placement switched off in a copy of revision 09f13f5). The sequencer now reads the lock code back and, within 16 codes of a carry, calibrates in the neighbour band whose shifted code lies farther from one. The same case then measured +0.1 %.

The spread that remains comes from the TDC's quantisation of the four corner phases of each triangle (about 0.9 LSB rms a triangle against a sum of 60 to 100 LSB over four triangles) and from the plant's gain differing between neighbour bands by about 2 %. The rounding of the scaled gains to a 6-bit mantissa adds at most 1.6 %. On revision 09f13f5, bench `logic` measured the loop gain within -5.2 % to +1.9 % at its 14 cold starts. With the shorter search windows that followed, it measured -5.7 % to +3.8 %, and `sievephase_ctrl_tb` measured -7.8 % to +8.7 % (standard deviation 3.7 %) at its 37 starts against the plant's gain at the lock code, so the aim of ±4 % is not met at every start. Six triangles instead of four, and triangles sized for a peak of 5 rather than 6 TDC LSB, did not narrow the spread of `sievephase_ctrl_tb` (standard deviation 4.3 % and 4.4 %, against the band's gain rather than the lock code's), and a least-squares fit over every phase sample took up the offset between the reference level and the frequency-neutral code, so none of them is kept.
