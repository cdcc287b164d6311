# red: a hand-back from k = -1 with the divided edge 55 ps after the reference edge re-enters k = -1

**What failed.** The hand-back bench at tt (`python3 benches/red_handback.py --corner tt`,
after the cross-term gating of design review RV-10), mirror side (k = -1), trial with the
divided edge 55 ps after the hand-back's reference edge: the cycle after the hand-back carried
-1.75 Icp against the ideal detector's -0.99 Icp, the next -1.29 against -0.99, and dn2 rose
again at 326.13 ns, 80 ps after the divided edge of 326.055 ns, for a whole period (k = -1
entered a second time), then the trial recovered (-0.27 against -0.26). Every other lead from 0
to 120 ps in 5 ps steps, on both sides, stayed within 0.04 Icp. handback_slips = 1.

**Cause (from the waveform, not yet confirmed by a sweep at 1 ps).** The lag after the
hand-back is 0.986 T: each divided edge comes 55 ps after a reference edge. That reference edge
opens UP after the 46 ps path delay, and DN (set by the previous divided edge) falls only when
the detector's reset ends, about 58 ps after the reference edge. md samples DN at the divided
edge through one inverter, so a divided edge that arrives inside that reset reads "DN still
high", which is the sampler's signal that the error has passed -2 pi: the edge is masked and
k enters -1 with the main pump already discharging. This is the race of design review DR-5
(an edge arriving within the path delay plus the reset pulse), met here in the mirror and at
the lag just below 2 pi that every settling from k = -1 passes through; the +1 side, whose UP
path is a little faster, did not show it at 5 ps steps.

**Fix.** Not made in this build. The sampler must not take a DN (UP) that the detector's own
reset is clearing as "still high": for example, gate the sampler's D input with the reset (DN
and not rst), or delay the sampler's clock past the reset pulse on the side that is not being
masked. The hand-back bench's figure handback_slips stays at 1 until then.

**Later (ss and ff).** `KAVLIN_SERIAL=1 python3 benches/red_handback.py --corner ss` and
`--corner ff` (commit fe86aaf; the bench ran through at both, its start with en low of the note
on its start holds there):

| corner | handback_slips | handback_k_missed | icp_ua | failures | cpu_min | failing trial | path delay (plus / minus) |
|---|---|---|---|---|---|---|---|
| ss | 1 | 0 | 38.94 | 1 | 2.42 | mirror, lead 80 ps (1.03 Icp) | 60.1 / 60.7 ps |
| ff | 1 | 0 | 42.10 | 1 | 3.02 | mirror, lead 40 ps (1.03 Icp) | 36.4 / 36.8 ps |

Every other trial on both sides stayed within 0.06 (ss) and 0.05 (ff) Icp. The failing lead
follows the detector's path delay (tt 55 ps at 46 ps, ss 80 at 60.7, ff 40 at 36.8), as the
race with the detector's reset described above would. The waveform differs from tt's in how it
ends: at ff (lead 40 ps) dn2 rises at 174.100 ns, 50 ps after the second T - d cycle's divided
edge (174.050 ns at VDD/2), and stays high until the next trial's en-low slot (182.445 ns); the
reference edge at 178.01 ns (UP rises at 178.037 ns) does not hand k back. At ss (lead 80 ps)
dn2 is high from 334.19 ns to 342.48 ns in the same way. One lead below (ff 35 ps, ss 75 ps),
k re-enters -1 at the same place and is handed back at the next reference edge; that carries
the same charge as the ideal detector's DN and the bench does not count it.

**Found with it: the mirror run's divided clock overlaps itself.** In the mirror run ngspice
warns "voltage source vdiv has non-increasing PWL time points" 25 times (once a trial; the plus
run has none). The 1.05 T cycle's divided edge comes 0.2 ns before the 0.5 T cycle's divided
pulse (high for T/2) ends, so div falls at the reference edge and rises again 20 ps later:
k = -1 is entered by a divided edge 10 ps after the reference edge (through the race above),
not by one 0.05 T before it. The bench's ideal detector uses the intended edge (about 0.05 Icp
in that cycle). A copy of the bench with divided pulses T/4 wide (not committed; `python3
build/scratch/benches/red_handback_q.py --corner ff`, same commit) has no warning, enters k = -1
at 165.851 ns as intended, and gives the same result: handback_slips 1, the mirror's 40 ps trial
(1.00 Icp, dn2 high from 174.10 ns to the en-low slot), every other trial within 0.03 Icp,
icp_ua 42.95, 3.20 CPU min. So the overlap is not the cause of the slip. The bench itself is
unchanged (its clocks are what it measures); narrower divided pulses in the mirror run are the
fix to make there.

