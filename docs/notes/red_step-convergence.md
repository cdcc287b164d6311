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

**Later (5 ps in the red-on run).** At 10 ps the red-on run still stalled at ff, at 36.4 ns,
inside the step (note on red_step at ff). The red-on run now has a 5 ps largest step and the
red-off run keeps 10 ps (commit 432e1b4; the log prints each run's CPU). Runs of
`KAVLIN_SERIAL=1 python3 benches/red_step.py --corner C`, before at commit fe86aaf (10 ps in
both runs), after at commit 432e1b4:

| corner | slips on / off | cp2_pulses_locked | err_peak_pi | final_err_ps | k_transitions_on | CPU min (red on) |
|---|---|---|---|---|---|---|
| tt before | 0 / 1 | 0 | 2.802 | -144.5 | 2 | 3.71 (2.29) |
| tt after | 0 / 1 | 0 | 2.802 | -144.8 | 2 | 4.27 (2.85) |
| ss before | 0 / 1 | 0 | 2.846 | -230.7 | 2 | 3.27 (1.94) |
| ss after | 0 / 1 | 0 | 2.846 | -230.8 | 2 | 4.03 (2.70) |
| ff before | no figure (red on stalls at 36.4 ns) | | | | | |
| ff after | 0 / 1 | 0 | 2.772 | +19.73 | 2 | 4.43 (2.90) |

up2_high_ps and dn2_high_ps are 0 in every run; the oscillator figures are those of the
search (tt band 11, 0.3344 V, 8.383 GHz/V; ss band 15, 0.3180 V, 7.225 GHz/V; ff band 4,
0.3785 V, 8.844 GHz/V). The red-on CPU before is the whole run's less the oscillator search
(36 s) and the red-off run (49 s at tt, 45 s at ss), as measured in the after runs. At tt and ss
the halved step moved no figure by more than 0.3 ps, so 10 ps was not setting them there; it
costs 0.6 (tt) and 0.8 (ss) CPU minutes a corner, and the bench is at 4.0 to 4.4 CPU minutes a
corner against 3.3 to 3.7 before. A cap at ff only would keep tt and ss at their former cost;
it was not taken, so that the corners are run alike. The ff run with both runs at 5 ps gave
the same figures (5.07 CPU min).
