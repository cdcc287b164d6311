# pump bench: the reference spur read the control voltage's mean as ripple

**What failed.** The reference spur of the detector-and-pump loop came out near -52 dBc at tt
(A = 150 uV at fref) with the loop run's 200 ps largest step, and near -82 dBc (A = 4.7 uV) with
a 50 ps or 20 ps largest step, on the same seed (nominal netlist, tt; the bench of commit f75251d),
while the static phase error of the three runs agreed within 0.003 ps.

**Cause.** A was the trapezoid rule of vctrl(t) exp(-j 2 pi fref t) over ngspice's own time
points. Between the reference edges those points are 200 ps apart, a twentieth of the period:
the rule's error on the complex exponential, about (2 pi / 20)^2 / 12 of it, multiplied the
0.33 V mean of vctrl and came out as a few hundred microvolts "at fref". The waveforms
themselves agree between the step caps to 0.1 uV at the same times.

**Fix.** vctrl is taken on a uniform 0.25 ps grid (linear between ngspice's points), its mean
over the 64-cycle window removed, and then projected on fref. The same seed gives A = 2.03 uV,
-89.36 dBc, at the 200, 50 and 20 ps caps (-89.36, -89.36, -89.37 dBc); the earlier
-50 dBc figures of the pump bench (pending list) were this artefact.
