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

**Left.** No chord placement meets 5 % at both tt and ss: at ss every N sits 3.6 to 8 % high,
because the ss lock points (0.31 to 0.36 V) lie on the lower, convex part of the S, where any
80 mV chord is flatter than the local slope. CHORD_TAPS = 1 stays (best at tt, where the design
value is taken, and within 5 % at ff). What would close it is the second lever of RV-1, a
correction from the measured curve: the sequencer already holds the three band counts (taps 1,
8, 14) and the predicted lock tap, from which a curvature term can scale the code (a change of
the logic's sequencer), or a flatter tuning curve (the ring's design). trim_accuracy stays
pending at ss.
