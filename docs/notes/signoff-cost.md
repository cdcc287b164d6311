## The loop bench (loop)

**What each run costs (item 1 of issue 22).** The whole bench at tt at 21c91f0
(`KAVLIN_DEV_DIR=<folder> python3 benches/loop.py --corner tt`, bench_cpu_min 62.76); ss and ff
from stretches of the same bench's decks at 21c91f0 (the step deck up to the edge before the
step, the locked deck's first 100 ns, the phase runs whole: `ngspice -b` on a copy of each deck
with only its `tran` stop time changed). The oscillator decks (`loop_osc.sp` at 21c91f0, `lib/osc_fixed.sp` since, the same text) and the model's
block decks (`model_osc.sp`, `model_pump.sp`, `model_reset.sp`) print no `rusage`: their counts
come from copies of the tt run's decks with `rusage all` added, run once more. Newton iterations
per point are ngspice's transient iterations over its accepted and rejected points; instances are
the BSIM-CMG device lines of the deck after the runner's merge of parallel instances (an m = k line
counts once), over the whole hierarchy. Analysis seconds are ngspice's own, on this machine while
three other helpers' runs kept 8 to 11 processes on its 8 cores: they read 1.3 to 1.6 times the
clean-clone run's for the same deck (the step run at tt 2946 s here, about 3.2 s a simulated ns
in the clean-clone runs); the counts do not depend on the load.

| run (corner) | simulated ns | cap, ps | points accepted / rejected | points per 4 GHz cycle | Newton iterations per point | BSIM-CMG instances | analysis s | s per simulated ns |
|---|---|---|---|---|---|---|---|---|
| oscillator search, 9 runs (tt): bands 8, 10, 11, 12, secant 3, gain 2 | 31.3 | 5 | 6439 / 0 | 51.3 | 3.93 | 314 | 60.7 | 1.9 |
| phase run (tt) | 16.0 | 5 | 3218 / 1 | 50.3 | 4.18 | 672 | 49.2 | 3.07 |
| phase run at the release point (tt) | 16.0 | 5 | 3218 / 1 | 50.3 | 4.17 | 672 | 55.1 | 3.44 |
| locked run (tt): release, pull-in, 64-cycle window | 427.0 | 5 | 86648 / 2 | 50.7 | 4.20 | 672 | 1932.0 | 4.52 |
| step run (tt): 16 + 16 cycles, the step, 125 cycles | 654.9 | 5 | 132914 / 2 | 50.7 | 4.20 | 672 | 2945.7 | 4.50 |
| RV-8, gear (tt) | 10.2 | 5 | 2052 / 0 | 50.5 | 3.99 | 314 | 20.1 | 1.98 |
| RV-8, trap (tt) | 10.2 | 1 | 10185 / 0 | 250.4 | 3.02 | 314 | 76.4 | 7.51 |
| model step: oscillator at 7 levels (tt) | 8.3 | 5 | 1713 / 0 | 51.7 | 3.94 | 314 | 12.1 | 1.47 |
| model step: pump table (tt) | 410.0 | 50 | 5659 / 564 | 3.5 | 11.57 | 74 | 31.0 | 0.08 |
| model step: reset pulse (tt) | 24.0 | 5 | 5678 / 414 | 59.1 | 2.39 | 174 | 17.9 | 0.75 |
| phase run (ss) | 16.0 | 5 | 3217 / 1 | 50.3 | 3.96 | 672 | 41.4 | 2.59 |
| phase run at the release point (ss) | 16.0 | 5 | 3217 / 1 | 50.3 | 3.97 | 672 | 43.7 | 2.73 |
| locked deck (ss), first 100 ns | 100.0 | 5 | 20263 / 2 | 50.7 | 3.94 | 672 | 446.2 | 4.46 |
| step deck (ss), up to the step: 153.5 of 653.7 ns | 153.5 | 5 | 31125 / 2 | 50.7 | 3.93 | 672 | 800.4 | 5.21 |
| phase run (ff) | 16.0 | 2.5 | 6418 / 1 | 100.3 | 3.67 | 672 | 89.2 | 5.58 |
| phase run at the release point (ff) | 16.0 | 2.5 | 6418 / 1 | 100.3 | 3.66 | 672 | 112.5 | 7.03 |
| step deck (ff), up to the step: 155 of 655.4 ns | 155.0 | 2.5 | 62425 / 2 | 100.7 | 3.66 | 672 | 1327.0 | 8.56 |

