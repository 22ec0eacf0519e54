# Open-loop gain calibration walked out of the TDC span

The first gain calibration held the integrator and ran its triangles with the loop open. In `sievephase_ctrl_tb` at 300 MHz the 8-cycle acquisition window ended while the integrator was still settling from the pull-in, so the held code was several fine LSB off and the phase walked about 7 ps a cycle. It reached the span end within the sizing triangle, which read 2 in place of about 6, and the measuring triangles summed to 0, so the calibration failed and the nominal gains stayed. The calibration now keeps the loop closed and divides the signed sum of phase changes by the signed sum of the filter's output codes that caused them, which holds the loop's own answer to the triangle. The bench measures the loop gain within 3 % of its plant at 250 and 300 MHz.
