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
