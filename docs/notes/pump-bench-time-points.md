# Pump bench: time points spent on the breakpoint pulse and on the 200 ps cap

**What cost.** With the preset's switched capacitor gated off (design review RV-19), the loop
run of the nominal seed at tt took 202.7 accepted time points a reference cycle, and 45
rejected points and 741 Newton iterations a cycle (the whole bench at HEAD 21c91f0,
`KAVLIN_PUMP_JOBS=3 signoff sim signoff/kavlin.toml pump --corner tt`: 201.5 a cycle over the
31 runs, 24 % as many rejected, 3.73 Newton iterations an accepted point). Where they fall in
the cycle (its written waves; each reference edge starts at 0 ps and takes 20 ps):

| stretch of the cycle | at the rising edge | at the falling edge |
|---|---|---|
| 50 ps before the edge | 13.4 | 14.1 |
| the 20 ps edge | 15.7 | 14.0 |
| 20 to 100 ps after it | 72.3 | 45.3 |
| 100 to 500 ps after it | 6.1 | 6.2 |
| the rest of that half cycle | 8.1 | 7.4 |

**Cause.** Two settings of the deck, not the circuit:
1. The breakpoint pulse (Vbrk) had 1 ps edges 50 ps before each reference edge. ngspice cuts
   the step at a breakpoint to a tenth of the time to the next one. The step therefore
   restarted at 0.1 ps at the pulse's first corner and again at its second, 1 ps later. It
   took about 13 points to grow back to 10 ps before the edge. A step from 200 ps at these
   breakpoints stops nothing that a 5 ps start does not: the divider's edge begins about
   30 ps before the reference's.
2. The largest step, 200 ps, held about 7 points in each quiet half cycle. There the
   truncation-error control already allowed 300 to 600 ps.

The switching itself is the circuit's: the 20 ps edges and the 80 ps after them hold about
145 of the points, in steps of 0.3 to 2 ps. That is the truncation-error control at
trtol 7, reltol 1e-3 and chgtol 1e-18 on red, the pfd, cp_main and cp_amp. The reference's
20 ps edges are breakpoints too: each restarts the step at 0.01 to 0.2 ps.

**Fix.** Both are in the open and loop decks and in benches/pump.py (BRK_LEAD, TMAX):
- Each edge of the breakpoint pulse runs over the 50 ps before a reference edge, ending where
  that edge starts. Its one extra corner restarts the step at 5 ps, and the step grows into
  the divider's edge from below as before.
- The largest step is 1 ns (TMAX) in the attempts that had 200 ps. The fine-step retry (10 ps)
  and the last power-up attempt (50 ps) are unchanged.

The tolerances, the reference and its edges, the divider, the window and the settling test
are unchanged.

**Measured.** 20-cycle runs of the bench's own loop decks of HEAD's runs, the same deck with
the fix (`ngspice -b` at nice 19, the deck's control block replaced by a 20-cycle `tran`,
`rusage all` and the waves). Per deck: accepted points a cycle, rejected points, Newton
iterations, the mean error of cycles 12 to 19, and the fref amplitude A of vctrl over cycles
3 to 18 (the bench's own computation on a 0.25 ps grid):

| deck | accepted a cycle | rejected | Newton iterations | error, ps | A, uV |
|---|---|---|---|---|---|
| tt, nominal, before | 204.6 | 925 | 14912 | -0.36725 | 0.9362 |
| tt, nominal, pulse only | 183.4 | 888 | 14018 | -0.37566 | 0.9546 |
| tt, nominal, 1 ns cap only | 195.7 | 927 | 14545 | -0.36722 | 0.9362 |
| tt, nominal, both (the fix) | 174.4 | 897 | 13667 (-8.3 %) | -0.37548 | 0.9542 |
| tt, nominal, before, trtol 1 (reference) | 394.2 | 2572 | 30012 | -0.39867 | 0.9507 |
| tt, seed 1, before / fix | 209.6 / 179.7 | 1063 / 1062 | 15780 / 14465 (-8.3 %) | +1.10830 / +1.11313 | 0.9562 / 0.9592 |
| tt, seed 11, before / fix | 197.8 / 171.4 | 903 / 917 | 14380 / 13509 (-6.1 %) | -2.22962 / -2.23669 | 0.9136 / 0.9159 |
| ss, nominal, before / fix | 181.1 / 154.2 | 713 / 752 | 12828 / 11980 (-6.6 %) | +0.31482 / +0.30556 | 0.4279 / 0.4302 |
| ss, nominal, before, trtol 1 (reference) | 341.8 | 1993 | 25074 | +0.30823 | 0.4236 |
| ff, nominal, before / fix | 216.2 / 186.6 | 1172 / 1159 | 16748 / 15479 (-7.6 %) | -0.51000 / -0.51833 | 0.8194 / 0.8228 |
| ff, seed 1, before / fix | 220.8 / 193.7 | 1227 / 1295 | 17122 / 16252 (-5.1 %) | +0.59463 / +0.60084 | 0.8313 / 0.8216 |

Where the points went:
- The 50 ps leads fell from 13.4 and 14.1 to 5.1 and 4.2 points a cycle.
- The quiet stretches fell from 15.5 to 6.6.
- The edges and the 480 ps after them are the same to 1 point.

Newton iterations fall less than the points (5 to 8 % against 12 to 15 %). The larger steps
in the leads take 3.1 iterations a point, where the 0.1 ps steps took 3.0, and the rejected
points are as many as before.

**The bench's own numerical accuracy.** The fix moves the errors by 0.005 to 0.009 ps and A
by 0.3 to 2 %. The same decks at trtol 1 (a truncation-error tolerance seven times tighter) lie
0.023 ps (tt) and 0.007 ps (ss) from the bench's setting. There the fix is nearer to the
reference than the deck before it: 0.023 against 0.031 ps at tt, 0.003 against 0.007 ps at
ss. So the bench's errors are good to about 0.03 ps, and their last printed digit (0.001 ps)
is below what the integration resolves; the fix stays inside that.

**Not done.** trtol above 7 would cut the points at the edges, where almost all of them are.
It loosens the integration that the figures already rest on at about 0.03 ps (above), so it
was not tried. A reference without breakpoints of its own (a B-source edge) would change the
row's stimulus. Without the breakpoint pulse, the tt nominal deck stalled at 73 ns ("Timestep
too small", node nx) after 164 points a cycle at 6.95 Newton iterations a point.

**Whole runs.** The bench at tt, ss and ff after the fix: every run settled at 16 cycles, the
errors moved by at most 0.016 ps and the spurs by at most 0.3 dB, and the loop runs took 4.9 to
7.7 % fewer Newton iterations (the table in the note on the sign-off's cost). The 0.3 dB is
seed 19 at ff. The open runs' charge a cycle, integrated from the ideal source's written
current, moves by about 3e-18 C with the time points (trap's ringing between them). That moved
this low-current seed's start 0.07 ps further from its lock, and its window carries more of the
tail. Open: a charge read that does not depend on the points.
