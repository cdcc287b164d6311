# The sign-off's cost

## The pump bench

**Runs measured.** At HEAD 21c91f0, through the sign-off with three ngspice processes at nice 19
(`KAVLIN_PUMP_JOBS=3 signoff sim signoff/kavlin.toml pump --corner C`, 2026-12-25):
- tt: the whole bench, nominal run and seeds 1 to 30, 14:28 to 14:59.
- ss and ff: the nominal run and seeds 1 to 5 only (`KAVLIN_PUMP_SEEDS=1,2,3,4,5`, two processes);
  a whole run of each did not fit beside the other work here.

Every figure the tt run printed equals the clean-clone run of 31221db to the last digit, and so
does spe_nominal_ps at ss and ff. The machine carried three other helpers' runs, a load of 9 to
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

**The cut** (item 2, commits on cut-pump; figures before and after each whole run below):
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

