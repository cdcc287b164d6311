# pump_unit bench: DC operating points did not converge

**What failed.** The first bench held up, dn and the codes with `alter` and ran `op`: gmin and
source stepping failed at many of the 60 points, each failure cost seconds, and the whole run took
7 minutes and then aborted.

**Cause.** Two high-gain loops (the up/down servo and cp_amp) and the DAC's large, mostly-off
switches leave Newton with no good start; each op starts from scratch.

**Fix.** One transient from 0 V with the supply ramped, each held state 40 ns and its figures the
means over its last 10 ns. It needs no operating point and takes about 80 s a corner.
