# pump bench: the operating point at ff

**What failed.** At ff (-40 C) the loop deck's operating point failed for the nominal netlist
("Transient op failed, timestep too small", trouble at nx, later at xbias.vbn): dynamic and true
gmin stepping, source stepping and the transient operating point all gave up. Seed 1 passed by
source stepping. tt and ss passed.

**Cause (partly found).** Without red and pfd the operating point converges; with the
behavioural divider replaced by a constant source it converges; with only the oscillator's
phase set by .ic it converges. It fails when vctrl is forced (by .ic or by a stiff switch)
together with the .ic of the disabled preset's step network (c, m, fb at vctrl), and it flips
between passing and failing with changes of a microvolt in the hold's value or with the run's
length: the detectors' dynamic nodes at -40 C leave the matrix nearly singular ("check nodes
n.xpre.nnsb#t and xpre.c").

**Tried.** A divider held at 0 for the operating point (u(time)); vctrl held through a 10, 3k,
10k or 30k ohm switch released at 0.1 ns; the step network started 0, 0.5 and 1 mV below vctrl;
gmin 1e-11 and 1e-10; gminsteps and srcsteps of 50 and 100; itl1 1000 and 2000; rshunt 1e8 and
1e9; chgtol 1e-16; nodesets on the flip-flops. Single decks passed with some of these and the
same settings failed on the next seed.

**Fix.** Not found in the time given: the pump bench has no figures at ff. The bench keeps the
retries (largest step, hold resistance, gmin) that carry tt and ss through their rare stalls.

**Later (power-up start).** A run whose operating point fails is now repeated from the start
the circuit has at power-up: no operating point (`tran ... uic`), every node at 0 V but the
filter, vctrl, dump, the oscillator's phase and the preset's step network (.ic at v0), the
supplies and logic levels ramped from 0 V in 50 ps, vctrl held at v0 through the hold switch
until 2.5 ns and en raised at 3.1 ns as before. The bench's log names the start of every seed.
At ff (search and seeds 0 and 1, `KAVLIN_PUMP_SEEDS=1 python3 benches/pump.py --corner ff`,
with the breakpoint triangle then tried) the nominal deck's operating point passed and seed 1's
failed; seed 1 ran from power-up. The cost of that start: the bias and the amplifier come up
during the first cycles, so the error swings (to -4.5 ps at ff, -20 ps at tt in a trial of the
nominal seed) and needs more settling cycles than a start from the operating point.
