# Divide-by-16

The divide-by-16 takes the buffered ring phases ph0 and ph4 as a complementary rail-to-rail clock and gives the divide-by-8 tap (div8) and the feedback clock (fb), both rail to rail. Each phase passes one inverter (2 + 2 fins of slvt) before the first DIV2, so that the cell sees a sharp edge whatever load the lanes' trunks put on ph0 and ph4 (doc/failures/divider-doubled-wiring.md). Three folded MOS current-mode logic (FMCML) DIV2 cells divide by 8, a CML-to-CMOS converter restores the third output to full swing, and a true single-phase clock (TSPC) DIV2 divides by 2 once more.

The DIV2 cell is the master-slave FMCML flip-flop of the divider paper (Design of Low-Voltage Power Efficient Frequency Dividers in Folded MOS Current Mode Logic, section II, Figs. 2 and 3) with Q-bar fed back to D. A single PMOS clock pair steers the tail current into one of two NMOS folding mirrors. Each mirror feeds the track pair of one latch and the hold pair of the other, and resistors load all four outputs. A source follower at each clock input shifts the clock down so that the PMOS pair stays on at 0.665 V. The stacked MCML latch needs two gate-source drops plus the load drop and does not fit that supply, whereas the folded cell needs one gate-source drop and two saturation voltages.

## Ports

| Block | Ports | Notes |
|---|---|---|
| `div2` | `clkp clkn outp outn rst itail ils vdd vss` | size parameters `ntail npair nmir ndp nlat nls nsink rload`; outp rises on the rising edge of clkp - clkn |
| `cml_to_cmos` | `inp inn out vdd vss` | out follows inp - inn |
| `tspc_div2` | `clk rst out outb vdd vss` | out toggles on the rising edge of clk; outb is its complement, a dynamic node |
| `divider` | `inp inn rst div8 fb itail1 itail2 itail3 ils1 ils2 ils3 vdd vss` | level above the cells; inp and inn each drive one input inverter |

The bias sinks `itail_k` from a diode-connected `pmos_slvt` of 2 fins in each DIV2 and sources `ils_k` into a diode-connected `nmos_lvt` (4 fins in the first DIV2, 1 fin in the others). Both mirrors are 1:1, so the cell currents follow the bias over corners.

## Sizing from t_CKQ

The clock-to-output delay of a DIV2 splits into the level-shifter and the latch parts, t_CKQ = t_pLS + t_pLATCH, with t_pLS = ln2 (tau_B + tau_LB / K_LS) and K_LS = I_B / I_TAIL (the divider paper, section III, equations 3, 25 and 26). The latch part is nearly independent of I_TAIL, so every stage takes a modest 20 uA, which leaves a single-ended swing of 0.2 to 0.25 V across 12.5 kohm and keeps the two-fin pairs near moderate inversion.

The time constants were measured at tt in a transient of three DIV2 cells with ideal bias currents, the first driven at 2 GHz through CMOS inverters. t_pLS runs from the zero crossing of the second cell's clock input to that of its shifted clock, and t_pLATCH from there to the output crossing that the edge causes, as medians over the run. With the follower and sink fins scaled with I_B (K_LS from 0.5 to 4), a fit of t_pLS against 1/K_LS gives the constants below.

| Quantity at tt | Value |
|---|---|
| tau_B | 0.26 ps |
| tau_LB | 2.79 ps |
| t_pLATCH | 13.4 ps, so tau_MOS = 19.4 ps |

The first DIV2 is biased for speed at K_LS = 2. The recurrence of section V.B (equation 40) then asks for K_LS = 0.125 and 0.043 in the second and third DIV2, so that each t_CKQ is twice the one before. At 0.9 uA the third cell's one-fin follower could not slew the clock-pair gates at ff 125 C with a 10 GHz input. A chain transient with ideal currents scaled to a 20 uA tail found K_LS = 0.2 and 0.1 (4 uA and 2 uA) to be the least that divided at ss and ff at both temperature ends.

The bias, however, is a constant-gm core whose outputs all move together, from 13.2 uA of tail current at ss -40 C to 31.9 uA at ff 125 C (bias bench at each corner, schematic). At ss -40 C a floor of 0.2 and 0.1 taken from the bias leaves 2.6 uA and 1.3 uA in the followers, and the divider bench, run on a copy of the circuits with shifter sources of 24 and 12 fins, counted 11 errors there, 7 of them with the DCO at its highest code (5.77 GHz), while ff -40 C counted none. The later stages therefore run at twice that floor, K_LS = 0.4 and 0.2, which the bias sources as 8 uA and 4 uA at tt and 5.3 uA and 2.7 uA at ss -40 C.

