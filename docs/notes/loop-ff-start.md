# loop: the whole core at ff did not start

**What failed.** Loop bench at ff, whole transistor core. (1) Started from a supply ramp with
only a current kick into one ring node, the ring stayed stuck (clkout at 0 V for the whole
run). (2) With the ring's nodes set by .ic, the run stopped at 0.46 ns with "Timestep too
small" at the bias cell's node vbn, with gear or trap, a 0.2 or 1 ns supply ramp, with or
without 1e10 ohm shunts, from the operating point as well (there at 76 ps), and with 100 fF
added on vbn and vbp.

**Cause.** (1) From all nodes at 0 V the pseudo-differential ring with its latches can settle
into its balanced state, which a 6 fC kick did not leave at ff. (2) Not found: the kit's model
stalls the step where a device sits with drain and source exactly at its bulk, and the bias
cell's enable inverter holds such a node; the cell runs in its own bench at ff.

**Fix.** (1) The core deck sets the ring's nodes by .ic in one state of its oscillation. (2) At
ff only, the loop decks run with a charge tolerance of 1e-16 (chgtol), with which the same deck
runs through; it costs CPU. The cause in the bias cell stays open.
