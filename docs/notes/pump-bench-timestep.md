# pump bench: the time step stalls at a divider edge

**What failed.** With a 200 ps largest step and no breakpoints of its own, the loop deck
stopped with "Timestep too small" at the behavioural divider's node; with breakpoints 50 ps
before each reference edge it ran, but one seed at tt (seed 9) still stopped at 158.8 ns, at a
falling edge, with the same message.

**Cause.** The divider (a steep tanh of the integrated oscillator phase) has no breakpoints; a
200 ps step that lands inside its edge fails Newton and the step collapses. The reference's
PULSE edges carry breakpoints, and the divider's edges lie within a few ps of them in lock.

**Fix.** A PULSE source with breakpoints 50 ps before each rising and falling reference edge
(the step starts small there), and a run that still stalls is repeated with the next of the
bench's retries (largest step, hold resistance, gmin; the log names each).

**Later.** A breakpoint source with single corners 50 ps before the edges (a triangle, 16 %
fewer time points at tt) stalled at ff with "Timestep too small ... trouble with node div" at a
reference edge, in both starts; the pulse with 1 ps edges ran the same ff deck through 25
cycles. The pulse stays.

**Third attempt.** The stall's trigger is a divider edge away from the reference's: ngspice does
not control the time step at a node a B-source drives, so only the breakpoints resolve the
divider's edges. A stalled run is now repeated from the same start with 10 ps steps, and the
oscillator's phase is held with vctrl for the operating point (note on the pump bench's third
attempt).
