# Model and transistor loop apart at ff_cold

At ff_cold the transistor loop locked, but its phase-step response differed from the model's by 37.1 % of the step, against the specification's limit of 20 %. The single-bench run at ff_cold (`signoff sim`, schematic, 2 ps step, preset fine code 91) put the lock flag at cycle 35, while the model raised it at cycle 28. An earlier run of the same bench with preset fine code 92 gave 31.2 %, with the flag at cycle 34 against the model's 27. At tt and ss_hot the figure was 10.6 % and 9.3 %.

## Cause

The ring in the whole deck had not settled when the start runs measured it. With the logic held in reset, a 40 ns run of the deck at ff_cold (band 21, fine 92) gave these frequencies, each over 2 ns:

| Window | tt (fine 149) | ff_cold (fine 92) |
|---|---|---|
| 4 to 6 ns | 4.8007 GHz | 4.8011 GHz |
| 6 to 8 ns | 4.8004 GHz | 4.7995 GHz |
| 10 to 12 ns | 4.8003 GHz | 4.7983 GHz |
| 16 to 40 ns | 4.7999 to 4.8000 GHz | 4.7975 to 4.7978 GHz |

The start runs measured from 4 to 8 ns, so at ff_cold they read about 2.3 MHz above the settled frequency, which is five fine LSB of the DCO bench's gain. The ring settles over about 15 ns, after the starve bias's hold capacitor has recovered from the kickback of the ring's start. The loop closed at 6.6 ns, while the ring was still slowing down, so the transistor loop started with a falling frequency that the model does not have. In the earlier run, the error grew by 1.7 ps over the first two cycles at a constant fine code, where the model's stays flat, and the transistor response then lagged the model's by about 3 ps until the lock.

Giving the model of that run the fine gain that the deck's own start runs measured (0.656 MHz per LSB between fine 131 and 77, against 0.474 from the DCO bench) made the agreement worse (54.7 %), so the gain is not the cause.

## Fix

The start runs now measure the ring from 16 to 18 ns, after the bias has settled, and the loop closes on the first reference edge after 17.7 ns, so the logic is released between 18.5 and 21.8 ns. fb edges that the placing of the reference needs beyond the end of a start run are carried on at the settled ring's fb period.

To keep the CPU down, a second retune no longer makes a third start run. The fb edges of the last start run are scaled to the frequency that the gain between the two start runs predicts for the new code (fb counts ring edges from the divider's release, so each edge moves in proportion to its time since then), and the loop run measures its own preset frequency between 16 ns and the release, which gives `preset_error_mhz`.

## Attempts at ff_cold

Each attempt is a single-bench run (`signoff sim`, schematic, 2 ps step) on a machine shared with other runs, whose CPU times scatter by up to a fifth.

| Attempt | Change | Start runs | Lock flag, transistors against model | `step_error_pct` | Bench CPU |
|---|---|---|---|---|---|
| 1 | ring measured from 16 to 20 ns, loop closed after 17.7 ns, no third start run | two of 20 ns | cycle 26 against 27 | 17.4 % (13.27 ps step, worst at cycle 11) | 43.5 min (loop run 30.8, to 209.9 ns) |
| 2 | as 1, with the ring measured from 16 to 18 ns | two of 18 ns | cycle 27 against 27 | 18.9 % (13.48 ps step, worst at cycle 10) | 40.6 min (loop run 29.7, to 213.3 ns) |
| 3 | as 2, with the model's DCO set off its target by the preset error that the loop run measures | two of 18 ns | cycle 27 against 26 | 13.8 % (13.48 ps step, worst at cycle 20) | 41.1 min (loop run 29.3, to 213.3 ns) |

In attempt 1 the bench retuned from fine 131 (4.8237 GHz in the deck) to 81 (4.7906 GHz) and then to 95, where the loop run measured 4.8004 GHz before the release. The transistor loop now locks one cycle before the model rather than seven after it. The start error came out at 9.07 ps against the 12.7 ps aimed at, because the scaled fb edges assume the predicted frequency, which the ring missed by 0.5 MHz. The model starts from the measured error, so this does not enter the comparison.

In attempt 2 the ring read 4.8239 GHz at fine 131 and 4.7906 GHz at fine 81, the second retune chose fine 95 again, and the loop run measured 4.8005 GHz before the release. At tt (attempt 1's revision) and ss_hot (attempt 2's) the bench gave 11.5 % and 7.9 %, both locked at cycle 28 as the model.

Both runs left the ring 0.4 to 0.5 MHz above 4.8 GHz at the preset code, about one fine LSB, while the model's DCO sat exactly on it. This drift of about 0.3 ps a cycle shows in the first ten cycles, where the worst difference lay. The model now takes the preset error that the loop run measures before its release, as it takes the DCO gain and the TDC centre. On the recorded step responses, with the bench's own model function and the same Icarus logic, this gives 7.6 % for attempt 1, 13.8 % for attempt 2, 9.7 % at tt and 6.6 % at ss_hot. Attempt 3 is the bench run with that change. Its transistor run is the same as attempt 2's, cycle for cycle, and it gave the 13.8 % found on the recorded response.

## Result

The row was met at ff_cold in all three attempts, best at 13.8 % (attempt 3), on the circuits before the divider's input inverters. With the model's DCO off by the preset error, its settled limit cycle at ff_cold has a period of 8 cycles and 3.09 ps peak-to-peak, against 7 cycles and 2.46 ps with the DCO exactly on 4.8 GHz.

## Run on the buffered divider

After the divider's inputs were buffered against doubled wiring, the same bench at ff_cold (single-bench run on revision 9aa685d's circuits, schematic, 2 ps step, 43.5 minutes of CPU beside seven other runs) gave 27.6 %. The start runs read fine 131 at 4.7978 GHz and fine 86, the second retune chose fine 99, and the loop run measured a preset error of -0.25 MHz before the release, against +0.54 MHz in attempt 3. The start error was 12.39 ps, the transistor loop raised its lock flag at 89.2 ns after the release, and the model at cycle 28, with the worst difference at cycle 10. So the figure at ff_cold still moves with the start state by more than the model's preset error accounts for, and the row stands open at ff_cold with this run's 27.6 % and attempt 3's 13.8 % as the best.

## CPU

The start runs now cover 36 ns of deck instead of 24 ns (three runs of 8 ns), and the loop run 13 ns more before the release. At ff_cold the earlier lock ends the loop run at 213.3 ns instead of 226.6 ns (attempt 2), so the bench covers about as much deck as before (249 ns against 251 ns), and its CPU at equal load is about the same as the 37.5 minutes of CI. The 40.6 minutes of attempt 2 came from a machine running eight simulations, where the loop run took 0.139 minutes a nanosecond against 0.125 before. At tt and ss_hot, which lock at cycle 28 as before, the bench covers 25 and 33 ns more deck than before, about 2.5 and 3 minutes of CPU.

## Run on the controller's operating pair

Bench loop now loads the gains that the shipped controller sets for the bench's own plant (kp 48/2^6, ki 32/2^10 at ff_cold) instead of its own design gains (kp 15/2^4, ki 5/2^7). The single-bench run of revision f9ccd67 at ff_cold (schematic, 2 ps step) had the same start state as the 27.6 % run above: band 21, fine 99 after the second retune, a preset error of -0.247 MHz and a start error of 12.39 ps. The transistor loop raised its lock flag at cycle 28 (92.5 ns after the release) and the model at cycle 29, and the largest difference was 8.6 % of the 18.10 ps step, at cycle 9. The model's locked limit cycle has no period within 30 cycles, and every 120-cycle window reaches its 3.16 ps peak-to-peak.
