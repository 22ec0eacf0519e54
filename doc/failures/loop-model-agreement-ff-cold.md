# Model and transistor loop apart at ff_cold

At ff_cold the transistor loop locks, but its phase-step response differs from the model's by 37.1 % of the step, against the specification's limit of 20 %. The single-bench run at ff_cold (`signoff sim`, schematic, 2 ps step, preset fine code 91) put the lock flag at cycle 35, while the model raised it at cycle 28. An earlier run of the same bench with preset fine code 92 gave 31.2 %, with the flag at cycle 34 against the model's 27. At tt and ss_hot the figure is 10.6 % and 9.3 %.

## Cause

The ring in the whole deck has not settled when the start runs measure it. With the logic held in reset, a 40 ns run of the deck at ff_cold (band 21, fine 92) gave these frequencies, each over 2 ns:

| Window | tt (fine 149) | ff_cold (fine 92) |
|---|---|---|
| 4 to 6 ns | 4.8007 GHz | 4.8011 GHz |
| 6 to 8 ns | 4.8004 GHz | 4.7995 GHz |
| 10 to 12 ns | 4.8003 GHz | 4.7983 GHz |
| 16 to 40 ns | 4.7999 to 4.8000 GHz | 4.7975 to 4.7978 GHz |

The start runs measure from 4 to 8 ns, so at ff_cold they read about 2.3 MHz above the settled frequency, which is five fine LSB of the DCO bench's gain. The ring settles over about 15 ns, after the starve bias's hold capacitor has recovered from the kickback of the ring's start. The loop closes at 6.6 ns, while the ring is still slowing down, so the transistor loop starts with a falling frequency that the model does not have. In the earlier run, the error grew by 1.7 ps over the first two cycles at a constant fine code, where the model's stays flat, and the transistor response then lagged the model's by about 3 ps until the lock.

Giving the model of that run the fine gain that the deck's own start runs measured (0.656 MHz per LSB between fine 131 and 77, against 0.474 from the DCO bench) made the agreement worse (54.7 %), so the gain is not the cause.

## Fix (not made)

The start runs would have to measure the ring after it has settled, and the loop would have to close after that, which lengthens every start run and the loop run by about 10 ns. At ff_cold, at a 2 ps step, this costs about 5 minutes of CPU, which the bench's time does not allow yet. The row stays open with 37.1 %.
