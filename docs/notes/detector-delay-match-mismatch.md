# Detector: refm/divm delay match under mismatch

**What failed.** With every transistor given its own 10 mV threshold offset (30 seeds), the
difference between the ref-to-refm and div-to-divm delays reaches 1.31 ps (seed 17) at tt,
against 0.5 ps; 11 of the 30 seeds exceed 0.5 ps (`python3 benches/detector.py --corner tt`,
commit 495749d). The nominal netlist gives 0.00004 ps (design review RV-9: that figure could
not fail).

**Cause.** Each gated path is one delay inverter (l = 42 nm, one fin a side) and one NOR, each a
single instance, so the two paths' delays differ by the offsets of about six devices; the slow
delay inverter turns a threshold offset into delay at the rate of its input edge.

**Fix (not made here: the cell is red's).** Larger gated-path devices (about four times the
gate area halves the spread), or a shorter, stronger delay stage. This part's detector bench
now prints the worst of the 30 seeds, so the row can fail, and does.

## Third attempt: the gated edge drawn as many instances (two sizings, not merged)

The first two attempts are this note's first part and the note on red's matched paths drawn as
parallel instances; red's input buffers (note on the nominal static phase error) gave 0.68 /
1.25 / 0.53 ps. This one measured which devices set the match, changed the gated paths only,
and ran the detector bench at the three corners and red_range at tt with two sizings, kept as
`red-gated-paths-12.patch` and `red-gated-paths-18-slvt.patch` in the notes' alternatives folder.

**Which devices.** Delay of ref to refm and of div to divm with one device at +20 mV and all
others at 0, beside a nominal copy, in the seeds deck's setting (ideal ref and div with 20 ps
edges, each red with its own pfd as load), tt, today's red; a scratch script over the detector
bench's seeds deck, in a copy of commit bb4b408 (ps per 10 mV, ref path; the div path's twins
give the same):

| device | ref to refm, ps per 10 mV |
|---|---|
| Ngn1, delay pull-down (42 nm, 1 fin) | -0.329 |
| Ngp3, NOR pull-up on rdb | -0.199 |
| Ngp2, NOR pull-up on mr | -0.028 |
| Ngn2, NOR pull-down on rdb | +0.012 |
| each of the other 70 devices of red | below 0.003 |

Summed over both paths these predict 0.545 ps rms for the match; the bench's 30 seeds give
0.458 ps rms, worst 1.312 ps. So two devices a path set it, as the second attempt's fit found.
Both act through an edge's slope as much as through a drive: Ngn1 meets the 20 ps input ramp
and then discharges rdb weakly, Ngp3 meets rdb's slow fall at its threshold. Each term is near
3 % per 10 mV of the delay of the edge it makes (0.33 ps of the 10.4 ps to rdb, 0.23 ps of the
7 ps after it).

**Why the path cannot be made short.** The gated edge must not come before mr, the sampler's
clock-to-output. A scratch deck with UP held high at one reference edge (so mr rises; red and
its pfd nominal) shows today's margin: mr crosses VDD/2 18.2 / 24.9 / 13.5 ps after ref at tt /
ss / ff, and the unmasked refm 17.5 / 23.4 / 13.3 ps; a masked edge leaves a runt of 382 / 381 /
378 mV on refm, which the pfd does not take (up stays at 0, its y node dips to 612 / 554 /
675 mV). Sizings that made the path faster (12 to 16 ps at tt) gave runts of 0.44 to 0.58 V, and
near 12 ps the pfd's up rose to 0.24 to 0.34 V: out. So the path keeps about 18 ps at tt, its summed
sensitivity stays near 0.6 ps per 10 mV whatever the topology, and only the number of instances
that share it lowers the sigma (a group of k like instances: its sensitivity / sqrt(k)). Tried
at tt (group sensitivities, predicted rms of the match):

- a stack of four slvt pull-downs: the top device carries most (0.080, then 0.048, 0.023,
  0.010), and rdb's slow tail raised the NOR term to 0.45: 0.28 ps. Two parallel stacks of two
  42 nm devices: top 0.24 (k = 2), bottom 0.04: 0.31 ps. The lower devices of a stack, in their
  linear region, carry little: stacks waste instances.
