# Bench model above its CPU budget on a loaded machine

The plan gives bench `model` 15 minutes of CPU a corner. In the clean-clone CI run of 65b8b7f it took 13.9 (tt), 13.0 (ss_hot) and 15.0 (ff_cold) minutes, so ff_cold had no margin under CI's load, and in that of 0c80b98 18.0, 17.0 and 22.3 minutes.

## Cause

Nearly all of the CPU is in ngspice, in about twenty short transistor runs that measure the DCO, the TDC, the drift-switch hit, the divider restart and the ring's ISF. CI runs eight simulations at once on the machine's eight cores, and the CPU of one deck then varies by up to a third from run to run. In two runs of this revision at ss_hot, for example, the TDC's sweeps took 3.6 and 4.3 minutes, and in three runs at ff_cold the drift switch down took 1.1 to 1.6 minutes.

## Cuts

These cuts leave the figures of the bench as they were (schematic, bench `model` single-bench runs):

- The TDC's coarse grid, fine windows and centre sweep each run in two passes, every other point first and then the points that bracket a transition used. The LSB, span and centre came out the same to the printed digit at tt. At ff_cold the centre moved by one 1 ps step of its grid (see the model's README).
- Each divider restart is given four DCO periods and 0.5 ns before rst rises again, instead of 0.8 ns more.
- The drift-switch runs stop 15 ns after the switch, where the hit lies within 0.04 ps of its 30 ns value.
- The cosimulation writes its input ports through the simulator handle at once, instead of through cocotb's queue of writes. The cold starts, the limit cycle and the ramp gave the same records to the bit, and the three took 1.6 instead of 2.5 minutes at tt. Bench `logic`, on the same harness, fell from 9.2 to 5.1 minutes.

## Result

Runs of this revision, each beside seven other simulations on the machine:

| Stage | tt | ss_hot | ff_cold |
|---|---|---|---|
| codes near 4.0 and 4.8 GHz | 1.67 | 1.36 | 1.60 |
| band tables, corner and five temperatures | 2.86 | 1.53 | 2.35 |
| TDC | 3.21 | 4.25 | 2.85 |
| drift switches, up and down | 1.82 | 2.36 | 2.44 |
| divider restart | 1.35 | 1.73 | 1.87 |
| ISF kicks | 1.74 | 1.79 | 2.14 |
| limit cycle | 0.44 | 0.32 | 0.85 |
| cold starts and ramp | 1.15 | 1.29 | 1.22 |
| `cpu_min` | 14.3 | 14.7 | 15.4 |

The bench stays above the plan's 15 minutes at ff_cold on a loaded machine and is not near the 13 minutes aimed at. Fewer ISF kicks were not taken. Taking every other of the 24 kicks of the tt and ff_cold runs, the random jitter came out 1 to 4 % lower, because the coarser ISF misses its peaks, and a cut that lowers a jitter estimate is not safe.

## Limit cycle moved out of CI

No row judges the locked limit cycle. Only the model's README and `doc/failures/model-limit-cycle.md` use its figures, so it runs in bench `model_extras` (`make model-extras`, table in `doc/extras/model.md`) and no longer in bench `model`. That removes its run of up to 60 candidate gains, about 0.8 minutes at ff_cold. The loop rows take the gains that the controller reads back after its calibration, so the bench designs no gains of its own, and the register reads after lock add nothing measurable to the cold starts (0.04 minutes at each reference).

Single-bench runs, two at a time, of revision 3b673be at tt and 9e2605a at ss_hot and ff_cold:

| Stage | tt | ss_hot | ff_cold |
|---|---|---|---|
| codes near 4.0 and 4.8 GHz | 1.40 | 1.29 | 1.46 |
| band tables, corner and five temperatures | 3.39 | 1.43 | 2.54 |
| TDC | 3.15 | 3.59 | 2.85 |
| drift switches, up and down | 2.19 | 1.70 | 1.93 |
| divider restart | 1.44 | 1.22 | 2.97 |
| ISF kicks | 1.95 | 1.63 | 1.88 |
| cold starts and ramp | 1.40 | 1.00 | 1.00 |
| `cpu_min` | 14.93 | 11.87 | 14.66 |

At ff_cold the divider restart deck stops at 0.22 ns with ngspice's trtol of 7 ("timestep too small" at the bias node `xbias.vn`), and its fallback with trtol 1 takes 3.0 minutes, against 1.2 at ss_hot. Gear integration and the default sparse solver in place of KLU were tried on the same deck and also stopped, at 2.2 ns without KLU and at 5.3 ns with gear. A restart deck that runs at trtol 7 at ff_cold would save about 1.8 minutes there. CI runs eight simulations at once, which raised the bench's CPU by a quarter to a half over such runs, so the bench is not yet known to meet 15 minutes in CI.

In the CI run of revision e8486d3, with every core busy, bench `model` took 12.0 (tt), 11.4 (ss_hot) and 14.4 (ff_cold) minutes of CPU, within the plan's 15 at every corner, without the limit cycle, which now runs in `make model-extras`.
