# Duty above 53 % under mismatch (tt, ff and slow-cold)

**What failed.** Rows duty_low and duty_high (50 +- 3 % at 4.0 GHz under mismatch). The duty
bench passed them (greatest 52.49 / 51.48 / 52.60 % at tt / ss / ff over 30 seeds in the
clean-clone run of 5b7d207), but on its 30 draws, at one band, with a 1 fF stand-in for the
prescaler's input. Run as the statement of work and a design review expect, the d2s as it was
exceeds 53 %. The duty bench with the prescaler and divider on the output as the core wires them,
at both bands the band search can choose, over seeds 1 to 100 (the bench of this change with the
d2s as it is; runs by hand of 2026-12-26, and the clean-clone run of a2f3542, whose figures these
are):

| corner, band | nominal | seeds 1 to 30 | seeds 1 to 100 | sigma | over 53 % |
|---|---|---|---|---|---|
| tt, band 11 | 51.09 | 49.37 to 52.49 | 48.64 to 53.09 | 0.91 | 2 of 100 |
| tt, band 12 | 51.49 | 49.68 to **53.08** | 48.94 to **53.56** | 0.93 | 4 of 100 |
| ss, band 15 | 49.96 | 48.09 to 51.50 | 47.16 to 52.19 | 0.97 | 0 of 100 |
| ff, band 4 | 51.33 | 49.88 to 52.57 | 49.13 to 53.09 | 0.82 | 1 of 100 |
| ff, band 5 | 51.60 | 50.10 to 52.92 | 49.39 to **53.43** | 0.83 | 3 of 100 |

The runs by hand gave the same figures, but at ff seeds 55 and 70 had stopped their time step
there (the bench now repeats such a run at a finer step). At tt the
specification's own row (seeds 1 to 30) fails at band 12 (53.08 %, seed 7). Seed 83 is the
greatest over 100 at tt and ff. The nominal at slow-cold (SS, 0.665 V, -40 C, R and C +20 %) was
51.26 %.

**Cause.** The output followed one side of the ring. d2s had two input inverters (p3 -> a,
n3 -> b) and a 1-fin cross-coupled latch between a and b against 4 / 2-fin inputs: too weak to
make a and b switch together, so b, which drives the output, switched where n3 alone crossed
the inverter's threshold. Waveforms of the 30 ring-only draws at tt, band 11 (draws on the ring
alone, `--mix ring`, the d2s as it was; p3, n3 and the output written out):

| duty of | nominal | sigma over the draws | correlation with the output |
|---|---|---|---|
| the output | 51.11 | 0.83 | 1 |
| n3 at VDD/2 (single-ended) | 51.91 | 1.60 | 0.94 |
| p3 at VDD/2, inverted | 48.10 | 1.61 | -0.63 |
| the crossing of p3 and n3 | 50.00 | 0.45 | 0.56 |
| the mean of the two single-ended duties | 50.0 | 0.44 | |

Each single-ended edge of the ring is asymmetric (a fast pull-up, a starved pull-down), so the
single-ended duty is not 50 %, it moves with temperature and band (the nominal 49.96 % at ss
against 51.26 % at slow-cold: the same band, SS, only the temperature apart), and the ring's
offsets move it 1.6 points (one sigma). The two sides move against each other (their duties
correlate at -0.85): their mean, like their crossing, sits at 50.0 % and spreads 0.44 point.
Over the draws the ring's offsets moved the output by 0.81 point (one sigma; `--mix ring`) and
d2s's own by 0.31 (`--mix d2s`, the 28 of the 30 draws that ran before the bench loaded the
limited BSIM-CMG; note on the duty bench's start with the core's load).

**Attempts** (copies of d2s through SIGNOFF_NETLIST, the duty bench of this change; nominal in %
at tt, ss, ff, slow-cold, fast-hot, both bands where two; sigma over seeds 1 to 30 at tt, band 11):

1. A stronger cross-coupled latch, inputs P 4 / N 2 (latch fins P / N):

   | latch | nominal over the five corners | sigma at tt |
   |---|---|---|
   | 1 / 1 (as it was) | 49.96 (ss) to 51.60 (ff, band 5; fast-hot not run) | 0.88 |
   | 2 / 1 | 48.88 to 50.53 | |
   | 2 / 2 | 49.61 to 50.69 | |
   | 2 / 3 | 50.12 to 50.98 | 0.66 |
   | 3 / 2 | 48.86 to 50.06 (slow-cold: the search measured no edges) | |
   | 3 / 3 | 49.36 to 50.28 | 0.65 |
   | 3 / 4 | 49.76 to 50.55 | 0.70 |
   | 4 / 2 | 48.24 to 49.65 | |
   | 4 / 4 | 49.21 to 50.06 | |

   The latch centres the duty and narrows its corner spread, but the inputs' own offsets now
   count: with 3 / 4, d2s alone 0.47 point, its input inverters alone 0.39.