| Stage | I_TAIL at tt | I_B at tt | K_LS by equation 40 | K_LS used | Follower and sink fins | Load | Input at 4.8 GHz |
|---|---|---|---|---|---|---|---|
| 1 | 20 uA | 40 uA | 2 | 2 | 4 | 12.5 kohm | 4.8 GHz |
| 2 | 20 uA | 8 uA | 0.125 | 0.4 | 1 | 12.5 kohm | 2.4 GHz |
| 3 | 20 uA | 4 uA | 0.043 | 0.2 | 1 | 12.5 kohm | 1.2 GHz |

The divider extras (`make divider-extras`) measure each stage's t_CKQ on the transistor chain at its own input frequency, from the zero crossing of the stage's differential clock to the output crossing that the edge causes, and takes the largest over the counting window. The margin that the recurrence sizes for is what is left of half the input period, (T_in/2 - t_CKQ)/(T_in/2). The table gives the figures in the bench's 4.8 GHz window and with the DCO at its highest code, each from the bench divider run at that corner and temperature (schematic). The least margin over the three stages and both windows is tckq_margin_pct.

| Run (bench divider, schematic) | Window | DCO | t_CKQ 1, 2, 3 | Margin 1, 2, 3 |
|---|---|---|---|---|
| tt 25 C | 4.8 GHz | 4.850 GHz | 14.4, 18.1, 23.2 ps | 86.0, 91.2, 94.4 % |
| tt 25 C | highest | 7.236 GHz | 14.0, 17.8, 22.9 ps | 79.7, 87.1, 91.7 % |
| tt -40 C | 4.8 GHz | 4.843 GHz | 14.6, 18.2, 23.1 ps | 85.9, 91.2, 94.4 % |
| tt -40 C | highest | 7.515 GHz | 14.2, 17.7, 22.7 ps | 78.7, 86.7, 91.5 % |
| tt 125 C | 4.8 GHz | 4.862 GHz | 14.1, 17.7, 23.1 ps | 86.3, 91.4, 94.4 % |
| tt 125 C | highest | 6.800 GHz | 13.9, 17.4, 23.1 ps | 81.2, 88.1, 92.1 % |
| ss_hot -40 C | 4.8 GHz | 4.838 GHz | 16.6, 21.4, 26.8 ps | 83.9, 89.7, 93.5 % |
| ss_hot -40 C | highest | 5.765 GHz | 16.4, 21.1, 26.6 ps | 81.1, 87.8, 92.3 % |
| ss_hot 125 C | 4.8 GHz | 4.862 GHz | 14.7, 19.3, 25.1 ps | 85.7, 90.6, 93.9 % |
| ss_hot 125 C | highest | 5.112 GHz | 14.6, 19.2, 25.0 ps | 85.0, 90.2, 93.6 % |
| ff_cold -40 C | 4.8 GHz | 4.789 GHz | 12.5, 15.4, 19.6 ps | 88.0, 92.6, 95.3 % |
| ff_cold -40 C | highest | 9.267 GHz | 12.4, 14.7, 19.1 ps | 77.1, 86.4, 91.2 % |
| ff_cold 125 C | 4.8 GHz | 4.822 GHz | 12.9, 15.6, 20.5 ps | 87.6, 92.5, 95.1 % |
| ff_cold 125 C | highest | 8.646 GHz | 12.5, 15.3, 20.3 ps | 78.3, 86.8, 91.2 % |

The figures tckq1_ps to tckq3_ps are the 4.8 GHz rows. tckq_margin_pct is the first stage's margin with the DCO at its highest code in every run: 79.7 %, 78.7 % and 81.2 % at tt 25, -40 and 125 C, 81.1 % and 85.0 % at ss_hot -40 and 125 C, and 77.1 % and 78.3 % at ff_cold -40 and 125 C.

The later stages keep far more margin than the recurrence asks for, since their shifter current sits at the slew floor rather than at equation 40, and t_CKQ hardly moves with the input frequency.

