# Drift-switch runs fail under trap at their stop time

The model bench's two drift-switch runs at tt 25 C ran to the end of their 50.27 ns under trap and then stopped with 'timestep too small' at the stop time itself. The repeat without the bias nodeset stopped in the same way, so each hit came from the gear run at half the step, and each switch took about 5.5 minutes of CPU instead of 1.3.

The stop lay half a step off the 4 ps step grid (12567.5 steps). `dco.simulate` now rounds every stop up to a whole number of steps, and both switch decks at tt 25 C then end under trap (77 s each). The hit of the upward switch from the trap run is -0.27 ps against -0.33 ps from gear.
