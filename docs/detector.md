# Detector and range extension (pfd, red): datasheet

The phase-frequency detector and the range-extension detector of Kavlin-Core (architecture,
sections 2 and 5; design review DR-4, DR-5, DR-8). Transistor cells `spice/pfd.sp` (26 devices)
and `spice/red.sp` (70 devices); ports as in the project's port list (title "Kavlin-Core
blocks: ports and conventions"), unchanged.

## How it works

Together the two cells count edges as one saturating state s = k + (UP - DN) from -2 to +2:
every reference edge adds one, every divided edge takes one away, and the pumps deliver
Icp x s (cp_main for UP - DN, cp_aux for k). The average current is therefore Icp x dphi / 2 pi
for |dphi| < 4 pi, through both hand-backs.

**pfd.** Two TSPC flip-flops with D = 1. Stage 1 arms node x while the clock is low and the
reset is low; stage 2 discharges y at the clock's rising edge; up = not y through an inverter,
upb = y through an always-on transmission gate sized to the inverter's delay (skew below 2 ps).
The reset is one OAI21 gate, rst = not((yu + yd) and en): the NAND of UP and DN in De Morgan
form, taken from the flip-flops' complement nodes. The reset pulse is the three-gate loop
y fall, rst rise, x fall, y rise. en = 0 holds rst high: both flip-flops in reset (DR-4).

**red.** One TSPC decision flip-flop per clock domain decides, at each edge, whether that edge
goes to the detector or to k:

| flip-flop | clock | output high when | effect |
|---|---|---|---|
| mr | ref | UP is high, or kn is set, kp is not and DN is low | the reference edge is masked from refm and steps k up |
| md | div | DN is high, or kp is set, kn is not and UP is low | the divided edge is masked from divm and steps k down |

So k enters +1 when a reference edge finds UP still high (and that edge, which the detector
would ignore, is withheld from it), and leaves +1 at the first divided edge that finds UP low
(that edge is withheld, so the next reference edge opens UP for 2 pi - e); -1 mirrors this
(DR-5: no su/sd into the detector). The mask and the k step come from the same node, so they
cannot disagree. Masking at the entry as well makes the entry exact: an edge that arrives while
the detector's reset is still running is either taken by the detector or withheld and counted
in k, never lost by both.

Each cross-term is gated by the other flip-flop (design review, RV-10). At a hand-back from
+1 the divided edge sets kn while kp is still set, until the two cancel through the reset; a
reference edge arriving in that moment would otherwise read "kn set and DN low" and be masked
as a hand-back from -1, a lost reference edge (a 2 pi slip). With the /kp term (one series PMOS
and one parallel NMOS in mr's first stage, the mirror in md's) it goes to the detector. The
hand-back bench sweeps the divided edge of the hand-back from 0 to 120 ps ahead of the
reference edge in 5 ps steps, and the mirror, at every corner (figure handback_slips).

k is a second small phase detector: kp and kn are D = 1 flip-flops clocked by the rising edges
of mr and md, reset when both are set (a step up and a step down cancel, leaving a reset-length
overlap of up2 and dn2 that carries no net charge) or when en = 0 or red_en = 0. Their
complement nodes carry weak keepers, since k may hold for microseconds. up2 = kp, dn2 = kn.

The gated paths are matched: refm = NOR(not ref, mr), divm = NOR(not div, md). The inverter
(long, narrow) is slower than the flip-flop's clock-to-output, so mr and md have settled before
the gated edge, and they hold for the whole cycle: no runt edge. The samplers take UP and DN
through one inverter each and are clocked one inverter and one NOR ahead of the detector, so
the UP or DN pulse that an edge opens reaches the sampler well after its hold time: in lock the
samplers read 0 and cp_aux stays idle (architecture section 5).

With red_en = 0, k = 0 and mr = UP, md = DN: the only edges masked are those the detector
ignores anyway (its flip-flop already set), so the fallback mode is a plain detector.

## Figures

All figures below are from the transistor cells (no stand-in) of pfd, red, cp_main, cp_amp,
cp_aux, bias and lpf as they stood on 2026-12-21.

Benches: `python3 benches/detector.py --corner C` (pfd and red with ideal clocks, 20 ps edges,
0.3 fF pump gate plus 0.15 fF wire on each detector output), `python3 benches/red_range.py
--corner C` (with the transistor cp_main, cp_amp, cp_aux and bias, vctrl held at 0.35 V,
trim 160) and `python3 benches/red_step.py --corner tt` (the loop with lpf, a phase-integrator
oscillator of 5.0 GHz/V and an ideal divide-by-16, a 3 pi reference phase step).

| figure | tt | ss | ff | requirement |
|---|---|---|---|---|
| reset pulse (UP and DN overlap at VDD/2), ps | 13.9 | 18.5 | 10.6 | <= 25, above the pumps' turn-on (DR-8) |
| refm / divm delay match, ps | < 0.001 | < 0.001 | < 0.001 | < 0.5 |
| up/upb, dn/dnb crossing skew, ps | 0.86 | 1.71 | 0.85 | matched |
| en = 0: largest up, dn, up2, dn2, mV | 0.8 | 0.7 | 1.3 | low (DR-4) |
| red_en = 0: largest up2, dn2, mV | 0.6 | 0.4 | 0.8 | low |
| k enters and leaves +1 and -1 once each (lag within 10 % of 2 pi) | yes | yes | yes | section 5 |
| up2/dn2 pulses in lock | 0 | 0 | 0 | 0 |
| power, red + pfd, in lock, uW | 0.96 | 0.92 | 1.10 | 50 |
| range error, worst \|I - Icp dphi/2pi\| / Icp, % | 2.8 | 3.8 | 2.6 | (see below) |
| slips over the +-3 pi sweep, red on | 0 | 0 | 0 | 0 |
| k transitions over the sweep | 4 | 4 | 4 | 4 |
| current wraps with red_en = 0 | yes | yes | yes | yes |
| 3 pi reference step: cycles slipped, red on / off | 0 / 1 | | | 0 / 1 (DR-5) |
| 3 pi step: up2/dn2 pulses in the last 64 cycles | 0 | | | 0 |
| 3 pi step: peak phase error, pi | 2.80 | | | below 4 pi |

