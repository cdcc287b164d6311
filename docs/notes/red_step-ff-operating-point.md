# red_step: the operating point at ff fails with range extension on

**What failed.** `python3 benches/red_step.py --corner ff` (with the oscillator measured at ff:
band 4, v0 0.3785 V, Kvco 8.84 GHz/V): the red_en = 1 run ends before its first time point,
"Transient op failed, timestep too small ... initial timepoint: trouble with node vctrl", after
gmin and source stepping failed; the red_en = 0 run of the same deck runs through. The first
build's run at ff stopped the same way (design review, RV-5).

**Cause.** Not found. Switching the behavioural oscillator's integrator off during the operating
point (its node has no DC path but the 10 GOhm shunt) did not change it, so the node that
ngspice names is not the cause; the difference between the two runs is red_en, that is red's
k flip-flops and their keepers, which have two stable states at the operating point.

**Fix.** Not made in this build: red_step at ff prints no figure (RV-5's "red_step runs at ff"
stays open). A likely way is to start this deck from a supply ramp (uic) with red's k nodes set
by .ic at k = 0, as the loop bench starts the whole core.

**Later (red_en low at the operating point).** The red-on run now starts with red_en low (the
red-off run's operating point) and raises it at 0.5 ns while en is still low. At ff
(`python3 benches/red_step.py --corner ff`, commit 0281de1: band 4, v0 0.378454 V, Kvco
8.844 GHz/V) its operating point converges (gmin stepping fails, source stepping succeeds) and
the red-off run runs through, but the red-on transient stops at 36.4 ns, inside the step, at a
divided edge with up2 high and vctrl at 0.435 V: "Timestep too small ... trouble with node nx",
the closed B-source divider's stall of the note on the step bench's convergence, now at a
10 ps largest step. Not mended: a 5 ps largest step is the next try (it costs about one CPU
minute more per corner); red_step at ff still prints no figure.

**Later (5 ps largest step).** With a 5 ps largest step the red-on run at ff runs through the
step. First with both runs at 5 ps (`KAVLIN_SERIAL=1 KAVLIN_STEP_TMAX_PS=5 python3
benches/red_step.py --corner ff`, commit fe86aaf): slips_red_on 0, slips_red_off 1,
cp2_pulses_locked 0 (up2 and dn2 0 ps high in the window), err_peak_pi 2.772, final_err_ps
+19.73, k_transitions_on 2, 5.07 CPU min. ngspice has one largest step for a whole transient
(the tran line's; no option sets it while a run goes on), and a breakpoint cuts the next step to
a tenth of the gap to the following one, so a dense breakpoint source over the step's periods
would cost more than the cap it stands for. The cap is therefore set on the whole red-on run
(the one that stalled) and the red-off run keeps 10 ps (it ran through at ff at 10 ps), at every
corner, so that the three corners are run alike. The figures at ff with that (commit 432e1b4)
are in the note on the step bench's convergence. The rows step_3pi_slips_on, step_3pi_slips_off
and step_3pi_second_pump_idle at ff now have a figure; the sign-off has not been run on it.
