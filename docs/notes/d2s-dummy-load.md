# d2s: transient aborts with an unloaded dummy inverter

**What failed.** The vco bench aborted ("Timestep too small", reported at a ring node) in
every band with bank switches on, at 0.2 to 8 ns, whatever the integration method or
tolerances (trap, gear, reltol, chgtol, gmin were tried). Band 15 (all switches off) ran.

**Cause.** The d2s dummy inverter (the copy of the output inverter that keeps the loads on
its two latch nodes equal) drove only its 0.15 fF wire load: a 16-fin inverter into a few
tenths of a fF is a picosecond time constant, and at the fixed step of 1/50 of a cycle the
latch flip drove that node by 0.4 V in one step and the Newton iteration lost it. Removing
the d2s made the run pass; removing the latch did not.

**Fix.** The dummy drives 21 fF, the same as the real output (20 fF tree + 1 fF prescaler
input). The d2s halves are now loaded alike, which the duty cycle needs anyway, and every
band runs. Cost: about 40 uW at 4.0 GHz.