**The mirror run's divided pulses (mended).** The mirror run's divided pulses were T/2 wide
while two of its divided edges come 0.45 T apart, so each trial's PWL went back in time and
ngspice drew a 20 ps glitch instead (it only warns). The mirror run's divided pulses are now T/4
wide (the edges are unchanged), and the clock writer of the detector benches refuses pulses
that overlap the next edge. At tt (`python3 benches/red_handback.py --corner tt`, the commit
that made the change): no warning in either run, handback_slips 1 (the mirror trial at a 55 ps
lead, as before), icp_ua 41.01 (40.13 with the glitch), 3.13 CPU min.
The run above drew T/4 pulses in the plus run too: the width was chosen from a loop variable
left over from the planning loop (always the mirror's sign), not from the run's own side. Now
chosen by the run's tag, the plus run keeps its T/2 pulses as intended; at tt
(`python3 benches/red_handback.py --corner tt`, the commit that made the change): handback_slips
1 (the same mirror trial), icp_ua 40.94, 3.79 CPU min.

## Attempts

Three attempts on the samplers of red, each kept as a patch against today's cell in the notes'
alternatives folder (none merged). All runs are in copies of commit 3623e51 (of a submission that did not land, not in this history; the cell as
committed, 74 instances) with one patch applied, nice 10, one ngspice process per bench
(`KAVLIN_SERIAL=1`). Commands, in the copy: the hand-back bench as committed,
`KAVLIN_SERIAL=1 python3 benches/red_handback.py --corner C` (leads 0 to 120 ps in 5 ps
steps); the 1 ps sweep, a scratch copy of the bench that only replaces its list of leads (and
writes md, divm, dn and the detector's reset beside the bench's waves; not committed),
`HB_LEADS=a:b:1 KAVLIN_SERIAL=1 python3 benches/red_handback_fine.py --corner C` over 40 to
70 ps at tt, 65 to 95 ps at ss and 25 to 55 ps at ff (the failing lead +-15 ps, both sides);
`KAVLIN_SERIAL=1 python3 benches/red_range.py --corner tt`; for a cell with no slip,
`KAVLIN_SERIAL=1 python3 benches/red_step.py --corner tt` and the detector bench at tt
(through a scratch wrapper, below). The same scratch bench ran 0.1 ps steps over the lead at
which the sampler's decision ends (attempts 2 and 3). The copies' other cells, benches and decks are
those of the commit.

### The race, measured at 1 ps (today's cell)

The 1 ps sweep on today's cell: handback_slips 3 / 4 / 2 at tt / ss / ff, all on the mirror
side: leads 54 to 56 ps at tt, 78 to 81 ps at ss, 40 and 41 ps at ff (0.98 to 1.00 Icp each;
ss 77 ps gave 0.17). The plus side stayed within 0.04 Icp at every lead. So the window is 2 to
4 ps wide and the 5 ps sweep meets it once at each corner.

What the waves of those trials show corrects the cause above in one point. Reading DN "still
high" while the reset runs and masking the edge is right: k goes to -1 while the detector's
reset clears DN, which is the ideal detector's -1, and every lead below the window does exactly
that without a slip (tt, 53 ps: md 19.2 ps after div, a runt of 472 mV on divm, k = -1 at
53.8 ps; no slip). The slip comes when DN's fall at the end of the reset reaches the sampler
just after its clock edge: md's first stage, still pulled down by the falling input during the
evaluation, leaves bd part-discharged, and md rises late; by then the gated edge has passed a
pulse that the detector takes, and the late md still clocks kn, so the one divided edge is
counted twice (DN and k = -1). At tt (DN at the divided edge; md after the edge; divm's peak):

| lead | DN at the edge | md rises | divm peak | outcome |
|---|---|---|---|---|
| 53 ps | 478 mV | 19.2 ps | 472 mV | masked, k = -1: right |
| 54 ps | 390 mV | 21.2 ps | 520 mV | detector and k: slip |
| 55 ps | 305 mV | 26.6 ps | 621 mV | slip |
| 56 ps | 226 mV | 49.4 ps | 696 mV | slip (kn at 114 ps) |
| 57 ps | 160 mV | never | 700 mV | detector only: right |

A cleanly masked edge (k = -1 entered with DN high and no reset) takes md 18.2 / 25.1 / 13.5 ps
and leaves a runt of 383 / 386 / 378 mV on divm at tt / ss / ff. At ss the late md runs from
30.6 ps (78 ps lead) to 102 ps (81 ps), at ff from 17.5 to 38.4 ps. The race is a partial
decision of the sampler, not a wrong one: what must not happen is that a late decision both lets
the edge through and steps k.

### Attempt 1: the sampler's input gated with the detector's reset (`red-handback-reset-gate.patch`)

The fix the note named first: md = (DN + kp and not kn) and not UP, mr = (UP + kn and not kp)
and not DN, so an UP and DN that are both high (the detector's reset condition, taken from its
outputs: its rst is not a pin of red) read as 0. The series device that carried "not UP" (not DN) in the cross-term moves in
front of the whole pull-up of the first stage, its pull-down twin from the cross-term's branch
to the stage's output. No device added or resized: 74 instances.

| corner | 1 ps sweep: slips (failing leads) | 5 ps sweep: handback_slips (failing leads) | icp_ua (5 ps) |
|---|---|---|---|
| tt | 11 (40 to 50 ps, the sweep's first) | 4 (35 to 50 ps) | 40.94 |
| ss | 9 (65 to 73 ps, the sweep's first) | 6 (45 to 70 ps) | 39.60 |
| ff | 13 (25 to 37 ps, the sweep's first) | 3 (25 to 35 ps) | 42.88 |

All on the mirror side (1.00 Icp each); the plus side stayed within 0.04 Icp.

red_range at tt: in the table below. Worse: every divided edge that arrives while the reset
runs is now sent to the detector, which is still in its reset or not yet re-armed when the
gated edge comes, and is lost by both (tt, 50 ps lead: at the divided edge UP 239 mV, DN 664 mV;
md never rises, divm is full at 214.08 ns with the detector's rst back to 0 V 10 ps before, and
neither DN nor dn2 rises). That is the race of design review DR-5 that masking at the entry closed (the
cell's header: an edge arriving while the reset runs is never lost by both). The window does
not shrink; it moves from the end of the reset to all of it. Not to be merged.

### Attempt 2: a keeper on the sampler's second stage (`red-handback-sampler-keeper.patch`)

The second fix the note named (clock the sampler after the reset) was not tried: each gated
edge must follow its sampler's output, so delaying both samplers' clocks delays both gated
edges, the detector's reset and its end by as much, and the failing lead stays where it is;
delaying one side only unmatches the gated paths (the delay-match row). What was tried instead
makes the sampler's decision whole: a weak keeper on br and bd (pmos, l = 42 nm, 1 fin, gate
mr / md, the conditional keeper of dynamic logic). When the first stage's output falls during
the evaluation, br either recovers (md stays low: no mask and no step, the detector takes the
edge) or, once md is part way up, the keeper lets go and br runs to the end (mask and step).
Against the keeper's fight the second stage's pair goes from 2 to 3 fins with the clocked foot
lvt, and the third stage's pull-up from 2 to 3 fins. 76 instances (+2).

| corner | 1 ps sweep: slips | 5 ps sweep: handback_slips | icp_ua (5 ps) | masked edge: md, runt on divm |
|---|---|---|---|---|
| tt | 0 | 0 | 40.95 | 16.9 ps, 321 mV (today 18.2, 383) |
| ss | 0 | 0 | 39.62 | 21.6 ps, 281 mV (25.1, 386) |
| ff | 0 | 0 | 42.87 | 14.0 ps, 416 mV (13.5, 378) |

Every trial of both sweeps stayed within 0.04 Icp; handback_k_missed 0. At ff the keeper's
fight (-40 C) made md 0.5 ps slower than today and the masked edge's runt 38 mV larger; in the
race the largest runt that the detector refused was 514 mV (ff, 38 ps lead, md 15.0 ps), where
today's cell passed 488 mV and took 592 mV. The margin at ff is thin. red_range, red_step and
the detector bench at tt: in the table after attempt 3.

### Attempt 3: attempt 2 with an lvt evaluating device (`red-handback-sampler-keeper-lvt.patch`)

As attempt 2, with the second stage's device on the first stage's output (Nbn1, Nen1) lvt too
(its leak while that output is low no longer matters: the keeper holds br). 76 instances.

| corner | 1 ps sweep: slips | 5 ps sweep: handback_slips | icp_ua (5 ps) | masked edge: md, runt on divm |
|---|---|---|---|---|
| tt | 0 | 0 | 40.95 | 15.5 ps, 231 mV (today 18.2, 383) |
| ss | 0 | 0 | 39.63 | 19.9 ps, 221 mV (25.1, 386) |
| ff | 0 | 0 | 42.88 | 12.6 ps, 294 mV (13.5, 378) |

Every trial of both sweeps stayed within 0.04 Icp; handback_k_missed 0. At 1 ps steps the
sampler gives a whole md up to one lead and none from the next: at tt md 15.6 to 17.2 ps over
53 to 57 ps of lead (runts 314 to 379 mV), none from 58 ps; at ff 12.7 to 13.4 ps up to 40 ps
(427 mV at most), none from 41 ps; at ss 19.9 to 23.4 ps up to 85 ps (366 mV); at 86 ps md
reaches VDD/2 32 ps after the edge and falls back, kn does not step and the detector takes the
edge (right).

**Between those leads, in 0.1 ps steps** (the same scratch bench,
`HB_LEADS=57:58:0.1` at tt, `40:41:0.1` at ff, `85:87:0.1` at ss): the race is still there.
tt: 57.7 and 57.8 ps slip (0.87 and 0.99 Icp), handback_slips 2 of 11; ff: 40.7 and 40.8 ps
(1.00, 1.00), 2 of 11; ss: the mirror run stopped at the 85.9 ps trial ("Timestep too small",
trouble with node xbias.vbn, 0.78 ns after the race's divided edge), no figure. The same trial
alone (`HB_LEADS=85.9:85.9:0.1`) stops at the same place; its deck run again by hand
to 14.880 ns, just short of the stop, with md, bd and the detector's DN written, shows why: the
sampler is metastable. bd stays near 0.34 V and md near 0.55 V for over 0.7 ns, the gated edge
left a 459 mV runt that the detector took (DN at VDD/2 51 ps after the divided edge), and kn
stepped 97 ps after the divided edge: the one edge counted twice, as before. So the keeper turns a window of 2 to 4 ps into one of about
0.2 ps (a 2 pi slip at a hand-back whose lead falls there), which the bench's 5 ps sweep and
the 1 ps sweep both step over. Attempt 2 in 0.1 ps steps over the leads where its decision
ends (`HB_LEADS=55:56:0.1` at tt, `38:39:0.1` at ff; ss not run): tt 55.2 to 55.5 ps slip
(0.87 to 0.99 Icp), handback_slips 4 of 11, a window of about 0.4 ps; ff 0 of 11, but 38.6 ps
gave 0.26 Icp (a part of the edge counted twice, under the bench's 0.5).

### Figures that moved (tt, today's cell run beside them)

Runs at tt in the same copies; today's cell at commit 3623e51 in its own copy. The detector
bench's 30-copy seeds deck stopped at its operating point with attempt 2 ("Timestep too
small", trouble with node xr1.ub: the draws of the two new instances; the note on the detector
delay match's third attempt found this deck's operating point draw-dependent), so the detector
figures below come from a scratch wrapper that runs the bench's main() with the seeds deck as
three decks of ten seeds (the copies share only ideal sources), for all three cells.

| figure (tt) | today | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| red_range: range_err_max_pct | 2.526 | 2.527 | 2.536 | 2.547 |
| red_range: slips, k_transitions, wrap_seen, red_off_cp2, failures | 0, 4, 1, 0, 0 | 0, 4, 1, 0, 0 | 0, 4, 1, 0, 0 | 0, 4, 1, 0, 0 |
| red_range: icp_ua, path delay | 41.42, 44.3 ps | 41.41, 44.9 ps | 41.42, 44.3 ps | 41.42, 44.3 ps |
| red_step: slips red on / off, cp2_pulses_locked, k_transitions_on | 0 / 1, 0, 2 | not run | 0 / 1, 0, 2 | 0 / 1, 0, 2 |
| red_step: err_peak_pi, final_err_ps | 2.813, -158.3 | not run | 2.813, -158.3 | 2.813, -158.3 |
| detector: reset_min_ps / reset_max_ps | 14.25 / 14.29 | not run | 14.25 / 14.29 | 14.27 / 14.29 |
| detector: skew_ps (up, dn) | 0.974, 0.396 | not run | 0.965, 0.388 | 0.980, 0.388 |
| detector: en0_max_mv, red_en0_max_mv | 0.90, 19.29 | not run | 0.90, 19.29 | 0.90, 19.30 |
| detector: k_plus, k_minus, locked_cp2, failures | 1, 1, 0, 0 | not run | 1, 1, 0, 0 | 1, 1, 0, 0 |
| detector: power_uw (red and pfd) | 0.956 | not run | 0.956 | 0.957 |
| detector: match_ps, worst of 30 (seed) | 1.308 (17) | not run | 1.312 (17) | 1.312 (17) |

(Commands: `KAVLIN_SERIAL=1 python3 benches/red_range.py --corner tt`, `KAVLIN_SERIAL=1 python3
benches/red_step.py --corner tt`, and the wrapper over `benches/detector.py --corner tt`.)
Nothing the benches check moved: red_range's error by 0.001, 0.01 and 0.02 % of Icp (attempt
1's path delay 0.6 ps longer: its first stages load UP and DN differently), the reset pulse
by 0.02 ps, the skews by 0.01 ps. red_en0_max_mv is 19.3 mV in today's cell as well (a glitch
on up2 when mr rises with k held at 0, under the check's 70 mV); the detector datasheet's
0.5 mV is from an older commit. The detector's match row fails as before: the samplers are not
in the gated paths.

### Cost

Attempts 2 and 3 add two instances (76): the pump bench's runs evaluate 258 instances at every
time point instead of 256 (+0.8 %); attempt 1 adds none. The hand-back, range and step benches
carry 76 as well. pump_unit holds no red (cp_main, cp_amp, cp_aux only), so its figures cannot
move; it was not run. Power of red and pfd at tt: +0.001 uW.

### With the other patches of red

The gated-path patches (note on the detector's refm/divm delay match under mismatch, third
attempt) change only the delay inverters and NORs (Ngp, Ngn, Nhp, Nhn) and the header's device
count; attempts 2 and 3 change only the samplers' second and third stages. They apply together
but for the device-count line (76 + 50 = 126 or 76 + 78 = 154 instances). They help each other:
that note finds the gated edge held near 18 ps at tt by mr, and names a faster sampler as the
one way to lower that floor; in the hand-back bench attempt 3's md comes 2.7 ps earlier at tt
and 5.2 ps at ss on a masked edge. Not run together. The input-buffer patch (note on the nominal
static phase error) moves the samplers' clocks to its buffered rbf and dbf; it and attempts 2
and 3 both edit the clocked feet Nbn2 and Nen2 (the node in one, size and flavour in the other),
so those two lines are merged by hand; the keepers do not touch the clocks. Its edges are faster
than the benches' 20 ps ramp, for which the lvt foot was chosen; not run together.

### Recommendation

Merge none of the three as the fix of RV-18; handback_slips stays pending. Attempt 1 is wrong
(it reopens DR-5's race). Attempts 2 and 3 give 0 at the bench's 5 ps and at 1 ps at every
corner, but the 0.1 ps steps find the same double count (attempt 3 at tt and ff, a metastable
sampler at ss; attempt 2 at tt): they narrow the window from 2 to 4 ps to about 0.4 ps (attempt
2) and 0.2 ps (attempt 3), they do not remove it, and with them the bench's figure could no
longer fail on what is left. A sampler is a decision and has a
metastable point; what must not happen is that a late decision both lets the edge through and
steps k. The next attempt should make those one decision: k steps only on an edge that did not
reach the detector (for example, kn's set blocked by a latch that divm's rise sets within the
cycle, and the mirror for kp), so that a late md is only a late no-op; what is left is then a
runt on divm between the detector's threshold and the latch's. That touches the k flip-flops,
not the sampler. If a narrower window is wanted before then, attempt 3 is the
better of the two (smaller runts at every corner, md earlier, no figure of red_range, red_step
or the detector bench moved, two instances); not merged before red_range, red_step and the
detector bench have run at ss and ff and the en_hold deck at all three. For the bench's owner:
a figure at the bench's 5 ps and 1 ps grids cannot fail on a window this narrow; trials at
0.1 ps over the lead at which md stops (one per corner, found from the waves) would catch it,
as they caught attempt 3 here.
