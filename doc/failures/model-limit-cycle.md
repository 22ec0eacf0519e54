# Locked limit cycle does not repeat within 30 cycles

The plan chooses the loop gains, or a dither of the TDC code, so that the locked limit cycle repeats within 30 reference cycles and a short transistor window covers its largest excursion. In the model at tt (bench `model`, single-bench run with `signoff sim`), none of the 37 gain settings that keep the bandwidth between 6.4 and 9.6 MHz and the margin at least 55° repeated within 30 cycles. Over 3000 locked cycles their peak-to-peak phase error was 3.1 to 4.2 ps. The least shortfall from a period was 2.7 ps (kp 37/2^6, ki 9/2^11), and that setting reached its whole excursion only in windows of 2779 cycles. At ss_hot none of 21 settings repeated (2.4 to 5.1 ps peak-to-peak), and at ff_cold none of 60 (0.7 to 3.3 ps).

The cause is that the TDC code hardly moves in lock. The proportional path moves the phase by about 0.1 LSB a cycle for one code, so the loop sits on code 8 while the modulator's dither of the integrator's fraction walks the phase through the bin in a sawtooth of six to eight cycles. The code leaves 8 only when that walk reaches a bin edge, every few hundred cycles, and the integrator's fraction, and with it the sawtooth, then changes. Gains on a coarse lattice did not help, since the fraction still takes many values between the rare code changes.

The loop filter now adds a square offset of +2 TDC LSB for four fb cycles and -2 LSB for four to the captured error (CONTROL bit 4 turns it off), and `rtl/loop_cosim.sv` runs with it on. The phase then crosses a code edge in every period of eight cycles. The limit-cycle search of the model bench, run directly on the committed parameters of `tests/cases/model_parameters.json` (tt, 31 gain settings within the bandwidth and margin rows), gave these model figures:

| Figure | Without the dither | With the dither |
|---|---|---|
| best period (`limit_cycle_cycles`) | 22, does not repeat | 24, does not repeat |
| least mismatch of that period | 3.56 ps | 0.61 ps (tolerance 0.98 ps) |
| peak-to-peak of the chosen setting | 1.52 ps | 4.20 ps |
| peak-to-peak over all 31 settings | | 3.99 to 5.58 ps |
| window that holds the whole excursion (`limit_cycle_cover_cycles`) | 777 cycles | 12 cycles |
| chosen gains, bandwidth, margin | kp 35/2^6, ki 59/2^13, 7.35 MHz, 73.7° | kp 35/2^6, ki 21/2^11, 7.67 MHz, 71.0° |

With the dither a window of 12 cycles reaches the whole excursion wherever it starts, so a short transistor run covers the largest error. The errors now recur within a quarter LSB after 24 cycles, but the TDC code sequence still changes now and then over 3000 cycles, when the modulator's slow walk moves a sample across a code edge, so `limit_cycle_repeats` stays 0. The dither raises the peak-to-peak phase error from about 1.5 to 4 ps at tt. The model has not been run at ss_hot with the dither, so the deterministic jitter there (at most 8 ps) is not yet shown; at tt it is 4.2 ps, about 1.1 TDC LSB.
