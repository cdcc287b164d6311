# loop: the whole core at ff stalls at the divider's edges, not in the bias cell

**What failed.** Loop bench at ff (-40 C), whole transistor core, default tolerances, gear at
5 ps: "Timestep too small" at 0.4275 ns, "trouble with node xcore.xbias.vbn" (or vbp, sb, ib1,
ib0 from one variant to the next). The first build ran ff with chgtol = 1e-16 instead, at 2.7
times the CPU of tt (design review, RV-5).

**Cause, as far as found.** Not the bias cell. Runs of the core's first 3 to 6 ns at ff, one
change each:
- without the start-up pair (Nsu, Nse) or without the bleeds: the same stall at the same time;
- the bias cell as its stand-in: the same stall at the same time, reported at ib0;
- the prescaler and divider as their stand-ins, every other block transistors: runs through;
- at the stall every node is still moving smoothly except the prescaler's (modout falling
  0.76 V to 0.24 V within the last 5 ps step); with a 4 ps cap the stall moves to 1.32 ns at a
  divider edge (cell 3's flip-flops), with 3.5 ps to 14.9 ns.
The node that ngspice names is the first one of the matrix that fails to converge, and the bias
cell is the core's first instance, so the name points at no cause. The step is cut to 6e-24 s
and Newton still does not converge, so it is not a dynamic effect of the step. This is the
divider's own stall (the note on the divider's time-step stall: TSPC first stages with two
devices off in a series stack, at -40 C with almost no leakage), met inside the core. Tried
without effect at 5 ps: itl4 = 50 and 200, reltol = 1e-4, abstol = 1e-10 with vntol = 1e-5,
gmin = 1e-10, rshunt = 1e8, trtol = 1, the Sparse 1.3 solver instead of KLU, trap instead of
gear, chgtol = 5e-16; the bank's floating plates started at vdd by .ic stalled earlier.

**Fix: not found in this build.** A step cap is no way round it: 3 ps (the divider bench's cap
at ff) ran the first 6 ns at 31 CPU seconds (against 57 with chgtol = 1e-16 at 5 ps and 17 at
tt, 5 ps), but the loop bench's second phase run at ff stalled with it at 1.5 ns ("trouble with
node xcore.ib1"). The loop bench keeps chgtol = 1e-16 at ff, with which the whole run goes
through, at about 2.7 times tt's CPU (design review RV-5 stays open). The real fix is in the
prescaler and divider: first stages with no series stack that can float at -40 C.
