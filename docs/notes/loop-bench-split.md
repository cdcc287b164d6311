# loop: one run held the window and the step, and set the sign-off's wall time

**What failed.** The clean-clone sign-off of b92bb8b (a commit of a submission that did not land; not in this history) did not finish loop/ff within the bench's
150-minute time-out, and CI's limit for the whole run is 120 minutes. The loop bench ran one
ngspice run of the whole core per corner: the release 1000 ppm off, the 144 ns pull-in, the
64-cycle lock window, then the 100 ps reference step and its 125-cycle response, about 934 ns of
the whole core. At ff (2.5 ps cap, the note on the ff stall) that one run took 71.4 CPU minutes
by hand at 5474406, and on the slow machine of that sign-off it had reached 0.481 us of its
0.934 after 79 CPU minutes (the note on the sign-off run on a slow machine). A single ngspice
run is single-threaded, so the longest loop run is the sign-off's critical path.

**Cause.** Nothing in the step needs the release or the 64-cycle window before it: the
specification's model_match asks for a locked loop, the reference advanced by 100 ps, and e[k]
over the next 0.5 us; issue 6 asks that the window before the step be settled (design review,
RV-3). The release's pull-in and the long window were in the step's run only because both were
in one run.

**Fix.** The bench runs two ngspice runs at once, each in its own folder (one run folder a
worker):
- the locked run, as before up to the end of its 64-cycle window (release, pull-in check,
  window): rows lock, lock_typical, power and second_pump_idle; it stops 3/4 of a period after
  the window's last edge;
- the step run, started after the first phase run: the same deck until vctrl is released, held
  at that run's vctrl (the oscillator search's lock point, within a few hundred ppm of the
  core's own), the reference's rising edges on that run's divider edges, en on a falling
  reference edge; 16 settling cycles, a 16-cycle pre-step window (it must hold every edge within
  +-20 ps of its mean, else the bench fails: figures step_base_spread_ps, step_base_drift_ps),
  the 100 ps step and the 125 cycles of the response: about 655 ns.

An open loop still ends the locked run at its pull-in check, and the bench then stops the step
run (`kspice.run`'s `on_start` hands the bench the process); with the loop bench's own
behavioural stand-ins and the check forced to fail, the step run was stopped and the bench
printed locked = 0 (a scratch copy of the bench, not committed).

**Result** (`python3 benches/loop.py --corner C`, commit db192da (a commit of a submission that did not land; not in this history), the three corners at once by
hand on the slow machine of 2026-12-24 from 03:40, six ngspice processes on eight cores beside
three helpers' short runs at nice 19):

| corner | locked run's figures | step run: pre-step window | step_error_pct (one run before) | CPU min (one run before) | wall |
|---|---|---|---|---|---|
| tt | locked 1, offset 1.636 ps, power 0.7389 mW, cp2 0: unchanged | spread +-0.08 ps, drift +0.11 ps, mean 3.89 ps | 9.417 (11.35) | 114.6 (93.8) | 68 min |
| ss | locked 1, offset -4.915 ps, cp2 0: unchanged | spread +-0.41 ps, drift -0.41 ps, mean 4.77 ps | 10.47 (11.45) | 110.2 (88.6) | 68 min |
| ff | locked 1, offset 3.703 ps, cp2 0: unchanged | spread +-0.14 ps, drift -0.08 ps, mean 4.82 ps | 4.613 (5.33 by hand, one run at 5474406) | 183.8 (one run not finished) | 110 min |

The figures before are those of the clean-clone runs of 5474406 (step_error_pct) and b92bb8b
(CPU, the same slow machine). The locked run's figures are the same to every printed digit, as
its deck is the same until its window's end. The step figure moved because the step run's
window before the step is settled (drift 0.1 to 0.4 ps over 16 cycles), where the locked run's
window still drifts by +4.07 ps at tt and +13.09 ps at ss over its 64 cycles (its mean, 1.64
and -4.92 ps, is taken inside the release's slow tail; the step run settles to 3.89 and 4.77
ps). ngspice's counts at tt: locked run 86 648 time points, 2648 s; step run 132 914 time
points, 3857 s.

**What it costs.** The bench's CPU rose by about a fifth (the step run repeats the start, the
settling and a window), while its wall time fell to that of the step run, about 0.7 of the
one run's. At ff the step run alone took 103 CPU minutes (6162 s of ngspice analysis, 264 086
time points at the 2.5 ps cap) and the bench 110 minutes of wall time on this slow machine. At
the speed of the run of 5474406, where the one run at ff took 71.4 CPU minutes by hand, the
step run should take about 45 to 50 minutes. On the slow machine the step run at ff alone is
close to CI's 120 minutes for the whole run, and the sign-off's CPU, about 1150 minutes there
with the pump bench, is far above what eight cores give in 120 minutes, whatever the order (the
pending row cpu_budget).