What it shows:
- Every core run takes its cap at every step (50.7 points a 4 GHz cycle at 5 ps, 100.7 at
  2.5 ps) and rejects two points in a run; a point costs about 4 Newton iterations (3.7 at ff,
  where the steps are half as long), and a Newton iteration of the 672-instance core about
  3 ms, nine tenths of it the BSIM-CMG evaluations (matrix load time). So a run's cost is its
  simulated length times the cap's points: ff's run costs twice tt's a simulated ns only for
  its 2.5 ps cap (design review RV-5; the note on the ff stall).
- The locked and the step run are 94 % of the bench's ngspice time at tt (4878 of 5200
  analysis seconds), the phase runs 104 s; the oscillator search, RV-8's pair and the model's
  block decks together 218 s (their reruns above).
- Simulated twice: the first 16 ns of the step run are the phase run's (the same deck, vctrl
  held at the same value), and the first 16 ns of the locked run are the phase run's at the
  release point: 32 ns of the core a corner, 5 % of the step run. They stay: each phase run
  places its core run's reference edges on its divider edges, which a deck cannot do for the
  run that measures them without altering its reference while it runs; a run continued from the
  phase run's saved state would keep the wall time.
- The step run's 32 cycles before the step (16 of settling and a 16-cycle pre-step window, 128
  of its 655 ns) are the part that its figures did not all need (below); the 125-cycle
  response (500 ns) and the locked run's 64-cycle window are the specification's.
- At ff the step run cannot be within 40 minutes at the 2.5 ps cap: its response alone is
  500 ns, about 2700 s at the 5.4 s a simulated ns of the clean-clone run of 21c91f0 (3547 s for
  its 655 ns), against RV-24's and RV-33's 2400 s beside the other benches.

**Cuts (items 3 and 4 of issue 22).** Commit fe1660d:
- the step run's settling stays 16 cycles and its pre-step window goes from 16 to 8 cycles: the
  offset rises to the static phase error over about 20 cycles after en, then falls in the filter
  zero's slow tail (RV-26). Windows of 8 cycles read from the offsets of the runs above:

  | window from cycle | tt drift, ps | ss drift, ps | ff drift, ps |
  |---|---|---|---|
  | 12 | +0.09 | +0.87 | +0.87 |
  | 14 | +0.07 | +0.44 | +0.54 |
  | 15 | +0.06 | +0.28 | +0.37 |
  | 16 | +0.06 | +0.14 | +0.24 |
  | 16, the 16-cycle window until now | +0.16 | -0.29 | +0.09 |

  A window from cycle 16 is the earliest within 0.5 ps at every corner with 0.26 ps to spare;
  its mean lies within 0.11 ps of the 16-cycle window's at every corner. The step run is 8
  cycles (32 ns) shorter: 621.4 ns at ff instead of 655.4.
- the locked and the step run stop 1 ns after their last reference edge instead of 3 ns: the
  last divider edge lies a few ps from it in a locked loop.
- the pull-in check moves from 74 to 50 ns after en. The working loop's divider frequency over
  the 8 periods before the check, from the runs above: +200 ppm at tt and +309 ppm at ss at
  50 ns (-115 and -12 ppm at 74 ns), against the check's 750 ppm; the open loop reads its
  release offset, +1130 ppm at tt and +963 ppm at ss. The planted fault pfd_en_low (an open
  loop) ends the locked run 24 ns earlier, and the step run beside it, which the bench stops
  when the locked run ends, runs 24 ns less. The step run still starts with the phase run at
  the release point, so that the bench's wall time stays the step run's; started after the
  check it would cost the fault nothing and every bench 88 ns more of wall time.

