# loop: the reference was placed ahead of the divider's edge

**What failed.** Loop bench at tt with the transistor prescaler and divider (and later with
every block transistors, at tt and ss): the first divider edge after en came 848 ps, then
1289 ps, and in the sign-off run 808 ps (tt) and 222 ps (ss) after the reference edge that was
meant to meet it. The loop pulled the error in without a slip, but its slow tail (the filter's
zero at fc/4) was still inside the 64-cycle window: in the sign-off run the offsets ran from
-146 to -9 ps at tt (spread +-132 ps) and from -49 to -3 ps at ss (+-33 ps), against +-20 ps.
Not locked.

**Cause.** The bench placed the reference one divider period after the last divider edge of the
phase run, and took that period as the mean of the phase run's edge intervals. The first
intervals are not periods: the divider resolves its state from the supply ramp (in the tt run
its edges came at 0.17, 1.02 and 3.28 ns, then every 4.0 ns), so the mean came to 3.19 ns. A
first guess, that the divider powered up into another state in the locked run than in the phase
run, was wrong: the edges of both runs agree.

**Fix.** The period is N over the core's output frequency measured in the phase run. The two
runs are also kept the same deck until vctrl is released (the reference stays low until its
first edge, both runs have one end time and the phase run stops itself), so the phase read in
the first holds in the second. The phase run also measures the core's output frequency at the
held vctrl and corrects vctrl once along the gain when it is more than 100 ppm off (the core
ran 0.8 % fast at ff against the oscillator alone).

## Again at ff with the doubled wire load (2026-12-22)

**What failed.** In the spec run of 79941df on a clean clone (the design's first run at 2x
wire load) the loop bench at ff placed the reference 995 ps after the first divider edge after
en ("the first divider edge after en came -995.2 ps after the reference's"): four output
cycles. The loop pulled the error in (pull_ppm -9438 at the check) but was not settled in the
window, and the bench then crashed on the pull-in figure (no edge before the step lay within
±20 ps of the window's mean), so the rows lock, second_pump_idle and model_match had no figure
at ff.
**Cause.** The locked run holds vctrl at the release point vrel from the start, while the phase
run held it at the search's point (3.7 mV apart at ff, where the core runs 0.85 % fast against
the oscillator alone, plus the 1000 ppm release). The prediction scaled the phase run's last
divider edge by the ratio of the two frequencies, which holds only when the divider powers up
into the same state; with the doubled wire load on the prescaler it did not.
**Fix.** A second phase run holds vctrl at vrel: the same deck as the locked run until vctrl is
released, so its divider edges are the locked run's; the period is N over the output frequency
it measures. It costs one more 16 ns run of the core (about 1 CPU minute at tt, 3 at ff). The
pull-in figure is left out, with a line in the log, when the window never pulls in.
