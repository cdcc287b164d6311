# The sign-off's cost

**What failed.** The sign-off took 596.9 CPU minutes and 80 minutes of wall time on 8 cores in
the design review's clean-clone run of 21c91f0, its longest single ngspice run (the loop's step
at ff) 3547 s: on a machine twice as slow, past CI's 120 minutes (design review RV-33), and over
RV-24's 40 minutes for one run.

**Where it went, and where it goes now.** CPU minutes a bench (tt / ss / ff), before: the
clean-clone run of 21c91f0 for the loop, pump, flow and faults (the design review's figures) and
that of 31221db for the rest (the README of that build); after: the clean-clone run of 5b7d207
(`.ci/run`, 2026-12-25 from 17:12, SIGNOFF OPEN, every row met before still met, five planted
faults caught).

| bench | before | after | what changed (sections below) |
|---|---|---|---|
| loop | 70.8 / 66.9 / 107.3 | 50.8 / 47.6 / 65.1 | ff at the 5 ps cap with the limited BSIM-CMG (note on the ff stall, sixth attempt); pre-step window 8 cycles; runs end 1 ns after their last edge; pull-in check at 50 ns |
| pump | 62.2 / 53.6 / 66.5 | 54.9 / 47.2 / 61.3 | breakpoints over the 50 ps before each edge, largest step 1 ns; open runs end at their last measured edge; three processes a corner |
| bias_mc | 6.15 / 6.24 / 6.28 | 3.04 / 2.96 / 2.98 | 50 points a reference period (its 50 ps print step had been the bound), run to 300 ns |
| flow | 18.6 | 14.6 | stops at the final report (no GDS merge, no IR analysis); the rest is the router's spread |
| faults' reruns | 22.7 | 20.4 | pfd_en_low on loop/tt 11.1 -> 9.0 (the earlier pull-in check) |
| every other bench (13) | 102.7 (the run of 31221db) | 89.8 | their runs unchanged but the model's and red_step's at ff (the 5 ps cap with the limited model: model/ff 7.50 -> 5.33, red_step/ff 4.97 -> 5.27); the rest of the difference is the machine's load |
| the sign-off | 596.9 CPU min, 80 min wall | 460.6 CPU min, 63 min wall | longest single run 3547 s -> 2165.6 s (the loop's step at ff) |

**What is left.** The loop's two core runs a corner (the locked run's release, pull-in and
64-cycle window; the step run's settling, 8-cycle window and 125-cycle response) take every
step at the cap, about 4 Newton iterations a point over the 672 BSIM-CMG instances of the core;
the pump bench's 31 runs a corner each take the definition's 81 periods at about 200 points a
cycle, 48 % of its 337 instances the static bias and the disabled preset. Both are at their
definitions' floors, and with them the sign-off cannot fall to the 400 CPU minutes of RV-33
on this machine's load, nor CI to 55 minutes (460 CPU minutes on 8 cores need at least 58):
pending rows cpu_budget and review_rv33. What would cut further is fewer model evaluations a
point (a device bypass for static instances, which ngspice's OSDI interface does not offer),
not shorter windows.

## The loop bench (loop)

**What each run costs.** The whole bench at tt at 21c91f0
(`KAVLIN_DEV_DIR=<folder> python3 benches/loop.py --corner tt`, bench_cpu_min 62.76); ss and ff
from stretches of the same bench's decks at 21c91f0 (the step deck up to the edge before the
step, the locked deck's first 100 ns, the phase runs whole: `ngspice -b` on a copy of each deck
with only its `tran` stop time changed). The oscillator decks (`loop_osc.sp` at 21c91f0, `lib/osc_fixed.sp` since, the same text) and the model's
block decks (`model_osc.sp`, `model_pump.sp`, `model_reset.sp`) print no `rusage`: their counts
come from copies of the tt run's decks with `rusage all` added, run once more. Newton iterations
per point are ngspice's transient iterations over its accepted and rejected points; instances are
the BSIM-CMG device lines of the deck after the runner's merge of parallel instances (an m = k line
counts once), over the whole hierarchy. Analysis seconds are ngspice's own, on this machine while
other runs kept 8 to 11 processes on its 8 cores: they read 1.3 to 1.6 times the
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

**Cuts.** Commit fe1660d:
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
one bench a corner, two at a time beside other runs on the machine: ff and the first ss run at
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

## The pump bench

**Runs measured.** At HEAD 21c91f0, through the sign-off with three ngspice processes at nice 19
(`KAVLIN_PUMP_JOBS=3 signoff sim signoff/kavlin.toml pump --corner C`, 2026-12-25):
- tt: the whole bench, nominal run and seeds 1 to 30, 14:28 to 14:59.
- ss and ff: the nominal run and seeds 1 to 5 only (`KAVLIN_PUMP_SEEDS=1,2,3,4,5`, two processes);
  a whole run of each did not fit beside the other work here.

Every figure the tt run printed equals the clean-clone run of 31221db to the last digit, and so
does spe_nominal_ps at ss and ff. The machine carried other runs, a load of 9 to
10 on 8 cores: the CPU seconds below are each run's own (wait4), about 1.3 times those of a run
alone (known here: a run beside the others takes 1.26 times its CPU). ngspice's own analysis
seconds read more than the CPU (142 against 107 s a loop run at tt): they count the time the
process waited at nice 19, so the counts (time points, Newton iterations) are what compares.

**Per run kind.** A corner is one oscillator search and, for each of its 31 runs (the nominal
run and 30 seeds), a dc, an open, an open2 and a loop run. BSIM-CMG instances per deck:
- search: 343 (ring with its banks, d2s);
- dc: 382 (two cp_main, two cp_amp, two presets, cp_aux, bias);
- open and loop: 337 (bias 82, preset 79, red 74, cp_main 51, pfd 26, cp_amp 15, cp_aux 10).

In the mismatch runs every instance has its own draw, so none merge.

| corner (runs) | kind | runs a corner | simulated a run | accepted time points a run (a cycle) | rejected a run | Newton iterations a run (an accepted point) | CPU s a run | CPU min a corner |
|---|---|---|---|---|---|---|---|---|
| tt (31) | search | 9 | 4 ns, gear, 5 ps cap | | | | 5.8 | 0.87 |
| tt (31) | dc | 31 | 2 op, 3 sweeps of 7 points | | | | 6.4 (4.5 to 10.0) | 3.32 |
| tt (31) | open | 31 | op and 4.25 periods | 833 | not printed at HEAD | not printed at HEAD | 6.3 | 3.24 |
| tt (31) | open2 | 31 | op and 4.25 periods | 829 | | | 6.1 | 3.17 |
| tt (31) | loop | 31 | op and 81.0 periods (S = 16 in all 31) | 16 321 (201.5; 194.6 to 206.0) | 3 956 (24 %) | 60 895 (3.73) | 106.7 (94 to 122) | 55.13 |
| tt (31) | retries | 0 | | | | | | 0 |
| tt (31) | the bench | | | | | | | 65.73 (bench_cpu_min) |
| ss (6) | search | 11 | as tt | | | | 6.1 | 1.12 |
| ss (6) | dc, open, open2 | 6 each | as tt | open 746, open2 752 | | | 7.5, 5.6, 6.6 | |
| ss (6) | loop | 6 | op and 81.0 periods (S = 16 in all 6) | 14 526 (179.3) | 3 022 (21 %) | 52 350 (3.60) | 95.9 (88 to 113) | |
| ss (6) | retries | 0 | | | | | | |
| ss (6) | the bench (6 runs) | | | | | | | 12.67; for 31 runs about 61 |
| ff (6) | search | 10 | as tt | | | | 6.1 | 1.02 |
| ff (6) | dc, open, open2 | 6 each | as tt | open 882, open2 875 | | | 7.8, 7.2, 6.6 | |
| ff (6) | loop | 6 | op and 81.0 periods (S = 16 in all 6) | 17 447 (215.4) | 4 658 (27 %) | 67 327 (3.86) | 120.2 (112 to 134) | |
| ff (6) | retries | 0 | | | | | | |
| ff (6) | the bench (6 runs) | | | | | | | 15.19; for 31 runs about 74 |

The loop runs are 84 % of a corner's CPU at tt, the dc runs 5 %, the open runs 10 % and the
search 1.3 %. Every run started from its operating point and passed the settling test at its first
placement (16 cycles): since the start at the predicted lock (note on the settling start) and
the open run's power-up fix (note on the open runs at power-up), the 81 periods of a loop run
are the definition's floor, so the settling cycles left nothing to cut.

**Points per reference cycle, where they fall** (the nominal loop run; each reference edge
starts at 0 ps and takes 20 ps):

| stretch | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| quiet, before the 50 ps lead | 5.8 | 5.4 | 5.8 | 5.7 | 5.7 | 4.9 |
| 50 ps before the edge (the breakpoint pulse) | 13.4 | 14.1 | 13.4 | 14.1 | 13.4 | 14.1 |
| the 20 ps edge | 15.7 | 14.0 | 12.9 | 12.0 | 17.3 | 14.0 |
| 20 to 100 ps after it | 72.3 | 45.3 | 52.4 | 36.4 | 80.8 | 48.2 |
| 100 to 500 ps after it | 6.1 | 6.2 | 12.1 | 9.0 | 4.3 | 6.0 |
| 500 ps to a quarter period after it | 2.3 | 2.0 | 3.0 | 2.0 | 2.8 | 2.2 |
| a cycle | 202.7 | | 178.8 | | 213.7 | |

The 20 ps edges and the 80 ps after them are the circuit switching: red, the pfd's reset and
the pumps after the rising edge, and the flip-flops' precharge after the falling edge. There
the truncation-error control (trtol 7, reltol 1e-3, chgtol 1e-18) takes steps of 0.3 to 2 ps.
The rest is the deck's own: the breakpoint pulse's two corners 1 ps apart, and the 200 ps cap
(note on the pump bench's time points).

**The cut** (figures before and after each whole run below):
- The breakpoint pulse's edges span the 50 ps before each reference edge, and the largest step
  is 1 ns: 12 to 15 % fewer accepted points and 5 to 8 % fewer Newton iterations in 20-cycle
  runs of the loop decks at tt, ss and ff (note on the pump bench's time points).
- The open runs end 20 ps after their last measured edge instead of half a period later: 758
  instead of 833 accepted points for the nominal tt open run, the same charges to the last digit.
- Each open run's written current is read once, not three times (script time only).

Not cut:
- The dc deck solves its bias-cell copy (227 of its 382 instances) at each of the 21 sweep
  points, where only its two operating points need it. Splitting it would save about 2 % of a
  corner, but the split decks' separate Newton runs can move the dc figures in their last
  printed digit, so it was left.
- The loop runs' 24 to 27 % rejected time points belong to the truncation-error control at
  the edges; no setting found here lowers them without loosening it.

**Before and after, whole runs.** Before: HEAD 21c91f0 (tt above). After: a53f567 at tt; at ss
the merge of main into it (2eb1ff5: the same decks, the oscillator search moved to the bench
library, which found the same band, v0 and Kvco); at ff a8fc56c (the same code as 2eb1ff5,
its docstring and notes changed). The command is the same, `KAVLIN_PUMP_JOBS=3 signoff sim
signoff/kavlin.toml pump --corner C`, with the machine as loaded as above. ss and ff before
are the clean-clone run of 31221db (docs: the detector-and-pump bench's table), whose figures
HEAD's subset runs reproduce.

| counts, a loop run | tt before (31 runs) | tt after (31) | ss before (runs 0 to 5) | ss after (0 to 5; all 31) | ff before (runs 0 to 5) | ff after (0 to 5; all 31) |
|---|---|---|---|---|---|---|
| accepted time points (a cycle) | 16 321 (201.5) | 14 068 (173.7) | 14 526 (179.3) | 12 382 (152.9); 12 359 (152.6) | 17 447 (215.4) | 15 301 (188.9); 15 132 (186.8) |
| rejected time points | 3 956 | 3 962 | 3 022 | 3 072; 2 958 | 4 658 | 4 955; 4 818 |
| Newton iterations | 60 895 | 56 310 (-7.5 %) | 52 350 | 48 327 (-7.7 %); 47 538 | 67 327 | 64 060 (-4.9 %); 63 131 |
| CPU s | 106.7 | 95.6 | 95.9 | 89.2; 81.5 | 120.2 | 109.8; 104.1 |
| open runs: accepted points | 833 and 829 | 653 and 651 | 746 and 752 | 582 and 584 (all 31) | 882 and 875 | 698 and 693 (all 31) |
| open runs: CPU s | 6.3 and 6.1 | 5.5 and 5.6 | 5.6 and 6.6 | 4.6 and 4.5 (all 31) | 7.2 and 6.6 | 5.8 and 6.0 (all 31) |
| bench_cpu_min | 65.73 | 59.34 | 12.67 (6 runs) | 50.94 (31 runs; 53.6 in the CI run of 21c91f0) | 15.19 (6 runs) | 65.57 (31 runs; 66.5 in the CI run of 21c91f0) |

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| spe_worst_ps (seed) | 2.246 (11) | 2.256 (11) | 3.824 (24) | 3.837 (24) | 2.214 (11) | 2.216 (11) |
| spe_nominal_ps | -0.3757 | -0.389 | +0.2955 | +0.2862 | -0.5315 | -0.5277 |
| spe_spread_ps | 1.024 | 1.028 | 1.654 | 1.658 | 0.8455 | 0.8447 |
| ref_spur_dbc | -97.02 | -97.02 | -95.53 | -95.53 | -97.2 | -96.92 |
| spur_nominal_dbc | -97.38 | -97.43 | -107.6 | -107.7 | -97.73 | -97.76 |
| match_worst_pct, match_lock_worst_pct, amp_offset_worst_mv, leak_worst_na | 14.09, 12.88, 37.71, 0.4659 | the same | 18.06, 14.34, 44.53, 0.7707 | the same | 19.12, 18.48, 35.79, 0.4025 | the same |
| icp_bias_nominal_ua, icp_bias_ratio_worst_pct, icp_bias_min_ua | 40.16, 7.238, 22.73 | the same | 38.14, 11.27, 27.26 | the same | 41.28, 11.5, 19.08 | the same |
| match_bias_lock_worst_pct | 13.25 | 13.25 | (not in that table) | 14.12 | (not in that table) | 19.27 |
| unsettled_seeds, drifting_seeds, failures | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| band, v0_v, f0_ghz, kvco_ghz_per_v | 11, 0.3617, 4.00030, 8.053 | the same | 15, 0.3933, 4.00001, 5.554 | the same | 5, 0.3544, 4.00012, 9.161 | the same |

At tt the 31 runs' errors moved by at most 0.016 ps (mean +0.0004 ps) and their spurs by at most
0.10 dB; at ss runs 0 to 5 moved by at most 0.013 ps and 0.1 dB, at ff by at most 0.015 ps and
0.2 dB. Every run settled at 16 cycles, and no run needed a retry at any corner, before or
after. These moves are the integration's, not the circuit's: a new placement of the time points
around the edges. The bench's errors are good to about 0.03 ps: the nominal tt deck at trtol 1
lies 0.023 to 0.031 ps from it (note on the pump bench's time points). The dc figures do not
move, because the dc deck did not change.

**ref_spur_dbc at ff, -97.2 to -96.92 dBc: its cause.** The worst seed at ff after the cut is
seed 19: -96.9 dBc, A 0.78 uV. At HEAD the same seed gave -97.2 dBc and A 0.75 uV (the nominal
run and seed 19 at ff, rerun from a copy of 21c91f0 with the sign-off's header and netlist of
the ff run). Its error hardly moved (-0.062 to -0.050 ps), but its start did: the open runs
placed it at -0.15 ps instead of -0.08. Its settling drift rose from 0.007 to 0.043 ps (the
test's limit is 0.05), and the window carries more of the start's tail.

The cause is the open run's charge. Integrated from the written i(Vmeas), seed 19's charge a
cycle is:
- -2.09e-18 C with the old pulse and cap;
- +1.15e-18 C with the new pulse and the 200 ps cap;
- -4.84e-18 C with the new pulse and the 1 ns cap.

That spread of about 3e-18 C comes from the time points alone. It is about 0.15 ps at this
seed's 20 uA, and the ideal source's current rings under trap between the points. It places
only the start, but for a seed of low current it is as large as the start's own error.

Open: a charge read that does not depend on the points would remove it, for example a
capacitor's voltage on vctrl in place of the ideal source's current. It was not tried here.


## The other benches: every bench but loop and pump

### What was run

Each bench at one corner through the sign-off command, one bench (or two one-process runs) at
a time beside other runs on the machine, so that CPU is up to about 1.3 times that of the bench
alone (design review, RV-24: 1.26): `signoff sim signoff/kavlin.toml BENCH --corner C --out DIR`, on
2026-12-25, from clones of the commits named below. `ngspice` on the path was a measuring
wrapper outside the project that adds `rusage all` to each deck's control block (or `.options
acct` to a deck without one), records each run's counts and its CPU (rusage of the process),
and passes everything else through unchanged. The counts are ngspice's own: accepted and
rejected time points, Newton iterations of the transient, and the operating point's iterations
("OP it.": total less transient); a deck that runs several transients (vco's band table: one a
band) reports its last one. Devices are the BSIM-CMG instances after the hierarchy is expanded
(an `m = k` line counts k). CPU is the bench's `bench_cpu_min` in that run (for the two plain
decks, ngspice's analysis time); "CI" is the clean-clone run of 31221db at tt / ss / ff.

### Measured at tt (ff where it differs), commit 21c91f0

| bench | ngspice runs a corner | what each run simulates | step bound, points a cycle of its fastest clock | accepted / rejected points | Newton it. a point (OP it.) | devices | retries | CPU min (CI tt / ss / ff) |
|---|---|---|---|---|---|---|---|---|
| bias_mc | 31 (nominal, seeds 1 to 30), 2 at once | 400 ns from 0 V, two copies of the cell (supply ramp; en at 40 ns); no clock | none given: the 50 ps print step is the bound, 80 a reference period; every run 8000 points | 8031 / 1 a run | 2.04 (0, uic) | 170 | 0 | 6.90 (6.15 / 6.24 / 6.28) |
| detector | 2 | main: 458 ns (114.5 reference periods) in segments A to E; seeds: 10 ns, 30 copies of red and pfd | 20 ps, 200 a reference period | main 46524 / 8145; seeds 872 / 110 | 2.81 (738); 2.60 (3584: first iteration, dynamic and true gmin and source stepping fail, the transient operating point converges) | 176; 3000 | 0 | 4.99, of which the seeds' operating point 1.7 (4.30 / 2.57 / 3.18) |
| divider | 3, 2 at once | 4.0 GHz input: 59.3 ns (237 input cycles, N 10 to 16 and back to 10, each twice); 8.0 GHz: 18.3 ns; 1.2 GHz: 121.7 ns | 3 ps (2.5 at 8 GHz): 83, 50 and 278 an input cycle; the bound is the stall on the flip-flops' floating stack nodes above it (the bench's note) | 22825 / 1; 9130 / 1; 42420 / 1 | 3.17; 3.50; 2.40 (0, uic) | 112 | 0 | 2.09 (1.82 / 2.08 / 1.54) |
| duty | 44, 2 at once: the nominal search (3), then 41 for 31 seeds | a seed's run: 6.16 ns from the operating point with a kick, 2 settling and 20 measured cycles at 4.0 GHz; 10 seeds were more than 1 % off at the first vctrl, their first run stopped by its 5-cycle probe (462 points) and ran again | 5 ps, 50 a 4.0 GHz cycle | 1253 / 0 a whole run, 462 / 0 a probe | 3.87 (about 160 a run) | 354 | 10 probes (0.54 CPU min) | 5.11 (5.99 / 5.60 / 5.88) |
| en_hold (deck) | 1 | 300 ns, 75 reference periods | 80 ps, 50 a reference period | 6857 / 147 | 3.32 (0, uic) | 500 | 0 | 1.0 to 1.3 (analysis 61 to 81 s beside other runs; 0.85 / 0.85 / 0.87) |
| flow | 1 OpenROAD flow, one core | synthesis 13 s, floorplan 21, placement 43, clock tree 19, global route 90 (pin access 81), detailed route 776 (pin access again 83; iterations 1 and 2 226 and 228 s; 895, 74, 29, 1, 1, 0 violations), fill 8, GDS merge 3, final report 18 (CPU s) | - | - | - | 4350 cells | 0 | 16.9 (18.83, tt only) |
| jitter (tt only) | 11 (2 at once) | the oscillator search: 4 band probes (2.0 to 2.6 ns), the 50 mV grid (10.8 ns), the pair (4.5 ns); the impulse sensitivity: 48 kicks in 38.5 ns (154 cycles) and the linearity run at twice the charge, 14.3 ns; .noise at 16 bias points; .noise of the loop; the reset overlap (24 ns) | 50 a cycle in the search (2.0 to 3.6 ps); 1.25 ps, 200 a 4.0 GHz cycle, for the kicks | kicks 31284 / 0; twice the charge 11636 / 0; grid 5500 / 0; reset 5678 / 414 | 3.0 to 3.5 (140 to 250 a transient; 17024 for the 16 bias points' operating points) | 354 (ring, banks, d2s) | 0 | 4.99 (5.59): kicks 2.3, twice the charge 1.0, .noise 0.5, search 1.0 |
| logic | Icarus, 1 | the RTL bench: start-ups, DR-9's phase sweep, the register map | - | - | - | - | 0 | 0.57 (0.70) |
| model | 28 ngspice runs, 2 at once, then the model runs (Icarus) | the preset's settle deck three times (nominal, R +20 % C -20 %, R -20 % C +20 %: 1620 ns each); the pump table (1130 ns of held states); the reset pulse (24 ns); the oscillator at the three taps for every band (16 runs, 2.7 to 3.1 ns) and over the window for the 7 bands the search can choose (up to 10.2 ns) | preset 200 ps; pump 0.1 ns; oscillator 5 ps with gear (the loop's step, RV-8), 50 a 4.0 GHz cycle | preset 18665 / 655 (each about the same); pump 11790 / 8; taps 15994 / 0; window 11871 / 0; reset 5678 / 414 | 3.3 to 3.8 (preset and pump 0, uic; oscillator 3027 and 1278 over their runs) | 163; 159; 354; 259 | 0 | 5.27 (5.95 / 5.99 / 7.50): oscillator 2.7, preset 1.4, the rest (Icarus) 0.8 |
| preset | 2 | settle: 1620 ns, four events 400 ns apart; leak: 500 ns, three cells | 200 ps (20 a reference period; the reference's edges set the steps around them) | settle 18665 / 655; leak 4978 / 41 | 3.32; 4.58 (0, uic) | 163; 237 | 0 | 0.81 (0.98 / 1.07 / 0.85) |
| pump_unit (deck) | 1 | 2460 ns: 60 held states of 40 ns and one more | 0.15 ns | tt 17266 / 27; ff 27911 / 3782 | tt 2.36; ff 14.67 (0, uic) | 76 | 0 | tt 0.33, ff 2.71 (analysis 19.9 and 162.7 s; 0.23 / 0.22 / 2.45) |
| red_handback | 2 at once (k = +1, k = -1) | 502 ns each: 25 trials of 5 reference periods | 100 ps, 40 a reference period | 28339 / 7698; 30179 / 8332 | 3.11 (968) | 258 | 0 | 3.15 (2.83 / 2.49 / 3.10) |
| red_range | 2 at once (red_en 1, 0) | on: 410 ns, 102 reference periods, the lag 0 to +3 pi, back, to -3 pi, back; off: 114 ns, 28 periods | 100 ps, 40 a reference period | on 27353 / 7682; off 7231 / 1987 | 3.14 (968) | 258 | 0 | 1.95 (1.79 / 1.57 / 1.88) |
| red_step | 9 search runs, then 2 at once (red_en 1, 0) | search: 3.2 to 4.3 ns each; on: 361 ns (90 reference periods: the step at 6, the last 64 the DR-5 window); off: 153 ns (38 periods) | 5 ps on, 10 ps off (800 and 400 a reference period; the closed B-source divider stalls the step above them, the bench's note); search 5 ps (50 a 4.0 GHz cycle) | on 89012 / 6756; off 23345 / 2645; search about 700 / 0 each | 2.39; 2.56 (734); search 3.9 (140 to 250) | 258 on and off; 354 search | 0 | 4.80 (4.33 / 4.08 / 4.97): on 3.1, off 1.0, search 0.7 |
| vco | 13 decks | band table: one transient a band, 16 in one deck (the last 9.5 ns: start, settle, 2 cycles at three levels); temperature-hold tables; the 4.0 GHz check (7.25 ns); the 50 mV slope run (8.5 ns); the pair (4 ns) | 50 a cycle of each run's band at 0.50 VDD (3.7 to 10 ps) | 974 / 0 a band; 10918 / 0 over the 12 other decks' last transients | 3.65 to 3.93 (7 to 140) | 354 | 0 | 2.65 (3.10 / 2.76 / 2.77) |

Where the cost sits: in points set by a step bound alone (bias_mc: every point, and no figure
needs it; the detector's main deck: about half, and its skews need them: Tried, below; the
divider and red_step: bounds that a stall sets), in rejected points at the detector's and range extension's edges (17 to
28 % of all points in detector, red_range, red_handback, each costing its iterations), in
operating points that fail before they converge (the detector's seeds at tt: 60 % of that deck),
in Newton iterations that do not converge at a growing step (pump_unit at ff: 14.7 a point), and
in the detailed router (flow: 77 % of its CPU; the router's pin access repeats global route's).

### Cuts

Kept: bias_mc (about 10.9 CPU minutes less over its three corners) and the flow (0.1). Tried and
not kept, because figures moved or a corner failed: the detector's operating point, the
detector's main step, pump_unit's method (below).

Each compared with the bench at 21c91f0 at every corner it changes, every printed figure; runs
`signoff sim signoff/kavlin.toml BENCH --corner C` as above.

**bias_mc: a largest step of 80 ps and a run of 300 ns** (commits 32e70d2, 6c972df). The deck's
`tran 50p 400n uic` gave no largest step, so ngspice bounded the step by the 50 ps print step:
every run was 8000 points set by that bound alone, in a circuit with no clock that is static
after its start. The step is now TREF/50 (50 points a reference period, the windows' and start
times' unit), and the run ends at 300 ns: the two averaging windows (200 to 240 and 260 to 300 ns)
start 60 ns (15 periods) after the latest start the checks accept (en at 40 ns plus 25
periods). Before: the benches of 21c91f0; after: those of 6c972df.

| corner | CPU min before / after | accepted points a run | figures that moved (before -> after) |
|---|---|---|---|
| tt | 6.90 / 3.42 | 8031 / 3783 | start_en_periods 6.558 -> 6.557; ioff_na 0.4206 -> 0.4205 |
| ss | 7.13 / 3.20 | 8031 / 3784 | start_en_periods 5.361 -> 5.360; settle_pct 0 -> 0.0001853 |
| ff | 7.18 / 3.62 | 8029 / 3782 | ioff_na 0.2284 -> 0.2282; settle_pct 0 -> 0.000218 |

Every current (ib0..2 nominal, deviations, worst, its seed, min, max, power) and failures are
as before at every corner. The moves are within two counts of the last digit, from the step
(start times and the off current are read between time points) and from the earlier windows
(settle_pct: a run's ib0 differs by 2 ppm between the windows, against the 0.5 % limit).
Newton iterations a point 2.03 to 2.04 before, 2.06 after; no rejected points beyond one a run.
Saved: about
10.9 CPU minutes over the three corners (3.5 / 3.9 / 3.6). Analysis seconds of the 31 runs
418.9 / 431.8 / 443.8 -> 221.3 / 209.0 / 222.5, Newton iterations 508458 / 505863 / 507973 ->
242200 / 241359 / 241842. At 51dec9e (this branch after the bench library's merge) bias_mc at
tt gives the same figures (3.40 CPU min).

**flow: the final report as the make target, without the IR-drop analysis** (commit c4df0ed).
`finish` added the KLayout GDS merge (2.95 CPU s) and the final report ran a static IR-drop
analysis of VDD and VSS; no figure reads either. Before (21c91f0) and after, at tt: every figure
the same (setup_slack_ns 0.3048, hold_slack_ns 0.0213, slow and fast slacks, drc_violations 0,
endpoints 1208, cells 4350, area_um2 535.86, logic_power_mw 0.3033, logic_power_slow_mw 0.195),
and every timing, count, area and power metric of 6_report.json; only the IR-drop metrics and
the GUI's warnings about their image are gone. bench_cpu_min 16.885 -> 15.871: 6.6 s from the
two steps (final report 18.4 -> 14.8 s, no merge), the rest the detailed router's own spread
between runs beside other loads (776 -> 737 s). The router (77 % of the flow) and its repeat of
global route's pin access (81 s, then 83 s inside the router) are the flow's own; any setting
that changes them changes the layout and its figures.

### Tried and not kept

- **pump_unit at ff, ten times tt's cost: explained, not removed.** Run of 21c91f0 at ff: 27911
  accepted and 3782 rejected points, 14.7 Newton iterations a point (tt: 17266, 27, 2.4), 162.7
  analysis s (tt 19.9). 11436 of the points lie in three 40 ns states: dn held at code 160 and
  0.45 V (6153), and dn held and the idle state after it at code 255, 0.45 V (1586, 3697); the
  others take about 290 each. In them nothing moves (every node within 1.5 uV over the state):
  the step doubles from 2.8 to 11.1 ps, the next point at 22 ps fails and the step is cut by 8,
  770 points every 5 ns. A deck of that one state (code 160, up held 20 to 60 ns, dn held 60 to
  100 ns, from the bench's own deck at ff) gives it in 3084 points and 111268 iterations; with
  cp_aux left out, 739 points and 1939 iterations; with cp_main and cp_amp as they are and
  gear's abstol at 1e-12 instead of 1e-13, 739 points; with trap at the deck's tolerances, 741;
  itl4 = 40 and rshunt = 1e15 change nothing. So it is Gear's Newton on the idle second pump's
  clamped stack with the deck's 1e-13 A current tolerance, at -40 C. The whole deck with trap
  (the project's method; the deck has used gear since its first form): ff 162.7 -> 72.9 analysis
  s (19852 accepted, 987 rejected, 7.0 iterations a point), tt 19.9 -> 21.0, ss 17.9 -> 15.3;
  but the rows move beyond their printed digits: second_pump_leak 0.04707 -> 0.04729 nA at ff,
  0.03479 -> 0.03483 at tt, 0.2155 -> 0.2154 at ss; pump_match at ss 2.931 -> 2.932 %. A looser
  abstol would loosen the leak figure's own tolerance (0.1 pA of 47 pA). Not kept: 1.5 CPU
  minutes against two rows moved; the cell is not changed.
- **detector, main deck at 80 ps (50 points a reference period) instead of 20 ps:** 46524 ->
  30943 accepted points, CPU 1.86 -> 1.48 min at tt, but reset_min_ps 14.27 -> 14.26,
  up_skew_ps 0.9659 -> 0.9691, dn_skew_ps 0.3817 -> 0.3814, red_en0_max_mv 18.17 -> 18.07 and
  power_uw 0.9557 -> 0.9561 move: the skews are sub-picosecond figures that the step between
  edges still sets. Not kept.
- **detector, the seeds' operating point by source stepping and the transient operating point
  only** (`optran 0 0 1 100n 10u 0`, skipping the first iteration and gmin stepping, which fail
  at tt): tt 4.99 -> 3.30 CPU min (seeds deck 2.81 -> 1.40), ss 2.85 -> 2.56, with match_ps
  1.312 -> 1.313 (tt) and 1.873 -> 1.876 (ss): source stepping lands some flip-flop of the 30
  copies in another of its states. At ff the run failed: source stepping and then the transient
  operating point failed ("Timestep too small ... initial timepoint: trouble with node xr1.ub"),
  where the default order converges by dynamic gmin stepping (480 iterations). At ss and ff the
  default order converges at once; only tt pays (3584 iterations). Not kept; the deck is as
  before.
- **bias_mc at larger steps** (tt, 400 ns): 200 ps 1.89 CPU min, 400 ps 1.00, 1 ns 0.49; the
  currents stay, but start_en_periods moves 6.558 -> 6.554 / 6.551 / 6.543 and single seeds'
  starts by up to 0.02 / 0.08 periods, ioff_na 0.4206 -> 0.4201 / 0.4196 / 0.4175. The kept
  step is 80 ps (Cuts).

### Planted faults

The sign-off reruns a fault's row bench at every corner of the row. For each planted fault,
the benches that could catch it and their CPU at tt (table above):

| fault | row (named by) | bench now | shorter bench that catches it? |
|---|---|---|---|
| red_up2_dn2_swapped | range_extension_slips (second review, case 3) | red_range, 1.95 CPU min | none: every bench with red and the pumps is longer (red_handback 3.15, red_step, detector 4.99); en_hold's detector is disabled (k never enters); pump_unit has no red |
| red_up2_held_high | range_extension_checks (RV-14: "aimed at a short bench"; its row second_pump_idle is the loop bench's) | red_range, 1.95 | none: en_hold (1.0 to 1.3 CPU min) does not catch it. Run with the patch applied to a clone of 21c91f0, `signoff sim ... en_hold --corner tt`: open_loop_hold 0.3305 mV, met (4.6547e-05 mV without the fault, same command); its up2_mean_v reads 0.7 V, a figure no row judges |
| fault_lockdet_rising | logic_bench (DR-9) | logic, 0.57 | none: the logic's only RTL bench; no corners, one rerun |
| fault_skip_trim | logic_bench (DR-1) | logic, 0.57 | none, as above |

No fault was moved. The two red faults cost six red_range runs (about 10 CPU minutes in the CI
run); the cheapest cut of them is red_range's own cost (Open, below).

### Open

- The detector's seeds deck at tt: 1.7 CPU minutes of operating point that fails through the
  first iteration, both gmin steppings and source stepping before the transient operating point
  converges (ss and ff converge at once by dynamic gmin stepping). A start that converges at
  every corner (the supplies ramped from 0 V with uic, as bias_mc and pump_unit start) is not
  tried: it changes the state the copies start from, and match_ps must then be compared at
  every corner.
- pump_unit at ff (2.7 CPU minutes against 0.33 at tt): the cause is found (Tried, above); a
  removal that moves no figure is not.
- Rejected points at the detector's and the range extension's edges: 17 to 28 % of all points
  in detector, red_range and red_handback (and, through red_range, in the two red faults' six
  reruns). In red_range's red_en = 0 deck at tt, rerun by hand with its time points written
  out, no step is an eighth of the one before (ngspice's cut after a failed Newton iteration):
  they are truncation-error rejections at the edges (chgtol 1e-18; median step 1.6 ps). A
  setting that changes them changes the truncation control, and every figure must then be
  compared; not tried.
- The divider's 1.2 GHz run takes 278 points an input cycle (42420 points, 1.08 of its 2.09
  CPU minutes) at the 3 ps bound that the stall on the flip-flops' stack nodes sets; the stall
  itself is the cost.
- duty: 10 of 31 seeds need a second run at tt (0.54 CPU min of probes); a first vctrl that
  allows for a seed's shift would need the shift before the run.
- The flow: 77 % is the detailed router (two iterations of 226 and 228 s to go from 895 to 74
  violations) and its own pin access, which repeats global route's; neither can change without
  changing the layout.
- Measured only at tt (and bias_mc, detector and pump_unit at every corner): the other benches'
  ss and ff costs are CI's.
