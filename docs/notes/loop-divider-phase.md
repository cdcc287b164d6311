# loop: the divider powered up into another state in the locked run than in the phase run

**What failed.** Loop bench at tt with the transistor prescaler and divider: the divider's
first edge after en came 848 ps (and in the first whole-loop run 1289 ps) away from the
reference edge that the phase run had placed on it. The loop pulled the error in without a
slip, but not within the run (offsets still -30 ps at the end, spread +-309 ps: not locked).

**Cause.** The divider's TSPC flip-flops have no operating point and resolve their power-up
state from the supply ramp; the phase run and the locked run differed before that (the
reference's edges set breakpoints at other times), so the time steps differed and the counter
came up in another state, a few output cycles away.

**Fix.** The reference stays low until its first rising edge, which comes after en, so both
runs are the same deck up to the point where the phase is read. The phase run also measures the
whole core's output frequency at the held vctrl and corrects vctrl once along the gain when it
is more than 100 ppm off (the core ran 690 ppm fast at ss against the oscillator alone).
