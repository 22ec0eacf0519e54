# Later DIV2 stages miscounted at ss -40 C with the shifter floor taken from ideal currents

The floor of K_LS = 0.2 and 0.1 for the second and third DIV2 (4 uA and 2 uA) was found with ideal bias currents scaled to a 20 uA tail. The bias is a constant-gm core, so all its outputs move together over corners: the tail current is 13.2 uA at ss -40 C, 19.9 uA at tt, 20.5 uA at ss 125 C, 19.0 uA at ff -40 C and 31.9 uA at ff 125 C (bias bench). Taken from the bias at 0.2 and 0.1, the shifter currents fall to 2.6 uA and 1.3 uA at ss -40 C, close to the 2.5 uA and 0.9 uA at which the one-fin followers of the recurrence stopped.

The divider bench with the bias sourcing 4 uA and 2 uA at tt (shifter sources of 24 and 12 fins) counted 11 errors at ss -40 C: 5 wrong div8 and 2 wrong fb counts with the DCO at its highest code (5.77 GHz), and one of each near 4.0 and 4.8 GHz, and fb came 16 input edges after the restart. At ff -40 C the same circuit counted none. The bias now sources 8 uA and 4 uA at tt (K_LS = 0.4 and 0.2, 48 and 24 fins), which leaves 5.3 uA and 2.7 uA at ss -40 C, above the floor of the ideal-current check.
