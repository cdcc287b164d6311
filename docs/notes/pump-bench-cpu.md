# pump bench: 30 seeds do not fit 10 CPU minutes a corner

**What failed.** The issue gives the detector-and-pump bench 10 CPU minutes a corner for the
oscillator search, the nominal run and 30 seeds. Measured at tt (`python3 benches/pump.py
--corner tt`, commit 30ffdec): 57 CPU minutes for the search and 31 runs (27 complete); at ss
about 2 CPU minutes a seed as well (32 CPU minutes for seeds 16 to 30 with the search and the
nominal run).

**Cause.** The loop deck (red, pfd, cp_main, cp_amp, cp_aux, bias and the preset: about 250
BSIM-CMG instances) takes about 210 time points a reference cycle at 4 to 5 ms each: about 100
around the rising edges (the UP and DN pulses step at about 1 ps), 75 around the falling edges
(the flip-flops' precharge and the preset's switched capacitor), and one every 200 ps between
them. That is about 0.9 CPU s a simulated reference cycle, and each seed needs the 64-cycle
window plus its settling (24 cycles) and the 7-cycle open run that places its start: about
100 s a seed. Tried, on one seed at tt against the default settings (-1.218 ps): trtol 10
(-1.217 ps, no saving once the settling is counted), trtol 12 and 25 (0.2 to 0.3 ps off in
the transient), reltol 2e-3 (-1.130 ps and twice the fref amplitude), chgtol 1e-16 (no change),
a 400 ps largest step (no saving), KLU (singular matrix), no breakpoints before the edges
("Timestep too small" at a divider edge).

**Fix.** None within the specification's definition (64 locked cycles for each of 30 seeds);
the start is placed at the predicted lock, so the settling costs 24 cycles rather than about
100. The bench asks for `minutes = 40` of wall time with two ngspice processes. The budget is
the lead's decision (design review DR-10).
