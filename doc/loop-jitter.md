# Deterministic jitter of the locked loop

Bench `loop` gives the deterministic jitter as `dj_pp_ps`, the peak-to-peak time interval error (TIE) of the lane sampler's input on phase 0 over every whole reference cycle that follows the lock flag in the transistor run. The ideal clock has exactly the reference period divided by 16, because the output's mean frequency in lock is the reference's times 16, so only its offset is fitted. A best-fit clock would also fit the frequency and so take out a drift of the phase across the window, which is part of the error. The row is judged at ss_hot.

The held window counts only when it lasts at least one period of the model's locked limit cycle and at least the covering window, the shortest length of which every window reaches the whole excursion. The bench finds both from its own model run, the phase-step response that it already makes from its measured gains, TDC centre and first error, continued to 3300 cycles. Cycles 300 to 3300 are taken as locked and settled. The bench prints these figures:

| Figure | Meaning |
|---|---|
| `dj_pp_ps` | TIE peak-to-peak of the transistor run over the held window |
| `dj_window_cycles` | length of the held window in reference cycles |
| `dj_model_pp_ps` | peak-to-peak phase error of the model over its 3000 settled cycles |
| `dj_model_period_cycles` | period of the model's limit cycle, the shortest up to 30 cycles over which every error recurs within a quarter LSB; 0 if none |
| `dj_model_cover_cycles` | covering window of the model's settled record |
| `dj_model_after_flag_pp_ps` | peak-to-peak phase error of the model from its own lock flag to the end of the record |

If the held window is shorter than the period or the covering window, or the TIE cannot be formed (an edge missing from the train), `dj_pp_ps` is not printed and the row fails.

## Results

Single-bench runs (`signoff sim`, schematic, with the model fitted to the bench's own runs), on the revision that measures the ring from 16 to 20 ns:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `dj_pp_ps` (schematic, 31 held cycles) | 5.35 ps | 8.15 ps | 4.54 ps |
| `dj_model_pp_ps` (model) | 3.07 ps | 4.33 ps | 2.46 ps |
| model limit-cycle period, covering window | 8, 7 cycles | 8, 7 cycles | 7, 6 cycles |
| model, 31 cycles from its lock flag | 6.14 ps | 8.05 ps | 4.11 ps |
| model, from its lock flag to cycle 400 | 7.17 ps | 11.15 ps | 4.93 ps |

The model's DCO then sat exactly on 4.8 GHz at its preset code. Since the model takes the preset error that the loop run measures, the same transistor runs give these model figures (bench runs with that change at ss_hot and ff_cold; tt was not run with it):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset error | -0.19 MHz | -0.20 MHz | +0.54 MHz |
| `dj_pp_ps` (schematic, 31 held cycles) | 5.96 ps | 8.15 ps, not printed | 5.26 ps |
| `dj_model_pp_ps` (model) | not run | 5.41 ps | 3.09 ps |
| model limit-cycle period, covering window | not run | none within 30, 44 cycles | 8, 8 cycles |
| `dj_model_after_flag_pp_ps` (model) | not run | 9.68 ps | 7.55 ps |

At ss_hot the model's limit cycle with the preset error does not repeat within 30 cycles and needs 44 cycles to reach its whole excursion of 5.41 ps, more than the 31 held cycles, so the bench prints no `dj_pp_ps` there and the row fails until the held window is longer.

With a DCO that sits exactly on 4.8 GHz at its preset code, the model's settled limit cycle is the dither's own eight cycles (seven at ff_cold), shorter than in the model bench's plant (`doc/failures/model-limit-cycle.md`).

At ss_hot the row is not met on either count. The held window starts at the lock flag, while the loop is still pulling its phase in: over the 31 held cycles the error at the TDC inputs ranges from -16.3 to -8.3 ps, and the TDC code sits at 6 or 7 until cycle 52, where it reaches 8. The model shows the same tail, 8.05 ps over its first 31 cycles after its flag, and only settles to its 4.33 ps limit cycle after about 200 cycles. Shorter windows of the same ss_hot run read 4.61 ps (the first 10 cycles), 6.12 ps (the last 16) and 5.11 ps (the last 10). A held window that sits past the pull-in would need about 200 more cycles of transistor run, about an hour of CPU at ss_hot, so the figure stays with the window after the flag.

## Attempts at ss_hot

These are the attempts, each a single-bench schematic run of bench `loop` at ss_hot. The three before the divider's input inverters did not give a figure that stands:

| Attempt | Held window | Figure | Why it does not stand |
|---|---|---|---|
| 1. TIE against a best-fit clock | 31 cycles after the lock flag | 5.5 ps (`dj_window_pp_ps`) | fitting the clock's frequency takes out the phase drift across the window, which is part of the error |
| 2. TIE against an ideal clock at 16 times the reference, model exactly at 4.8 GHz | 31 cycles after the lock flag | 8.15 ps | the window holds the end of the pull-in, where the TDC code sits at 6 or 7 |
| 3. As 2, with the model's DCO set off by the measured preset error | 31 cycles after the lock flag | 8.15 ps, not printed | the model's limit cycle then needs a 44-cycle window, longer than the held one |

On the circuits with the divider's input inverters the same bench met the row: the preset error was -0.35 MHz, the model's limit cycle fitted within the 31 held cycles, and `dj_pp_ps` read 6.91 ps (single-bench run on revision b11ef96's circuits, 30.9 minutes of CPU). The figure still holds the end of the pull-in, so a settled window would read lower. The settled figures agree: the model's settled limit cycle at ss_hot spans 5.41 ps, and the last 16 held cycles of the transistor run read 6.12 ps. Such a window starts about 200 cycles after the flag, which costs about an hour of CPU at ss_hot on top of the bench's half hour, so it is not in the CI run.

## Time step

`make loop-step` reruns a 3 ps ss_hot loop run at a largest step of 1 ps and prints the TIE peak-to-peak over the 10 cycles that follow the lock flag in each run (`dj10_pp_ps` at 3 ps and `dj10_pp_1ps_ps` at 1 ps). It makes the 3 ps run first when `build/signoff/loop_ss_hot` holds none. CI does not run it.

The ring runs about 0.11 % faster at 1 ps than at 3 ps (4.8051 against 4.7998 GHz at ss_hot, fine 84), so the first run's preset code and reference delay would start the 1 ps loop 22 ps further behind and three fine LSB off. The rerun therefore makes its own 18 ns start run at 1 ps, retunes the fine code with the first run's DCO gain, and places the reference for the first run's start error. Its loop run ends 11 cycles after its own lock flag, so the two windows are the same cycles after each run's flag, not the same instants.

The check was run once, on the ss_hot run of the revision that measures the ring from 16 to 18 ns (`signoff sim`, schematic, 3 ps step, lock flag 92.53 ns after the release):

| Run | Fine code | First error | Lock flag after the release | TIE peak-to-peak, 10 cycles from the flag |
|---|---|---|---|---|
| 3 ps (`dj10_pp_ps`) | 84 | 16.30 ps | 92.53 ns | 4.610 ps |
| 1 ps (`dj10_pp_1ps_ps`) | 81 | 17.00 ps | 92.53 ns | 4.612 ps |

The step moves the figure by 0.002 ps. The rerun took 40.6 minutes of CPU, 4.0 of them in its start run.
