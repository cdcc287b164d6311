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
