# Drift switch back across a band pair with a stale step

Drift tracking first refreshed only the step of the direction it had taken. In the logic bench's `drift_fast` case (fast plant at 300 MHz, fine LSB 1.88 MHz, band steps alternating by ±5 %), the loop locked in band 44, moved up to band 45 as the plant heated, and moved back down as it cooled. The way back used the downward step learned at lock, which belongs to bands 44 and 43 (54.6 fine LSB), while bands 45 and 44 are 49.4 fine LSB apart. The 5 LSB left over, about 10 MHz, held the TDC at its span end for 37 cycles, raised `lol` and gave 107 ps of phase error. The settled change after a switch is the step of the two bands just joined, so it now replaces both steps. The same case then switched back with 4.3 ps of peak error and no `lol`.
