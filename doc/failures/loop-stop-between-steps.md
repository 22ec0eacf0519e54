# Loop run that stops short of its stop time

In the clean-clone run the tt and ss_hot loop decks, lengthened by 20 spare cycles, ended a fraction of a step short of their stop time (289.9 ns), and the bench refused the waveform. Trap stops short of a stop time that falls between its steps, as the DCO switch runs showed (`dco-switch-trap-stop.md`). Every loop deck now ends on a whole number of 6 ps, a multiple of both its 3 ps step and its 2 ps fallback step.
