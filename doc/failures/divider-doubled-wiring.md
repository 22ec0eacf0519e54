# Divider chain miscounts at ss_hot with doubled wiring

With every wire load doubled (wire = 2), bench `divider` failed at both temperature ends of ss_hot, while tt and ff_cold still counted no error. At ss_hot -40 C it counted 5 wrong div8 and 1 wrong fb periods with the DCO at its highest code (5.52 GHz), and more in the 4.0 and 4.8 GHz windows. At ss_hot 125 C it counted 14 wrong div8 periods already at the lowest code (1.57 GHz), and its t_CKQ measurement stopped because the first DIV2 no longer toggled once per clock edge (schematic, bench `divider` single, on the circuits before the fix).

Two causes were found.

The first is the clock edge at the divider input. ph0 and ph4 are the near ends of the lanes' phase trunks, and doubling their 100 Ω and 20 fF doubles both the capacitance that the phase buffer drives and the trunk's RC. The 20 to 80 % rise of ph0 went from 25 to 48 ps at ss_hot 125 C and from 20 to 38 ps at ss_hot -40 C. During such a slow crossing both latches of a DIV2 are partly transparent, and the loop through them and the inverted feedback toggles the output more than once per edge. Re-runs of the divider bench's first transient at ss_hot 125 C with the loads doubled in part (16 ns at the lowest code) located it:

| Loads doubled | ph0 rise, 20 to 80 % | Rising edges of the clock, then of DIV2 1, 2 and 3 |
|---|---|---|
| all | 48 ps | 19, then 9, 14 and 7 (the second DIV2 toggles too often) |
| all but the divider's own | 48 ps | 19, then 28, 14 and 14 |
| all but the lane trunks | 25 ps | 18, then 9, 5 and 2 |
| the divider's own only | 25 ps | 18, then 9, 5 and 2 |
| the lane trunks only | 47 ps | 18, then 28, 14 and 14 |

Which stage races depends on the exact waveforms, but the trunk load alone is enough. Each divider input now passes one inverter before the first DIV2, so that the cell sees an edge set by the inverter and one follower gate, whatever the trunks do. The inverter has 2 + 2 fins of slvt, which loads ph0 and ph4 about as the 4-fin follower did, so the tap dummies on the other phases stay 4-fin followers. Dummies with the same inverter in front were tried first, but the divider bench then lost its operating point at tt -40 C with doubled wiring and its transient at ff -40 C (a time step too small at the bias core). With the follower dummies tt -40 C ran, and ff -40 C ran once the bench repeated a stalled chain run with 0.7 of its largest step.

The second cause is the CML-to-CMOS converter at ss -40 C, where it was already the slowest part of the chain (doc/failures/divider-converter-latency.md). With the input inverters (kit INVx2 in this test) the three DIV2 stages divided correctly at ss_hot -40 C with doubled wiring, but at the highest code the div8 tap stayed between 0.28 V and vdd and never completed a period. Widening the converter's PMOS pair from 8 to 16 fins doubled the current that the third DIV2's 0.16 V swing can steer, and div8 then toggled in every window.

The divider bench with both changes is in doc/wire-margins.md, at every corner and both temperature ends, with single and doubled wiring.
