# red_step: the closed behavioural divider stalls the time step

**What failed.** The step bench closes the loop through a B-source divider whose output is
tanh(50 sin(2 pi (f0 t + x) / 16)), x the integrated oscillator phase. With a 40 ps maximum
step (and with 20 ps) ngspice stopped with "timestep too small" at the integrator node, at the
first edges or just after the reference's phase step, depending on the integrator's scale and
on the run's length; a B-source reference failed the same way. The same divider open loop
(x a fixed ramp) ran cleanly at 40 ps.

**Cause.** Not found in the time given. The failure needs the loop closed through the steep
B-source (divider output to detector, pumps, vctrl, integrator, divider output within one
step); clocks from PWL sources carry breakpoints at every edge and never stalled.

**Fix.** The reference is a PWL source whose edge times the bench computes from its own phase
integrator (the frequency offset integrated over the step); the divider stays a B-source from
the integrated phase, with the maximum step at 10 ps and time-step breakpoints every quarter
reference period. The red-off run is shorter (90 cycles, enough to read the slip) to hold
the bench near its CPU budget.
