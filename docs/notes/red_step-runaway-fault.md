# red_step: with up2 held high the closed step loop runs away and stalls

**What failed.** The planted fault "up2 held high" (a copy of red with up2's output inverter
pulling up for good) on the 3 pi step bench at tt (`python3 benches/red_step.py --corner tt`
on the patched copy): both runs ended "Timestep too small" (at 424 and 61 ns; with the
oscillator model's gain saturated, at 258 ns, "trouble with node vctrl"), so the bench printed
no figure. A crash is no catch.

**Cause.** up2 held high keeps cp_aux sourcing its Icp, and nothing in this fault sets kn, so
nothing sinks it: vctrl climbed from 0.40 V at 10 ns to 0.55 V at 258 ns with the loop out of
lock (the design review's RV-14 case, where kn is set as well and the loop still locks, is a
different fault). The closed behavioural divider of this bench stalls the step when the loop
leaves its lock point (the note on the step bench's convergence).

**Fix.** The fault is aimed at the range-extension bench instead, whose vctrl is an ideal
source (no loop to run away, about 3 CPU minutes a corner): with red_en = 0 its count of up2
and dn2 now takes levels as well as pulses (RV-14), and a held-high up2 counts 1, failing the
row range_extension_checks. red_step keeps the level count for its own row and its oscillator
model now saturates 0.1 V from the lock point, so a runaway ends at a bounded frequency.
