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

**Second attempt (this build, RV-5), not fixed.** Scratch runs of the divider bench's 4 GHz deck
(prescaler and divider, gear, 20 ns), one change each; commit f75251d's cells:
- prescaler alone at ff, 5 ps: stalls at 127.5 ps, as the pair does; the driver inverters alone
  run. At the stall flip-flop A's dynamic node a_x is at -55 mV and its second stage's a_t
  crosses 0 V beside an on device whose source and bulk sit at vss.
- 1 GOhm bleeds on every stack node of both cells (to the opposite rail), or on every local
  net: the same stall at the same time. RVT devices swapped for LVT (more leakage): stalls at
  117.5 ps. The same deck at 25 C: stalls at 382.5 ps. So it is neither the floating stack nor
  the low leakage at -40 C of the first note.
- the prescaler's wire load raised from 0.15 fF to 1 fF on every local net, or to 0.5 fF, or
  1 fF on a_p1 or a_p2 alone (the NOR pull-up's stack): the prescaler alone runs 20 ns; 0.3 fF
  on every net stalls at 382.5 ps. The divider alone (clocked at 4 GHz) stalls at 632.5 ps,
  and still at 647.5 ps with 1 fF on every local net; the pair with 1 fF on every net of both
  stalls at 5.2 ns.
- options on the pair at ff, 5 ps: reltol = 1e-4 runs (12.1 CPU s for 20 ns), chgtol = 1e-16
  runs (22.1 s), a 3 ps cap at default tolerances runs (11.6 s); gmin = 1e-15, abstol = 1e-14,
  itl4 = 100 and maxord = 1 stall. The whole core at ff with reltol = 1e-4 still stalls, at
  0.72 ns ("trouble with node xcore.xbias.vbn").
- the pair at tt under gear at 5 ps also stalls (10.4 ns): the whole core at tt runs at 5 ps
  because its clkout edges differ, not because the cells are clear of the stall. The whole
  core at tt stalls at 6, 7 and 10 ps (the note on the loop bench's CPU).
The stall follows the sharpness of an edge against the step and the Newton tolerance, not a
node that floats. No cell change was found that removes it in the time; the cells are
unchanged, and the loop bench keeps chgtol = 1e-16 at ff. Design review RV-5 stays open: what
is left to try is a cell whose internal nodes see slower edges (the prescaler's modout edge
falls 0.5 V within one 5 ps step at the stall), checked first on the prescaler-alone deck,
which stalls within a second of CPU.