- parallel pull-downs alone: too fast (above). With a capacitor on rdb to keep the delay (a
  capacitor has no threshold to mismatch), 8 pull-downs and 8 NOR edge pull-ups: 0.35 and 0.23,
  0.21 ps.
- slvt pull-downs: 0.29 against 0.35 for rvt (8 pull-downs each; 16.5 against 18.5 ps).

**The two sizings.** Per path, both: the delay pull-down as parallel one-fin 42 nm instances, a
capacitor on rdb (ddb), the NOR's edge pull-up as one-fin instances, its gate pull-up as a few,
the delay inverter's pull-up as 2-fin 21 nm instances (with one 1-fin 42 nm pull-up the capacitor
slowed refm's fall to 89 ps after ref's at ff, against 18 ps today, and the detector bench's
main deck stopped at ff with "timestep too small" at cp_main's ibm; with two it ran). The input
buffers are not included: their first stage meets the same 20 ps ramp and needs the same
averaging; they stay with the nominal-error work.

| | first sizing | second sizing |
|---|---|---|
| delay pull-down | 12 x rvt | 18 x slvt |
| capacitor on rdb, ddb | 4.5 fF | 14 fF |
| NOR edge / gate pull-ups | 12 / 3 | 18 / 4 |
| delay pull-up (2-fin 21 nm) | 2 | 3 |
| red's instances | 124 (+50) | 152 (+78) |
| group sensitivities at tt (pull-down, NOR edge, NOR gate) | 0.347, 0.223, 0.059 | 0.311, 0.294, 0.061 |
| predicted rms of the match at tt | 0.175 ps | 0.150 ps |
| refm after ref, tt / ss / ff (mr) | 18.6 / 25.4 / 13.5 ps (18.2 / 25.0 / 13.5) | 18.4 / 25.5 / 12.9 ps (18.6 / 25.6 / 13.9) |
| runt of a masked edge, tt / ss / ff | 266 / 282 / 299 mV | 308 / 311 / 410 mV |

The second sizing's runt at ff is above today's 378 mV (its slvt pull-downs gain more at -40 C
than the rvt sampler); the pfd does not take it in the same deck (up stays at 0, y dips to
653 mV against 675 today).

**Detector bench**, in copies of commit bb4b408 with a patch applied: first sizing, ss and ff
with `python3 benches/detector.py --corner ss|ff` as committed, tt through a scratch wrapper
that runs the bench's `main` with the seeds deck as three decks of ten seeds (the single deck of
thirty failed its operating point at tt, below); second sizing, all three corners through that
wrapper (not tried in the single deck).

