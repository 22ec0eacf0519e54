# Third DIV2 stalled with the level-shifter current of the recurrence

The recurrence of the divider paper (Design of Low-Voltage Power Efficient Frequency Dividers in Folded MOS Current Mode Logic, section V.B, equation 40), fed with time constants measured at tt, gives K_LS = 0.125 and 0.043 for the second and third DIV2, that is 2.5 uA and 0.9 uA. With 0.9 uA the one-fin source follower could not slew the clock-pair gates of the third DIV2 at ff 125 C with a 10 GHz input, and the third stage stopped. In that check, with ideal currents, K_LS = 0.2 and 0.1 (4 uA and 2 uA) were the least that divided at ss and ff at both temperature ends. Taken from the bias, whose outputs fall by a third at ss -40 C, that floor miscounted, so the later stages take K_LS = 0.4 and 0.2 (see the note on the later DIV2 stages miscounting at ss -40 C).
