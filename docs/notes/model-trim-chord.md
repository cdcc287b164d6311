# model: trim_accuracy misses at ss (the trim's chord against the S-shaped tuning curve)

**What failed.** Model bench (`python3 benches/model.py --corner CORNER`), row trim_accuracy
(at most 5 %): with the sequencer's first values, TRIM_P_DEFAULT = 107000 and CHORD_TAPS = 2,
tt gave 9.1 % (N = 16: K/K_target = 1.091, the other N 1.002 to 1.032; commit 02db509).

**Cause.** The trim holds code x dcount = TRIM_P, and dcount counts the chord of the tuning
curve over the preset's step (about 80 mV from the trim tap), so K = Icp Kvco / N ends on
target only where the chord's slope equals the local slope at the lock point (design review,
RV-1). The curve is S-shaped, and where the lock point sits on it moves with N and the corner.
Local slope over chord slope, from the model's own tables (the trim tap nearest the lock point
less CHORD_TAPS; build/dev tables of the runs below):

| CHORD_TAPS | tt, N = 10..16 | ss, N = 10..16 |
|---|---|---|
| 0 | 1.037 to 1.067 | 1.053 to 1.197 |
| 1 | 0.995 to 1.022 | 1.038 to 1.113 |
| 2 | 0.980 to 1.062 | 1.031 to 1.051 |
| 3 | 1.022 to 1.134 | 1.001 to 1.092 |

The other terms are small: at ss the preset's step over ib0 is x1.066 of tt's and cp_main's
current at code 160 per ib0 x0.925, so the trim's R, C law gives K x0.868 against a target of
x0.873 (within 1 %); the DAC's change of current per code between the codes used (150 to 200) is
measured in the pump table and taken as it is.

**Attempts** (each: TRIM_P_DEFAULT derived from tt once, as the geometric middle of the TRIM_P
that would put K on K_target at each N; the same value at every corner):

1. CHORD_TAPS = 2, TRIM_P_DEFAULT = 107000 (the first values): tt 9.1 % (commit 02db509).
2. CHORD_TAPS = 1, TRIM_P_DEFAULT = 102920: tt 2.05 %, ss 7.99 % (N = 15: +8.0 %, every N
   +3.6 to +8.0 %), ff 4.98 % (N = 12: +5.0 %); model runs of commit 1c87ce3.
3. CHORD_TAPS = 2, TRIM_P_DEFAULT = 101669 (its own tt middle), and CHORD_TAPS = 0,
   TRIM_P_DEFAULT = 98883: the model runs only (the vvp part of the bench, on the tables that
   the bench measured at tt and ss in attempt 2): CHORD_TAPS = 2 gives tt 5.67 %, ss 6.21 %;
   CHORD_TAPS = 0 gives tt 5.45 %, ss 9.33 %.

4. A curvature correction in the sequencer (CURV_POW = 2, CHORD_TAPS = 1, TRIM_P_DEFAULT =
   94794, logic of a trial build that was not merged): the quadratic q through the three band counts (taps 1, 8, 14,
   256 cycles each, already held) gives the step in taps, s = dcount / 16 / q'(a + 2), and the
   ratio r = q'(a + s/2) / q'(p) of its slopes at the chord's centre and at the predicted lock
   point; code = round(TRIM_P r^2 / dcount), in fixed point by the sequential divider and a
   shift-add sequential multiplier (no new count, 200 cycles more in TRIM; 6011 cells against
   2887 after yosys `synth`). Model bench (`python3 benches/model.py --corner CORNER`):
   trim_error_pct tt 3.212, ss 3.535, ff 4.983 % (ff: N = 12 at +4.98 %, no margin); bw_min /
   bw_max / pm_min tt 4.875 / 5.143 MHz / 58.22 deg, ss 4.915 / 5.154 / 56.39, ff 4.945 / 5.215 /
   55.89; failures 0 at each. DR-1's skewed runs at N = 16: tt +1.98 / +3.80 %, ss +0.16 /
   -15.79 %, ff +1.31 / +2.93 % (R x1.2, C x0.8 / R x0.8, C x1.2); before: ss +5.84 / +11.26 %.

**How attempt 4 was chosen.** Each rule's worst |K/K_target - 1| over N = 10..16, with TRIM_P
its own geometric middle at tt, worked out from the oscillator, preset and pump tables that the
model bench measured at each corner (the sequencer's arithmetic, counts as whole edges, in a
script outside the project; it gives the bench's codes exactly at ss for attempt 2, and the
bench's worst figures within 0.6 % for attempt 4):

| rule | tt | ss | ff |
|---|---|---|---|
| chord only, CHORD_TAPS = 1 (attempt 2) | 2.05 | 7.54 | 4.98 |
| the true local slope at the lock point in place of the chord (a bound: what is left is the DAC, the pump's vctrl dependence and the R, C law) | 1.15 | 3.54 | 1.87 |
| four counts, the chord at taps a and a + 1, a local quadratic with the step measured | 4.92 | 5.65 | 16.44 |
| quadratic from the band counts, r^1, CHORD_TAPS = 1 | 2.61 | 5.32 | 4.98 |
| the same, r^2 (chosen) | 3.77 | 3.54 | 4.40 |
| the same, r^3 | 5.45 | 3.18 | 4.98 |
| the same, r^1 with CHORD_TAPS = 2 | 4.44 | 4.54 | 16.44 |

**What attempt 4 is, and is not.** r does not measure the local slope over the chord's slope N
by N. Local slope over chord (from the tables) against r: tt 0.995 to 1.022 against 1.027 to
1.053; ss 1.038 to 1.113 against 1.004 to 1.012; ff 0.984 to 1.079 against 1.025 to 1.039. One
quadratic through 0.2 to 0.47 V cannot follow the S's bend within the 80 mV chord; what r
carries is the curve's overall bend, which differs between corners (its mean is about 3 %
higher at tt and 2 % at ff than at ss) in the same direction as the chord's error, and squaring it
matches the size of that difference. So it fixes the corner spread seen at tt, ss and ff, with
no guarantee at a process point between them, and it adds a sensitivity to the preset's taps:
with R x0.8, C x1.2 at ss the measured tap 14 moves from 0.430 to 0.395 V, the count at tap 14
and the quadratic's bend with it, and the trim lands at -15.8 %. A trim that followed the local
slope itself would need counts a tap or less apart around the lock point with the step measured
in taps (the four-count rule above); in this arithmetic that rule did worse, its cause not
isolated.

**Decision: attempt 4 is not adopted.** A rule that meets the row at the three corners by a
correlation, with no guarantee between them, and that moves DR-1's skewed run at ss from +11.3 %
to -15.8 %, was chosen by comparing rules on the very tables that judge it: it would make the
row pass without making the trim follow the slope. The design stays at attempt 2 (CHORD_TAPS = 1,
TRIM_P_DEFAULT = 102920), and trim_accuracy stays on the pending list with its figure (ss
7.99 %, ff 4.98 % with no margin). What would close it with margin is a flatter tuning curve over
the lock points (the ring's design, the second lever of RV-1), or a trim that measures the local
slope itself (counts a tap or less apart around the lock point, with the step measured in taps);
in the arithmetic above the four-count form of that did worse, its cause not isolated.