| figure | first sizing tt / ss / ff | second sizing tt / ss / ff | today tt / ss / ff |
|---|---|---|---|
| match_ps, worst of 30 seeds | 0.357 / **0.554** / 0.248 | 0.319 / 0.423 / 0.238 | 1.312 / 1.873 / 0.9998 |
| rms of the 30 seeds | 0.174 / 0.266 / 0.126 | 0.137 / 0.180 / 0.098 | 0.458 at tt |
| worst seed | 30 / 30 / 30 | 30 / 30 / 30 | 17 at tt |
| failures (the bench's own checks) | 0 / 0 / 0 | 0 / 0 / 0 | 0 |
| reset_min_ps | 14.30 / 18.82 / 10.81 | 14.31 / 18.84 / 10.80 | 14.25 / 18.83 / 10.76 |
| skew_ps | 0.97 / 1.52 / 1.09 | 0.95 / 1.51 / 1.09 | |
| power_uw (red and pfd) | 2.32 / 2.36 / 2.38 | 4.84 / 5.12 / 4.66 | 0.96 / 0.92 / 1.09 |
| CPU of the bench, s | 295 / 286 / 384 | 421 / 338 / 444 | |

(today's figures from the datasheet's run.) At every corner run, k enters and leaves +1 and -1
once each, no up2 or dn2 pulse in lock, and en = 0 and red_en = 0 hold the outputs low. The
power rises with the capacitors' charge. The first sizing misses ss; the second meets the row
at the three corners.

**red_range at tt** (`KAVLIN_SERIAL=1 python3 benches/red_range.py --corner tt`, same copies):
first sizing range_err_max_pct 2.558, slips 0, k_transitions 4, wrap_seen 1, red_off_cp2 0,
failures 0 (today 2.526 and 0 slips at tt, datasheet); path delay 45.6 ps. Second sizing:
2.559, slips 0, k_transitions 4, wrap_seen 1, red_off_cp2 0, failures 0; path delay 45.3 ps.
Not run with either sizing: red_step, red_handback, the en_hold deck, the pump and loop benches.
pump_unit holds no red (cp_main, cp_amp, cp_aux only), so its figures cannot move.

**Cost.** The pump bench writes delvtrand on every instance, so each of its 31 runs a corner
evaluates 306 (first sizing) or 334 (second) instances at every time point instead of 256
(+20 % or +30 %; its CPU is mostly device evaluation, note on the pump bench's third attempt).
The nominal decks that go through the bench runner (loop, red_range, red_step, red_handback, the
detector's main deck) write exact parallel instances as one with m = k, so red stays 74
evaluations there. The detector's seeds deck carries 30 x 50 or 30 x 78 more; the bench's CPU
at tt rose from 246 s (today, note on the nominal error) to 295 and 421 s.

**The seeds deck's operating point.** With today's red the single deck of thirty copies
reaches its operating point only through ngspice's last fallback (dynamic and true gmin
stepping and source stepping fail; the transient op succeeds). Whether that succeeds depends on
the draws, not on the design: the committed bench ran the first sizing at ss and ff, and its
earlier form (one 1-fin 42 nm delay pull-up, all other draws the same) at tt, but failed the
first sizing at tt, where only the pull-up's instances are new. In scratch operating-point decks
(the seeds deck's sources and options, without the wire capacitors on the clocks, refm and
divm), today's red with two instances renamed (Ngn1, Nhn1: new draws, the same circuit) failed
at 30 seeds; the seeds deck with the KLU solver option added failed at tt on that earlier form,
which the deck as committed ran. The second attempt's failure at 30 copies, which ran in decks
of 10, was most likely this. The copies share only ideal sources, so three decks of ten give the same figure
by definition; the split is a change to the detector bench for its owner (here it is in the
scratch wrapper only), and any change to red needs it first.

**With the hand-back repair.** The repair of the sampler's race (note on red's hand-back
re-entry) goes into the samplers of the same cell; these patches touch only the gated paths, so
they apply together. If the repair gates the samplers' D inputs with the detector's reset, mr's
timing stays and nothing here moves. If it delays the samplers' clocks instead, mr rises later
and the gated edge must follow: the capacitor on rdb grows (no instances), the delay with it,
and the sensitivities with the delay (about 3 % per 10 mV), so the instance counts must grow
too. Both sizings move the path delay by -0.4 to +2.1 ps against today's; the race's failing
lead follows the path delay and moves by as much; the race stays.

**Recommendation.** The second sizing (`red-gated-paths-18-slvt.patch`) is the one that meets
the row: 0.319 / 0.423 / 0.238 ps at tt / ss / ff. The bench's own checks pass with it, and
red_range at tt moves by 0.03 % (2.559 against 2.526 %, no slip). It costs 78 instances (+30 %
on every pump-bench run), about 4 uW more in red and pfd (4.8 against 1.0 uW at tt), and a runt
of 410 mV against 378 mV on a masked edge at ff. Its margin at ss is 0.08 ps on a worst-of-30
figure that is 2.35 times the rms, so new draws (renamed or added instances) can move it either
way. Merge it only (1) once the
detector bench's seeds deck runs as three decks of ten, because without that split whether the
deck reaches its operating point depends on the draws, and the first sizing already failed it at
tt; (2) after red_step, red_handback and the en_hold deck pass at the three corners (not run
here; red_step stalled at ff with the input buffers); and (3) if the sign-off can carry +30 % on
the pump bench. Otherwise the row stays pending, with this analysis as its third attempt. The
first sizing is not enough (ss 0.554 ps). The floor in numbers: a path's summed sensitivity is
near 0.65 ps per 10 mV at the 18 ps that the sampler's clock-to-output imposes, and the rms at
ss is 1.3 to 1.5 times that at tt (the two sizings). So 2.2 sigma below 0.5 ps at ss needs a
path sigma near 0.107 ps at tt, that is about (0.65 / 0.107)^2 = 37 instances a path sharing the
sensitivity in proportion, against 6 today. Only a faster sampler (mr earlier, a shorter path)
would lower that floor, and the sampler is outside the gated paths.
