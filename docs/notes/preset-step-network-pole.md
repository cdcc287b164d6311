# preset: trim-step network made the buffer oscillate and the step too large

**What failed.** (1) vctrl swung between 0.05 and 0.6 V with a period of about 400 ns, for every
tap. (2) Once stable, the step measured 142 mV against 80 mV.

**Cause.** (1) The switched-capacitor resistor needs a held node m; with 10 pF there, the feedback
from vctrl to the buffer's input ran through m, a pole near 1 MHz inside a 25 MHz loop.
(2) The transmission gates (2 fins) had about 30 kOhm on: Ron Cs = 60 ns against a 2 ns phase, so
the 2.08 pF capacitor transferred a fraction of its charge and Rsc came out seven times too high.

**Fix.** m holds 0.25 pF only (it follows vctrl within a cycle) and 0.5 pF from vctrl to the
feedback node carries the loop above 5.6 MHz. The step current is a quarter of ib (1.25 uA), so
Rsc = 7.68 kOhm and Cs = 0.52 pF, which 16-fin slvt gates settle in a quarter of a phase; the step
stays proportional to ib. Step now 77.9 mV at tt, settling 31 cycles; the taps settle in 35.
