# Drift switch onward with the step of the pair just crossed

After a band switch, drift tracking replaces both learned steps with the settled change, which is the step between the two bands just joined. That is exact for the way back, but the next switch onward in the same direction crosses a different pair. The generated plants vary their band steps by ±5 % in a pattern that repeats every three bands, so on the fast plant (fine LSB 1.88 MHz) the second upward switch of the model's temperature ramp, band 44 to 45 (49.4 fine LSB), was shifted by the 54.6 LSB of bands 43 to 44. The 5 LSB left over, about 10 MHz, held the TDC at its span end for more than 8 cycles, raised `lol` and gave 30 ps of peak error.

Taking the onward step from the pair behind (the old step back) was tried first. It removed the fast plant's `lol` (15.7 ps), but on the tt plant the ramp's peak error rose from 18.7 to 21.7 ps, since with a three-band pattern the step two bands away is no better an estimate than the step just crossed.

The logic now keeps the settled change as both steps and makes the loop take up the miss faster. For the first 32 fb cycles after a switch the filter runs on its raised gains (proportional doubled, integral quadrupled) inside the span as well, which doubles the loop's natural frequency, and the dither of the error pauses over the same time, since the raised gains would scale its ±2 LSB offset into the fine code. In the model's temperature ramp from -40 to 125 °C at 300 MHz (`model.drift.temperature_ramp`, direct runs on the plants of `tests/cases/controller_plants.json`) the peak phase error was 14.3 ps on the tt plant (five switches up, onward misses of 4.8 to 5.6 MHz) and 17.5 ps on the fast plant (two up, a miss of 6.0 MHz at the second), with no `lol`. Without the pause the same logic gave 24.5 and 26.5 ps. A switch thus tolerates about 7 MHz of step error within the 20 ps row.