The range error is the pumps' own: with k = +-1 the average current runs 3 to 4 % of Icp below
the ideal line, which is cp_aux's current against cp_main's trimmed Icp (the detector's state
over the same windows is exact: the main pump alone, |dphi| < 2 pi, stays within 0.1 % of the
fitted Icp). The curve at ss, through both hand-backs, with red_en = 0 beside it (which wraps
at 2 pi and, on the way back, stays one cycle off): `plots/red_range_ss.png` (made with
`python3 plots/red_range.py build/dev/red_range/ss/curve.csv plots/red_range_ss.png`).
Pump current fitted over |dphi| < 2 pi: 41.5 uA at tt, 40.6 uA at ss, 43.3 uA at ff (trim 160). The sweep moves the lag by 250 ps a
cycle (16 points per 2 pi); k enters and leaves at lags of 1.06 and 0.94 periods.

CPU per corner: detector 1.5 to 2 min, red_range 3.6 to 4.5 min (two ngspice processes), red_step
4.3 (tt), 4.0 (ss) and 4.4 (ff) min with its oscillator search (`KAVLIN_SERIAL=1 python3
benches/red_step.py --corner C`, commit 432e1b4).

The 3 pi step at every corner (the same runs; the oscillator is the transistor one's gain and
4.0 GHz point at that corner, the red-on run at a 5 ps largest step): cycles slipped 0 / 1 (red
on / off) at tt, ss and ff; up2/dn2 intervals in the last 64 cycles 0, 0, 0; peak phase error
2.80, 2.85, 2.77 pi. The hand-back bench (`KAVLIN_SERIAL=1 python3 benches/red_handback.py
--corner C`, commit fe86aaf) gives handback_slips 1 at ss and at ff as at tt (one mirror trial,
80 ps at ss and 40 ps at ff: the note on the hand-back's re-entry).

Device counts (transistor lines in spice/pfd.sp and spice/red.sp): pfd 26, red 74.

## With the pump's real switches and under mismatch (design review RV-9, RV-11)

The detector bench now loads the detector with its real load: an instance of cp_main (code
160, ib from an ideal 5 uA source) with cp_amp on its dump node and vctrl on an ideal 0.35 V
source, so up, upb, dn and dnb drive the pump's own 8-fin steering switches, and up2 and dn2
drive cp_aux. The refm/divm delay match is the worst of 30 mismatch seeds (delvtrand on every
transistor, Gaussian, 10 mV sigma, the pump bench's draws), in a second deck of 30 seeded
copies of red and pfd.

Run: `python3 benches/detector.py --corner tt`, commit 495749d (5.4 CPU minutes: the main
deck 1.9, the 30-copy deck 3.5, against about 1 asked for). ss and ff were not run with the
real load in the time given.

| figure | tt | requirement |
|---|---|---|
| reset pulse (UP and DN overlap at VDD/2), least / greatest, ps | 14.28 / 14.29 | <= 25 (DR-8) |
| refm/divm delay match, worst of 30 seeds, ps (seed) | 1.31 (17) | < 0.5 |
| refm/divm delay match, nominal netlist, ps | 0.00004 | |
| up rising - upb falling / up falling - upb rising, ps | -0.96 / +0.92 | |
| dn rising - dnb falling / dn falling - dnb rising, ps | +0.38 / +0.20 | |
| worst up/upb, dn/dnb skew, ps | 0.97, 0.39 | <= 2 (the bench's check) |
| en = 0: largest up, dn, up2, dn2, mV | 0.90 | low |
| red_en = 0: largest up2, dn2, mV | 0.51 | low |
| k enters and leaves +1 and -1 once each | yes | |
| up2/dn2 pulses in lock | 0 | 0 |
| power, red + pfd, uW | 0.96 | 50 |

The delay match under mismatch fails: 11 of the 30 seeds lie above 0.5 ps (seed by seed, ps:
0.04, 0.02, 0.29, 0.08, 0.21, 0.26, 0.56, 0.34, 0.70, 0.43, 0.55, 0.11, 0.40, 0.68, 0.27,
0.14, 1.31, 0.45, 0.33, 0.19, 0.44, 0.08, 0.44, 0.84, 0.42, 0.07, 0.10, 0.01, 0.38, 0.69).
The gated paths are red's (a long, narrow delay inverter and a NOR on each side, one instance
each); the pfd's clock inputs load them. Halving the spread needs about four times the gate
area in those devices; that is red's owner's change and was not made here. The third recorded
attempt (note "Detector: refm/divm delay match under mismatch") drew the gated edge as many
one-fin instances with a capacitor keeping its delay: 0.319 / 0.423 / 0.238 ps at tt / ss / ff
with 152 instances in red (74 now), kept as a patch and not merged until it has run in the
other benches that hold red.

The upb/dnb pass gate (1 fin, 42 nm, both halves) needs no re-balance with the real load: the
complement crosses within 1 ps of the true output at tt (0.1 to 1.6 ps at tt and ss in an
experiment with pfd, cp_main and cp_amp alone: a stronger gate, 21 nm or 2 fins, makes upb and
dnb lead by 2 to 9 ps).

