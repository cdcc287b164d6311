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