The converter's only gate drive is the third DIV2's swing. Where the bias current is lowest (13 uA at ss -40 C) that swing is 0.15 V and the converter takes about 740 ps, so the delay from the causing ph0 edge to div8 reaches about 0.7 ns there in the divider bench, against about 0.2 ns at tt. An 18 kohm load on the third DIV2 cut the converter delay to 145 ps at ss -40 C, but the divider bench's operating point then failed to converge at that corner, so the load stays at 12.5 kohm (doc/failures/divider-converter-latency.md).

Each cell draws (2 I_B + 3 I_TAIL) from the supply (equation 28), plus the 20 uA of its tail diode, so the three cells take about 0.34 mA at tt. The NMOS pairs are lvt so that their tail nodes stay low enough for the on device to stay out of triode at the low output level, and the hold pairs have twice the fins of the track pairs so that the latches keep a loop gain above one while a slow CML clock crosses (doc/failures/divider-balanced-stall.md).

## Converter and TSPC stage

The converter compares the third DIV2's outputs with two `pmos_slvt` devices of 16 fins whose sources sit at vdd, into an NMOS mirror, followed by an inverter. The CML high level is vdd itself, so the PMOS on the high side has no gate drive and the comparison holds at every corner without a current ratio (doc/failures/divider-converter-ratio.md). With 8 fins the div8 tap stalled at ss -40 C with every wire load doubled, and 16 fins carry twice the current from the same small swing (doc/failures/divider-doubled-wiring.md). The TSPC stage is the nine-transistor positive-edge flip-flop with its inverted output fed back, followed by an inverter that drives fb.

## Against the divider paper

At tt 25 C the divide-by-8, judged at the third DIV2's output, divides up to 67.1 GHz of input, where its three DIV2 cells draw 213.8 uW, and the first DIV2 keeps 80 % of its swing up to 49.0 GHz (bench `div2` single, schematic). The clock reaches the level through kit inverters, with 0.81 V of differential swing at 67 GHz. Case IV of Table IV in the divider paper (customized cells with I_TAIL of 10 uA and I_B of 20, 2 and 1 uA) reaches 14.9 GHz at 110.2 uW in 28 nm FDSOI with a 0.3 V clock. The cells here follow the same method with twice the tail current and K_LS of 2, 0.4 and 0.2, which accounts for about twice the power, while the speed belongs to the 7 nm FinFET kit and the rail-to-rail clock. The comparison is therefore of the method, not of the process.

## Reset and restart

A high `rst` pulls the master output of each DIV2 low through one `nmos_lvt` of 2 fins and pulls the precharged node of the TSPC stage low. With its clock high, a DIV2's slave copies the forced master, so its output goes low. The second and third cells take their clock pins swapped, so a first DIV2 held low gives the next cell a clock held high, and the single pull-down fixes the whole chain. The reset device sits on an internal node, so the outputs carry no extra load.

| Condition | Behaviour |
|---|---|
| rst high for at least 0.5 ns with the DCO running | outp of every DIV2 low, div8 low, fb low |
| first rising ph0 edge after rst falls | first DIV2 output rises |
| fourth rising ph0 edge after rst falls | div8 and fb rise, after the chain delay |

The first DIV2 needs at least one clock-high phase while rst is high, or a clock held high. With the DCO stopped and ph0 held low the first cell's slave keeps its old state.

The divider extras count the rising ph0 edges from the release up to the first fb edge (restart_edges). The fourth edge causes it, but the count also holds every edge that arrives during the chain delay from ph0 to fb, which is about 230 ps at ff_cold -40 C and about 0.7 ns at ss_hot -40 C, where the small CML swing slows the converter. The count is therefore 4 where that delay is shorter than the ph0 period and grows by one for each further period of delay, up to 7 at ss -40 C.

The sequencer releases rst on a ref edge while the DCO runs free, so the first fb edge after the release falls anywhere in a window set by the DCO phase at the release. The divider extras measure it with the DCO at the code of the 4.8 GHz window, in one transient through `retimed_spread(corner, code, points=16)`, which is described below. `restart_spread` in sievephase/divider.py measures the same delays in two transients. Its first transient holds rst high and records every ph0 edge. A second one, the same deck up to its first release, releases rst 16 times, each 1/16 of a DCO period later in the cycle than the one before, after 2 ns of reset each time, and raises rst again once fb must have risen. One release ahead of the 16 only warms the chain up, since after the long reset from power-up the delay came about 50 ps later at ss -40 C. The delay runs from rst falling through vdd/2 to the first fb rising edge. restart_mean_ps is the mean of the 16 delays and restart_spread_ps their largest minus their smallest.

