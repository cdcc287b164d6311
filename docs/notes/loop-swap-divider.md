# loop: swapping in the transistor prescaler and divider stopped the run

**What failed.** Loop bench at tt, transistor bias, amplifier, pumps, detector and range
extension, with the prescaler and divider swapped in: the run with the loop open stopped at
9.2 ns with "Timestep too small" (trap, 5 ps maximum step).

**Cause.** The divider's TSPC flip-flops have no operating point (their state loops hold any of
several states), so the deck starts from a supply ramp (uic); with trap the time step then
collapses at a TSPC edge (the divider's own bench met the same stall above 4 to 8 ps). Trap's
lack of damping lets the switching node ring numerically until the step underflows.

**Fix.** The loop bench integrates with gear (second order) in every run, the oscillator
search included, so the searched control voltage and the loop see the same integration; the
same run with the loop open then ran through.
