# Locked limit cycle does not repeat within 30 cycles

The plan chooses the loop gains, or a dither of the TDC code, so that the locked limit cycle repeats within 30 reference cycles and a short transistor window covers its largest excursion. In the model at tt (bench `model`, single-bench run with `signoff sim`), none of the 37 gain settings that keep the bandwidth between 6.4 and 9.6 MHz and the margin at least 55° repeats within 30 cycles. Over 3000 locked cycles their peak-to-peak phase error is 3.1 to 4.2 ps. The least shortfall from a period is 2.7 ps (kp 37/2^6, ki 9/2^11), and that setting reaches its whole excursion only in windows of 2779 cycles. At ss_hot none of 21 settings repeats (2.4 to 5.1 ps peak-to-peak), and at ff_cold none of 60 (0.7 to 3.3 ps).

The cause is that the TDC code hardly moves in lock. The proportional path moves the phase by about 0.1 LSB a cycle for one code, so the loop sits on code 8 while the modulator's dither of the integrator's fraction walks the phase through the bin in a sawtooth of six to eight cycles. The code leaves 8 only when that walk reaches a bin edge, every few hundred cycles, and the integrator's fraction, and with it the sawtooth, then changes. Gains on a coarse lattice did not help, since the fraction still takes many values between the rare code changes.

The fix is open. A dither of the TDC code in the filter, which would make the code change every cycle, belongs to the logic. Until then the model prints the best period with `limit_cycle_repeats` = 0 and the window that holds the whole excursion as `limit_cycle_cover_cycles`, which a transistor run for deterministic jitter would have to span.
