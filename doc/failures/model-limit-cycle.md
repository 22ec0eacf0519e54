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

With the dither a window of 12 cycles reaches the whole excursion wherever it starts, so a short transistor run covers the largest error. The errors now recur within a quarter LSB after 24 cycles, but the TDC code sequence still changes now and then over 3000 cycles, so `limit_cycle_repeats` stays 0. The dither raises the peak-to-peak phase error from about 1.5 to 4 ps at tt.

## Figures at every corner

These come from single-bench runs of bench `model` on the shipped logic with the dither on (model, with parameters from schematic runs at the corner). The mismatch is the largest change of any error over the printed period, and the tolerance is a quarter of the corner's TDC LSB.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain settings run | 39 | 21 | 60 |
| best period (`limit_cycle_cycles`) | 24 | 16 | 24 |
| `limit_cycle_repeats` | 0 | 0 | 0 |
| mismatch of that period, tolerance | 0.74 ps, 0.97 ps | 0.97 ps, 1.23 ps | 0.48 ps, 0.77 ps |
| peak-to-peak (`limit_cycle_pp_ps`) | 4.14 ps | 5.01 ps | 3.38 ps |
| window that holds the whole excursion (`limit_cycle_cover_cycles`) | 20 cycles | 8 cycles | 8 cycles |
| chosen gains | kp 17/2^5, ki 1/2^6 | kp 13/2^5, ki 1/2^6 | kp 25/2^5, ki 1/2^5 |
| bandwidth and margin of the chosen gains | 6.88 MHz, 65.2° | 7.93 MHz, 61.6° | 6.66 MHz, 59.2° |

At every corner the errors of the chosen setting recur within the tolerance after the printed period, and a window of at most 20 cycles holds the whole excursion. The deterministic jitter that the model gives at ss_hot is therefore about 5.0 ps peak-to-peak.

## Why the code sequence does not repeat exactly

The phase error at an fb edge moves, from one edge to the next, by the DCO's period error summed over the edges between. The DCO runs on whole fine codes, so over P reference cycles (2P modulator updates) the phase moves by K (S - 2P c*) T_div8 / f_DCO, where K is the fine gain, S the sum of the fine codes and c* the fine code, not a whole number, that would give exactly 16 f_ref. A code sequence that repeats for ever needs the modulator and the integrator to repeat with it, and then S is the same whole number every period, so the phase slides by the same amount every period until a sample crosses a code edge. An exact and lasting repeat therefore needs 2P c* to be a whole number, which the measured DCO does not give.

Over a finite record, the codes repeat only while two slow movements both stay clear of every code edge. The first-order modulator carries its residue from update to update, which walks each sample back and forth by up to K T_div8 / f_DCO (0.34 ps at tt, 0.62 ps at ss_hot, 0.17 ps at ff_cold). The integrator, which returns to the same value every period while the codes repeat, leaves a frequency offset of up to half its step for one code (ki times one LSB), and that offset slides the phase steadily. The loop takes up both only by changing a code, which is a break in the sequence. A break is counted here wherever a code differs from the code P cycles earlier, with P the period of at most 30 cycles that gives the fewest breaks. In the tt record of the chosen setting there were 15 breaks in 3000 cycles, and the longest stretch without one was 591 cycles. Over the 39 settings at tt the median was 76 breaks, and the fewest 7.

## Attempts

Each attempt changed a copy of the locked-loop logic of `rtl/loop_cosim.sv` outside the shipped RTL and ran the same limit-cycle search on the tt parameters of the bench run above (39 gain settings, 300 cycles to settle, 3000 recorded). None gave a setting whose codes repeat through the record, so `rtl/` is unchanged.

| Attempt | Breaks in 3000 cycles, median (fewest) | Longest stretch without a break | Settings within the tolerance | Peak-to-peak over the settings | Shortest cover |
|---|---|---|---|---|---|
| shipped dither, ±2 LSB over 8 cycles | 76 (7) | 1239 cycles | 8 of 39 | 4.14 to 6.10 ps | 8 cycles |
| 1. modulator residue cleared every 16 div8 edges | 16 (4) | 1533 cycles | 15 of 39 | 4.14 to 6.04 ps | 8 cycles |
| 2. dither of ±3 LSB over 8 cycles | 58 (32) | 515 cycles | 16 of 39 | 6.08 to 8.90 ps | 8 cycles |
| 3. dither of ±2 LSB over 16 cycles | 28 (14) | 1120 cycles | 3 of 39 | 7.94 to 10.65 ps | 16 cycles |

1. Clearing the modulator's residue every 16 div8 edges, the length of one dither period, removes its slow walk, since the fine codes then follow the level alone. Breaks fell to a fifth, which shows that the walk causes most of them, but the integrator's offset still slid the phase across an edge within about 1500 cycles in every setting. The cleared residue also drops up to one fine LSB every 16 updates, a tone at f_ref / 8 in the fine path, so it would trade the rare breaks for a fixed spur.
2. A larger dither crosses more code edges in each period, so more samples lie near an edge and the walk breaks the sequence more often. The peak-to-peak rose by about 2 ps.
3. A dither period of 16 cycles lets the phase run twice as far before it turns, which almost doubled the peak-to-peak and left only 3 settings within the tolerance.

The gain search of the bench, over the calibrated gains scaled by 0.75 to 1.3 (kp) and 0.2 to 2.8 (ki) and over coarse lattices, is the attempt on the gains themselves. It found no setting whose codes repeat through the record at any corner either.

## Status

With the shipped dither, the locked errors recur within a quarter LSB after 16 or 24 cycles at every corner, and a window of 8 to 20 cycles holds the whole excursion, which is what the transistor window for deterministic jitter needs. A code sequence that repeats exactly through the 3000-cycle record is not reached, and by the argument above it cannot be reached for lasting with a continuous phase and whole fine codes. `limit_cycle_repeats` keeps its exact test and stays 0.