The delay from the last ph0 edge before the release to fb is the same for every release, within 0.6 ps at tt 25 C, 2.3 ps at ff_cold -40 C and 4.3 ps at ss_hot -40 C, where it drifts slowly over the run, so the window is one DCO period wide and the divider adds no spread of its own. The 16 points cover about 15/16 of the period, which is what restart_spread_ps reports. `restart_spread(corner, points=16)` picks the DCO code with `dco.nearest_code` unless it is given one, and returns the delays in seconds with their mean and spread. The bench passes its own 4.8 GHz code, because the DCO's code search still stops at ff_cold -40 C.

The divider extras (16 points) and the phase-domain model (8 points) use `retimed_spread`, which measures the same delays in one transient. In its deck a window of three periods after each requested raise passes ph0 to an XSPICE bridge, flops raise rst on the second rising edge in the window plus the release's own share of the period, and a 2 ns buffer releases it, so the phases step evenly whatever the ring's frequency. Two details matter. ngspice lowers trtol from 7 to 1 when a deck holds A devices, which shortened every step and moved the ring by 0.2 %, so the deck sets `xtrtol` back to 7. The bridge drives rstb through 1 kΩ with 4 fF on rstb, which rounds the end of its 10 ps ramp by about 4 ps. The end of a bridge's ramp is no breakpoint, so trap rang through it, and at ff_cold the run stopped with "timestep too small" at the bias core as a release began. A run that still stops that way is repeated with trtol at 1, which ran there at twice the CPU. The run uses KLU, which took about a quarter less CPU on this deck with the same delays to 0.01 ps. At tt 25 C it gave delays from 783.3 to 964.9 ps at release phases 0.090 to 0.965, against 791.5 to 974.0 ps at 0.046 to 0.925 from the two transients, in 1.2 instead of 5.0 minutes of CPU, and at ff_cold -40 C 870.5 to 1052.9 ps at 0.064 to 0.936 against 872.1 to 1055.0 ps at 0.045 to 0.922, in 1.6 instead of 5.1 minutes (schematic, bench `model` single). The phases scatter by up to 0.02 of a period about their steps, because the bridge sees an edge up to one 5 ps step late. With 16 points at tt -40 C it took the divider bench from 718 to 484 s of CPU, and gave a mean of 1123.4 ps and a spread of 190.0 ps against 1127.3 and 198.5 ps from the two transients, with release phases from 0.067 to 0.987 of the period (schematic, bench `divider` single, both on the circuits before the input inverters).

## Results

| Figure | Bench | Corner | Value |
|---|---|---|---|
| fmax_ghz, fmin_ghz | div2 | tt 25 C, wire x1 | 48.98, 1 (the bottom of the search) |
| div8_fmax_ghz, div8_power_uw | div2 | tt 25 C, wire x1 | 67.09 GHz, 213.8 uW |
| fmax_ghz, fmin_ghz | div2 | ss_hot -40 C, wire x1 and x2 | 37.97 and 28.26, 1 |
| fmax_ghz, fmin_ghz | div2 | ss_hot 125 C, wire x1 and x2 | 36.85 and 23.99, 1 |
| count_errors | divider | tt 25 C | 0 (DCO at 2.53, 4.01, 4.85 and 7.24 GHz) |
| count_errors | divider | tt -40 C | 0 (DCO at 2.62, 4.03, 4.84 and 7.52 GHz) |
| count_errors | divider | tt 125 C | 0 (DCO at 2.41, 3.99, 4.86 and 6.80 GHz) |
| count_errors | divider | ss_hot -40 C | 0 (DCO at 1.74, 4.01, 4.84 and 5.77 GHz) |
| count_errors | divider | ss_hot 125 C | 0 (DCO at 1.58, 4.08, 4.86 and 5.11 GHz) |
| count_errors | divider | ff_cold -40 C | 0 (DCO at 3.83, 3.99, 4.79 and 9.27 GHz) |
| count_errors | divider | ff_cold 125 C | 0 (DCO at 3.61, 3.98, 4.82 and 8.65 GHz) |
| power_mw | divider | tt 25 C, tt -40 C, tt 125 C | 0.21, 0.16, 0.28 mW |
| power_mw | divider | ss_hot -40 C, ss_hot 125 C | 0.13, 0.20 mW |
| power_mw | divider | ff_cold -40 C, ff_cold 125 C | 0.21, 0.37 mW |
| restart_edges | divider | tt 25 C, tt 125 C, ss_hot 125 C and ff_cold 125 C | 4 |
| restart_edges | divider | tt -40 C and ff_cold -40 C | 5 |
| restart_edges | divider | ss_hot -40 C | 7 |
| tckq1_ps to tckq3_ps, tckq_margin_pct | divider | every run above | see the stage delay table |
| restart_mean_ps, restart_spread_ps | divider | tt 25 C | 868.0, 195.0 ps |
| restart_mean_ps, restart_spread_ps | divider | tt -40 C | 1127.3, 198.5 ps |
| restart_mean_ps, restart_spread_ps | divider | tt 125 C | 845.9, 194.3 ps |
| restart_mean_ps, restart_spread_ps | divider | ss_hot -40 C | 1538.6, 201.8 ps |
| restart_mean_ps, restart_spread_ps | divider | ss_hot 125 C | 886.6, 194.4 ps |
| restart_mean_ps, restart_spread_ps | divider | ff_cold -40 C | 957.2, 199.4 ps |
| restart_mean_ps, restart_spread_ps | divider | ff_cold 125 C | 824.0, 195.9 ps |

