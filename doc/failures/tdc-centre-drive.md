# TDC centre in its bench against the locked loop

The transistor loop locked with fb 7.5 ps ahead of ref at the TDC inputs at tt (12.4 ps at ss_hot), while bench tdc put the middle of code 8 within 0.6 ps of zero. Three things differed.

The bench drove fb from a kit inverter with three-fin devices and loaded ref and fb with a second kit inverter each, standing for the logic. In the loop deck fb comes from the TSPC stage's two-fin output inverter, whose edge takes about 21 ps from 20 to 80 % on the 2 fF net, and the logic's bridges load nothing. The slower edge delays the fb offset chain's first stage, so fb must arrive earlier for the same code. The bench now drives fb through the TSPC output path at its own sizes (a two-fin inverter for div8, a one-fin stage with a two-high pull-down for outb, and the two-fin output inverter, with gate-only devices for the TSPC's other gates), and ref from a `{50*rscale}` source through rxbuf, with only the 2 fF wire on each net and the local wire on each q. In a scratch deck at tt this driver and a TSPC divide-by-2 clocked by the same edge gave the same fb edge (20 to 80 % in 21.1 and 21.2 ps) and the same delay to the TDC's first fb stage within 0.01 ps, and at ss_hot 32.5 ps for both edges and again 0.01 ps.

The bench swept its pairs 500 ps apart, while the loop runs at 300 MHz. The samplers' inner nodes recover through the whole low half of fb, and a scratch sweep at tt moved the middle of code 8 from +0.88 to +0.37 ps between the two spacings. The centre is now swept across code 8 with the pairs one reference period apart (`centre_ps` in bench tdc, the key 'offset' of `measure_lsb`).

The loop's static offset is the mean edge error over its last 30 cycles. In the tt run the loop sat in code 7 for 24 of those cycles while its integrator walked the phase slowly back, so the mean (-7.50 ps) lies inside code 7, 1.2 ps below the lower edge of code 8. The loop's own cycles bracket its code 8 from -6.27 to -3.16 ps, and bench loop now prints the middle of that bracket as `tdc_centre_in_loop_ps`.

## Figures

The loop figures come from one run of bench loop at tt (`signoff sim signoff/sievephase.toml loop --corner tt`, schematic, TDC with latched outputs), and the ss_hot offset from the earlier sign-off run with floating outputs. The bench figures come from single-bench runs of bench tdc on the schematic.

| Corner | Bench, kit-inverter fb at 500 ps (ps) | Bench, loop drive at 300 MHz, `centre_ps` (ps) | Loop, middle of code 8 from its cycles (ps) | Loop, `static_offset_ps` (ps) |
|---|---|---|---|---|
| tt | +0.62 | -4.20 | -4.71 ± 0.22 | -7.50 |
| ss_hot | -0.02 | -8.41 | not run | -12.4 (floating outputs) |
| ff_cold | +0.28 | -3.13 | not run | not run |

With the loop drive bench tdc has no missing code and no saturation error at tt, ss_hot and ff_cold, with an LSB of 3.93, 4.87 and 3.06 ps. The 1 ps step of the centre sweep leaves each edge of code 8 uncertain by 0.5 ps, and a 0.5 ps step moved the centre by 0.01 ps at tt and ss_hot and by 0.25 ps at ff_cold.

At tt the bench's centre lies 0.51 ps (0.13 LSB) from the middle of code 8 in the loop, and 3.3 ps (0.84 LSB) from the loop's static offset. The fb offset chain was trimmed with the kit-inverter drive, so it now puts the middle of code 8 about one LSB away from zero error, and a retrim of its ten-fin stage would bring it back.
