# Detector decks: operating point and time step on ASAP7

**What failed.** The detector decks stopped with "timestep too small" at the floating node
between the two stacked pull-up devices of a flip-flop's first stage (both off during the
reset), at every corner once the maximum step exceeded 5 ps, and the operating point failed
at ff (-40 C) even with a 5 ps step.

**Cause.** The default charge tolerance (1e-14 C) is above a 0.15 fF node's charge, so the
step control on those nodes stalls; at -40 C the off devices leave the dynamic nodes with no
usable DC conductance, so gmin and source stepping fail.

**Fix.** Every detector deck sets `chgtol=1e-18` and `rshunt=1e10` (10 GOhm on every node:
70 pA at full swing, below the devices' leakage at 125 C, a 1 mV droop over 8 ns at -40 C).
With these the detector and red_range decks run with a 20 ps maximum step (the step bench
needs 10 ps for another reason: see the note on its convergence).
