# Loop bench too long at ff_cold

Bench `loop` did not finish at ff_cold within its 75 minutes, and CI's whole run timed out behind it. At tt the bench took about 45 minutes of CPU and at ss_hot about 40. The time went mostly into the loop run. At tt (single-bench run, schematic, on a loaded machine) the DCO code search took about 1 minute, the TDC calibration about 4.5 and the three 8 ns start runs about 3, by the times of their files, and the 290 ns loop run 40.5 minutes of CPU.

## Cause

The loop run was as long as the predicted lock, the 30 held cycles and 30 spare cycles. The spare cycles are needed because the prediction is early: the flag rose at cycle 28 at tt and at cycle 34 at ff_cold against 25 predicted. On a lock that comes as predicted, about 100 ns of the run follow the held cycles and are not judged.

At ff_cold the largest step of 3 ps stops on a step too small at every TDC decision, at the rising fb edge, when the samplers regenerate. The step is cut down to 4e-24 s and the run is aborted, whatever the options below. The deck is then run at 2 ps, with twice the points of tt per nanosecond of loop run.

## Fix

The loop run now pauses where the lock flag rises (`stop when` in the control block) and ends 31 reference periods later, on the same quarter-period grid as the planned stop. The spare cycles stay in the planned stop, so a late lock still has the same room, and a run without a flag still runs to that stop. A run that ngspice aborts is not resumed, since resume would start the analysis again from time 0. The bench checks that the record reaches its held span after the flag, or the planned stop.

The deck's options now use KLU and looser tolerances (reltol 3e-3, vntol 0.1 mV, abstol 0.1 nA). KLU gives the same waveforms as the default solver, bit for bit, in a tt start run. XSPICE cuts trtol to 1, so that at the default tolerances about a tenth of the time points were rejected (286 of 3101 in a tt start run, 845 of 4587 in a ff_cold start run at 2.5 ps), and the looser tolerances remove nearly all of them. Their effect on the TDC was checked in the TDC bench's own deck at tt, driven at the reference period with 29 edge pairs from -20.6 to -6.6 ps: every code was the same at both settings, and the transitions to codes 5, 6, 7 and 8 moved by 3 fs at most. The ring runs 0.18 MHz faster (0.2 fine LSB at tt), which the start runs measure in the same deck.

The bench now prints the CPU time after each step.

## Result

Bench loop now takes, on a machine shared with other runs (schematic; ff_cold by `signoff sim`, tt and ss_hot by the bench's own command with the corner's header):

| Corner | Whole bench | Loop run | Run ends at | Lock flag after closing | Verdict |
|---|---|---|---|---|---|
| tt | 26.1 min | 18.9 min | 203.3 ns | 92.5 ns (cycle 28) | locked |
| ss_hot | 24.5 min | 17.0 min | 203.2 ns | 92.5 ns (cycle 28) | locked |
| ff_cold | 36.7 min | 28.3 min, 2 ps step | 226.6 ns | 115.9 ns (cycle 35) | locked |

At tt the lock time (92.533 ns) and the verdict are the same as with the previous options and the fixed stop, whose loop run took 40.5 minutes. The TDC code differs in 11 of the 59 cycles, all next to a code boundary, because the ring's 0.18 MHz shift moves the loop's phase by up to 1.9 ps over the run. The TDC's own transitions do not move (above).

## Attempts at a 3 ps step at ff_cold

Each attempt ran the loop deck at ff_cold with the logic held in reset (band 21, fine 131), for 8 ns or for 3.5 ns where only the first TDC decision was tried. CPU times are from a machine shared with other runs and scatter by up to a third.