2. Inputs doubled to P 8 / N 4 with the latch P 6 / N 8: nominal 49.75 to 50.54 %; sigma 0.59 at
   tt and 0.67 at ss (least and greatest of 30: 49.10 and 51.98 at tt, 48.40 and 51.59 at ss).
   Not kept: the vco bench's band table stopped its time step ("Timestep too small" in band 1 at
   ss, and at tt) with the kit's BSIM-CMG binary, where the d2s as it was runs; with the limited
   copy it ran (highest band 4.478 GHz at ss against 4.493, d2s 0.1136 mW against 0.1015). A
   latch that strong flips so fast at the slow bands' coarse steps that every bench running the
   oscillator would need the limited copy (1.2 to 1.3 times the CPU of each Newton iteration).
   (With latch 6 / 6: 49.51 to 50.46; 4 / 6: 50.08 to 50.93.)
3. Inputs P 8 / N 4 and a coupling inverter one way (a onto b), no latch: b is driven by both
   sides, by n3 through its input inverter and by p3 through a and the coupling inverter. A fit
   of the output's duty over the ring-only draws to the two single-ended duties gives the weight
   of each side: coupling 4 / 8 weighs p3 0.67 and n3 0.36 (residual 0.04 point), sigma 0.67 from
   the ring alone; 6 / 8 gave sigma 0.88 with all draws. Lighter couplings, ring alone: 2 / 4
   0.51, 3 / 6 0.50, 2 / 6 0.49, 3 / 5 0.49. With 3 / 5: nominal 50.34 to 50.76 % with the output
   at P 20 / N 17, 49.83 to 50.58 % with N 18, 49.17 to 50.35 with P 18 / N 17. The vco bench ran
   with the kit's binary at tt and ss (coupling 6 / 8) and at ff (3 / 5).

   The cell with coupling 3 / 5 and output P 20 / N 18 (every device in one- or two-fin
   instances, 70 devices), by hand, seeds 1 to 100 at both bands (2026-12-26):

   | corner | nominal | seeds 1 to 100 | sigma |
   |---|---|---|---|
   | tt | 50.35 / 50.40 | 48.90 to 51.93 | 0.57 / 0.58 |
   | ss | 49.83 | 48.27 to 51.52 | 0.62 |
   | ff | 50.31 / 50.44 | 48.86 to 51.89 | 0.56 / 0.56 |
   | slow-cold | 50.29 | 48.68 to 51.85 | 0.64 |
   | fast-hot | 50.56 / 50.58 | 49.08 to 52.06 | 0.55 / 0.55 |

   Every draw at every corner and band lay within 47 to 53 % (least margin 0.94 point, fast-hot).
   It was merged (6cd8412) and its clean-clone run of `.ci/run` (2026-12-26, from 08:47, SIGNOFF
   OPEN, the same six rows open) gave duty_low / duty_high 49.59 / 51.86, 48.94 / 51.52 and
   49.66 / 51.76 % at tt / ss / ff and duty_low_100 / duty_high_100 48.90 / 51.93, 48.27 /
   51.52 and 48.86 / 51.89 %, every other row met before still met; but trim_accuracy, a listed
   miss, went from 3.089 / 5.333 / 3.507 % to 2.844 / **7.643** / 3.043 % at tt / ss / ff (the
   trim's chord on the S-shaped tuning curve, note on the trim's chord: the inputs' 12 fins on
   p3 and n3 moved the 4.0 GHz point at ss from 0.3880 to 0.3907 V and its local slope from 5.80
   to 5.71 GHz/V). A change that worsens a listed miss's figure by over a tenth is left out:
   the cell is kept as docs/notes/alternatives/d2s-coupling-3-5.patch, and spice/d2s.sp is the
   d2s as it was. Other figures of that run that moved: model_match 9.89 / 10.29 / 12.41 to 10.96
   / 10.45 / 14.79 %, settle at tt 0.762 to 0.802 us, highest band 6.512 / 4.493 / 9.222 to 6.484
   / 4.475 / 9.184 GHz, band temperature hold at ff 0.75 to 7.02 % (band 5 for 4.0 GHz at ff,
   where it was 4), sign-off CPU 561.5 minutes and 76 minutes of wall time.

**Next.** A fourth attempt keeps the inputs at P 4 / N 2 (the ring's load on p3 and n3 as it is)
and scales the coupling to them, then reruns the model bench at ss for trim_accuracy before the
duty bench's 100 draws.

**Cost of the third attempt.** d2s had 70 devices (54 as it is). Its inputs loaded p3 and n3 with 12 fins (6 as it is): at ss
the highest band at 0.50 V falls from 4.493 to 4.475 GHz and the 4.0 GHz point moves from 0.3880
to 0.3905 V (vco bench by hand, coupling 6 / 8); d2s power at 4.0 GHz 0.1044 mW against 0.1015
at ss. At ff the 4.0 GHz band became 5 (0.3526 V) where it is 4, and the temperature hold's
margin 7.0 % against 0.75 %.