**The figures after the cuts.** `KAVLIN_DEV_DIR=<folder> python3 benches/loop.py --corner C`,
one bench a corner, two at a time beside the other helpers' runs: ff and the first ss run at
fe1660d, ss again and tt at 5b1cf82 (fe1660d merged with the bench library's move, whose decks are
the same text; the first ss run ended in its RV-8 runs, whose deck the merge had moved while it
ran). Before: the clean-clone run of 31221db (the datasheet's loop rows), whose circuits and
benches 21c91f0 keeps; at tt the bench at 21c91f0 above gave the same figures, and the tt
column before is that run's. pull_ppm at ss and step_base_spread_ps at ss and ff before are read
from the stretches of 21c91f0's decks above; a blank: not measured before.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| offset_ps | 1.525 | 1.527 | -4.327 | -4.328 | 3.627 | 3.628 |
| power_mw | 0.7358 | 0.7358 | 0.5681 | 0.5681 | 1.116 | 1.116 |
| cp2_pulses_locked | 0 | 0 | 0 | 0 | 0 | 0 |
| offset_drift_ps | 4.56 | 4.552 | 12.88 | 12.88 | 3.97 | 3.964 |
| pull_ppm (at the check) | -115.3 | 200.0 | -12 | 308.5 | | 209.1 |
| step_base_drift_ps | 0.162 | 0.057 | -0.290 | 0.144 | 0.090 | 0.237 |
| step_base_spread_ps | 0.104 | 0.048 | 0.37 | 0.250 | 0.33 | 0.329 |
| step_e_end_ps | -0.009 | 0.040 | | -2.043 | | -0.574 |
| step_error_pct (model_match, limit 20) | 9.786 | 9.892 | 10.50 | 10.29 | 4.49 | 4.52 |
| bench_cpu_min | 62.76 (70.8 in CI) | 54.31 | 66.9 in CI | 54.76 | 107.3 in CI | 103.4 |
| step run: simulated ns, points | 654.9, 132914 | 620.9, 126012 | 653.7 | 619.7, 125762 | 655.4 | 621.4, 250384 |

Figures that moved, and why:
- pull_ppm: the frequency is read 50 ns after en instead of 74 (the check moved).
- step_base_drift_ps, step_base_spread_ps, step_e_end_ps, step_error_pct: the pre-step window
  is cycles 16 to 24 instead of 16 to 32, and the step comes 8 cycles earlier; the drifts are
  those read beforehand from the decks of 21c91f0 (+0.06, +0.14, +0.24 ps). At ss the step now
  rides more of the zero's tail (e at 0.5 us -2.04 ps); step_error_pct moved from 9.79 to 9.89
  at tt, from 10.50 to 10.29 at ss and from 4.49 to 4.52 at ff, against the 20 % limit.
- offset_ps by 0.001 to 0.002 ps, offset_drift_ps by up to 0.008 ps: the locked run's deck is
  the same up to its window's end but for the check's stop, which now falls 24 ns earlier; the
  run's time points after it differ in the last digits.
- bench_cpu_min: the CPU of this machine under load against that of a clean clone; the counts
  are what compare: the step run at ff 250384 points for 621.4 ns against about 264000 for
  655.4 ns (at 100.7 points a 4 GHz cycle), 5 % fewer. At the clean-clone run's 5.41 s a
  simulated ns it would take about 3360 s (3547 before): still 960 s over RV-24's 2400 s beside
  the other benches. What would do it is the ff core at the 5 ps cap (RV-5, the note on the ff
  stall, fifth attempt): about 2000 s.

**The planted fault pfd_en_low after the cuts** (the patch applied to a scratch copy of 5b1cf82,
`python3 benches/loop.py --corner tt`): the locked run ended at the check, pull_ppm = +1228
(limit +750), locked = 0, "the step run is stopped"; bench_cpu_min 9.73, of which the step run,
stopped at 89 ns of its deck, 4.1 minutes (the locked run stopped at 73 ns: 200 s; the search
and the two phase runs 137 s). The same at 21c91f0 on this machine, at the same time:
pull_ppm = +1237 at 74 ns, locked = 0, bench_cpu_min 11.88, of which the step run, stopped at
111 ns of its deck, 5.2 minutes (the locked run stopped at 97 ns: 270 s). 18 % less; the step
run, started after the first phase run so that the bench's wall time stays its own, still runs
until the locked run's check.