All figures are schematic, with the shifter currents of the stage table, and come from `signoff sim signoff/sievephase.toml BENCH --corner CORNER --at temp=T`. The div2 rows are runs of the circuits as described here. The divider rows and the stage delay table are runs of the circuits before the input inverters and the 16-fin converter pair, and doc/wire-margins.md gives the divider runs on the present circuits, with single and doubled wiring. The div2 bench drives the whole divider level through kit inverters and judges the first DIV2, which is loaded by the second. A frequency passes when every output period in a 48-cycle window spans exactly two input periods and every period's differential swing is at least 80 % of the swing at 4.8 GHz. The search for the highest frequency starts at 15 GHz and, while the cell still divides there, raises the top by half, at most five times, so that fmax_ghz is where the cell stops dividing rather than where the search stopped. The searches then bisect to 50 MHz within 12 probes and assume that the passing frequencies form one interval. The lowest frequency is searched down to 1 GHz only, where every run still divides. At tt the bench also searches the highest input frequency at which the third DIV2's output divides by exactly 8 (div8_fmax_ghz), the divider paper's criterion for its divide-by-8, and prints the power of the three DIV2 cells there (div8_power_uw), which draw from their own supply in the bench's copy of the level.

The divider bench runs the bias, the DCO, the phase buffers with their lane loads and a detector tap, and the divider, in two transients. The first holds the DCO at its lowest and then its highest code. The second holds the bands nearest 4.0 and 4.8 GHz at mid fine code, picked from the end frequencies of the first run with the DCO's planning model, in which the period is linear in the switched capacitance. In each window the bench counts rising ph0 edges between div8 edges and between fb edges, and a missed period counts as an error. Each run starts from reset, the divider is restarted at the 4.8 GHz code, and the divider's own supply current is read there. In CI the bench stops there and prints count_errors alone. Its extras (`make divider-extras`, bench `divider_extras`) run the same two transients and then read the stage delays in the highest and the 4.8 GHz windows, the divider's power and restart count in the 4.8 GHz window, and one more transient for the restart spread. Before counting, the bench moves every div8 and fb edge by one constant so that the edges fall midway between ph0 edges, because at ss -40 C the chain delay came within a picosecond of a whole number of periods, and the counts then read 7 and 9 in turn while the division was exact. A run that stops with a time step too small is repeated with 0.7 of its largest step, which ff_cold -40 C needs, and the second run then starts at that step, because at ff_cold -40 C both runs stalled at the longer one, and where the one-run restart deck fails the bench falls back to the two transients. At ff_cold -40 °C the CI bench took 5.6 minutes of CPU, against 14.3 before the extras moved out, and the extras took 6.1 minutes at tt (single-bench runs of revisions be4706a and 230507c, each beside another run, schematic).

## Devices

| Block | Transistors | Resistors |
|---|---|---|
| div2 (each) | 24 | 4 |
| cml_to_cmos | 6 | 0 |
| tspc_div2 | 12 | 0 |
| divider | 94 | 12 |