| Attempt | Result |
|---|---|
| trap, 3 ps (as before) | step too small at 2.534 ns |
| gear (maxord 2), 3 ps | runs through, but takes 4918 points and 133 to 165 s, against 4282 points and 120 s for trap at 2 ps, and the ring runs 17 MHz slower than under trap |
| gear with the looser tolerances, 3 ps | step too small at 2.563 ns |
| trap, itl4 50, 3 ps | step too small at 2.534 ns |
| trap, itl4 5, 3 ps, default and looser tolerances | step too small at 2.534 and 2.597 ns |
| trap, xmu 0.4, 3 ps | step too small at 2.508 ns |
| trap, KLU, 3 ps | step too small at 2.505 ns |
| trap, looser tolerances (reltol 3e-3 or 1e-2), 3 ps | step too small at 2.534 and 2.511 ns |
| trap, 2.9 ps | step too small at 2.527 ns |
| bridge delay 4 ps or 1 ps instead of 5 ps, 3 ps | step too small at 2.534 ns |
| logic and bridges removed, presets from sources, 3 ps | step too small at 2.505 ns, so the co-simulation is not the cause |
| a breakpoint every 2 ps through the first decision, 3 ps | passes the first decision, step too small at the second (5.836 ns) |
| trap, chgtol 1e-15, 3 ps | step too small at 2.546 ns |
| trap, chgtol 1e-16, 3 ps | runs through 3.5 ns, but with 4360 points, more than three times those of a 2 ps run |
| trap, 2.5 ps | runs through the 8 ns start runs (3739 points, 3261 with the looser tolerances), but the loop run stopped on a step too small at 35.9 ns |

No option let the 3 ps step run through the TDC decisions at a lower cost than 2 ps, so ff_cold runs at 2 ps. The bench falls back to 2 ps from the first start run, and a 2.5 ps step is not tried, since it failed in the loop run after the start runs had passed.

## Breakpoints through the TDC's decisions

At ff_cold the 3 ps step stops where the samplers regenerate, about 80 ps after a rising fb edge and about 150 ps after a falling one, as the fb edge runs down the TDC's line. A 2 ps step passes, and the time step then sits at its largest nearly everywhere (9088 points in 18 ns). A 3 ps step with forced time points only around the decisions was tried on the tune deck of revision 603442c at ff_cold (logic held in reset, band 21, fine 131, 18 ns, a piecewise-linear source on an otherwise unused node giving the points, single runs beside other simulations):

| Forced points at 3 ps | Result | CPU |
|---|---|---|
| one, 60 ps after each rising fb edge | passes the first decision, step too small at 4.248 ns, 151 ps after the first falling edge | 38 s to the stop |
| every 2 ps from 40 to 300 ps after each rising fb edge | step too small at 4.248 ns | 52 s to the stop |
| every 30 ps from 40 to 300 ps after each fb edge, rising and falling | step too small at 2.579 ns | 29 s to the stop |
| every 2 ps from 40 to 300 ps after each fb edge, rising and falling | runs through 18 ns | 182 s |
| none, 2 ps step (as the bench) | runs through 18 ns | 162 s |

ngspice cuts the step to a tenth and the integration order to one at every forced point, so the windows cost more than the 2 ps step that they were meant to replace. The loop deck at ff_cold stays at 2 ps.

## CPU on the controller's gains

Single-bench runs (`signoff sim ... -j 1`, schematic) on a machine with two to four other simulations:

| Revision, gains | Whole bench | Loop run | Run ends at | Lock flag after the release |
|---|---|---|---|---|
| 603442c, design gains (7.97 MHz) | 38.4 min | 27.5 min | 213.3 ns | 89.2 ns |
| f9ccd67, controller's operating pair | 40.9 min | 31.2 min | 216.6 ns | 92.5 ns |

The Icarus run of the controller adds a few seconds. The bench in CI took 52.0 minutes at ff_cold because every core was busy. The run covers the ring's 20 ns of settling, the pull-in to the lock flag and the 31 held cycles that the lock verdict needs, so no part of it can be left out at ff_cold without easing a row.

## Loop run stopped at ff_cold on the controller's gains

In the CI run of revision 54c76df the loop run at ff_cold, already at the 2 ps step, stopped on a step too small 112 ns into the run, so rows lock_every_corner and model_agreement got no value there. The deck of that run, rerun by hand, stopped at the same point with itl4 raised to 100 and ran past it with reltol 2e-3, with gear integration and at a 1.8 ps step. A loop run at the finer step now uses reltol 2e-3, which costs no more than 3e-3 did, and a single run of bench `loop` at ff_cold on revision ef98279 locked (44.9 minutes of CPU, 33.4 in the loop run).
