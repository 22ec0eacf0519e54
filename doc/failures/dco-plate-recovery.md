# DCO phase hit at a drift switch

In lock, drift tracking moves the band by one and the fine code back by the learned band step on the same edge. Bench `dco` measures the phase that this switch costs the output (figure `switch_hit_ps`, function `switch_hit` in the bench library). The ring first runs 16 ns at fine code 225 (or 31), then every code bit changes on one 10 ps edge, to the next band up with the fine code lowered by the band step (or the next band down with it raised). The hit is the phase lost over the next 30 ns against an instantaneous step to the frequency that the ring settles at, taken from the edges of all eight phases. It is positive when the output lags. The bench measures both directions at the band nearest 4.8 GHz and at the carry near it that toggles the most coarse bits.

## Cause

An opened bottom plate that recovers through its 1 ns bleed resistor was the suspected cause. The measured frequency does not show it. At a carry, nearly all of the hit fell in the first half nanosecond, and the frequency then stayed within 0.6 MHz of its final value, which is the ring's own start-up creep rather than a plate recovering.

The hit came from the bank bit drivers. Every bank bit was driven by a kit INVx1, whatever its load. Bank bit 5 carries 2048 fins of switch gate over the eight banks and bit 0 only 64, so at a carry the small bits moved within tens of picoseconds and the large bit took hundreds. For that time the ring ran with up to 16 units of capacitance too many (moving up) or too few (moving down), which is several bands off. The hit therefore changed sign with the direction and grew with the bits toggled.

## Fix

Each bank bit now has its own `bank_driver`, an inverter with one NMOS fin for every eight fins of switch gate on its net and a PMOS of twice that. At tt and -40 C every bank net then switches in about 4 ps (25 to 75 %), and the bits that move the same way cross mid-supply within 1 ps of each other. The wider PMOS makes a connecting bit cross about 3 ps ahead of an opening one. With equal fins the carry at tt and -40 C lost -3.5 ps, and with the wider PMOS -2.5 ps (schematic, `switch_hit` run alone outside the bench, as are the other comparisons in this section).

A small hit remains, a lead of up to 2.5 ps in both directions. Its most likely source is the charge that a connecting capacitor draws from a node that is high at the switch. An open plate pulled to vdd by a PMOS (with 250 ps to settle through a resistor) changed the carry hits at tt and -40 C from -2.5 and -2.4 ps to -2.4 and -1.5 ps, with a dip of its own of 5 MHz for a nanosecond, and it moves the tuning. It was not adopted.

## Results

Schematic runs of bench `dco` (`signoff sim signoff/sievephase.toml dco --corner X`, both temperature ends). Before the fix the tt runs waited only 3 ns before the switch, so their non-carry hits carry a few picoseconds of the ring's start-up creep, and the ss_hot figures before it come from `switch_hit` run alone at -40 C with the old drivers.

| Corner, temperature | Switches (band/fine) | Before (ps) | After (ps) |
|---|---|---|---|
| tt, -40 C | 47/225 up, 48/31 down | +33.7, -37.7 | -2.5, -2.4 |
| tt, 125 C | 47/225 up, 48/31 down | +45.5, -31.8 | -1.0, -0.8 |
| ff_cold, -40 C | 15/225 up, 16/31 down | +22.6, -8.7 | -1.1, -1.2 |
| ff_cold, 125 C | 31/225 up, 32/31 down | +119.8, -31.8 | -1.0, -1.0 |
| ss_hot, -40 C | 55/225 up, 56/31 down | +10.9, -21.2 | -2.0, -2.0 |
| ss_hot, 125 C | 55/225 up, 56/31 down | not run | -1.3, -1.1 |

At the band nearest 4.8 GHz, where the band move toggles one or two coarse bits, the hits were between -6.1 and +1.8 ps before the fix and are between -1.4 and -0.1 ps after it. `switch_hit` returns the hit with its sign, the bench prints the largest magnitude, and the model adds the hit at every drift switch.

With the new drivers the switch from 15/225 at ff_cold and -40 C found no operating point from the bias nodeset, under trap or gear. Every DCO run that stops this way is now repeated without the nodeset before it falls back to gear, and that run converged.

The band ends, overlap, fine LSB and band step do not move with the drivers. After the fix bench `dco` gives, as the least of both temperature ends, an overlap of 65.3 % at ff_cold, 65.3 % at ss_hot and 65.6 % at tt, a largest band step of 34.7 % of the fine range, and a fine LSB of at most 1.88 MHz near 4.8 GHz (ss_hot, 125 C).
