# pump bench: stalls and cost, third attempt

The detector-and-pump bench (rows static_phase_error and reference_spur; design review DR-8,
DR-10, RV-4, RV-7) stopped on some seeds with "Timestep too small" (seed 9 at tt, four seeds at
ff) and cost about 70 CPU minutes a corner against a planned 7 to 10. Two attempts are in the
notes on the pump bench's cost, time step and operating point. This one found two causes of the
stalls, a third that is the circuit's own, and measured where the CPU goes.

## 1. The stalls

**What failed.** Seed 9 at tt stopped in all five attempts of the bench's retry list
(`KAVLIN_PUMP_SEEDS=9 python3 benches/pump.py --corner tt`, commit fe86aaf): at 296.8, 0.9 and
0.29 ns (operating-point starts) and at 144.8 and 156.9 ns (power-up starts), each "trouble
with node div".

**Cause 1: the oscillator's phase after the transient op.** For seed 9 at tt the operating point
needs ngspice's transient op (dynamic and true gmin stepping and source stepping all fail). The
.ic on nx is not applied there, and the phase integrated Kvco (vctrl - v0) over the op's ramp:
the run started with v(nx) = -208 V instead of -0.004 V, a random divider phase (the seed started
up to 180 ps from lock), and with nx's convergence test relative to 208 V (0.2 V, two output
cycles). **Fix:** nx is held at its start by a 1 ohm switch on the same control as vctrl's hold
(released at 0.1 ns; at 2.5 ns in the power-up start). After the fix the op start of seed 9
begins at v(nx) = 0.0014 V, as set.

**Cause 2: no time-step control at the divider's edges.** ngspice does not control the
truncation error of a node a B-source drives: a 3-element deck with a 70 ps Gaussian pulse from a
B-source onto 1 pF, 200 ps largest step, took 64 time points in 10 ns and stepped over the
pulse's peak in one 200 ps step (the same with a current B-source into 1 ohm || 1 pF; a SIN
source's current gives 86). So the divider's tanh edge is resolved only because the breakpoint
pulse (50 ps before each reference edge) restarts the step at 0.1 ps there, and in lock the
divider's edges lie within a few ps of the reference's. A divider edge away from the reference's
(a seed far from lock, the power-up start's swing) is crossed by steps of 15 to 200 ps, and the
step then collapses to 2.5e-22 s. Which Newton iteration fails was not found: on the seed-9 deck
that stalls at 9.2 ns (9 CPU s), itl4 = 100, abstol 1e-10, vntol 1e-5, reltol 2e-3, no wire
capacitor on div, the B-source's time taken from a PWL node, and 1 ohm between the B-source and
div all stalled at the same or a nearby divider edge; gear and xmu = 0.49 ran through that one,
and gear stalled on the 224.8 ns case; xmu = 0.45 stalled. A step guard (a Gaussian B-source
around each predicted divider edge onto 1 pF) left the steps unchanged (the same blindness), and
breakpoints 100 ps before the reference's edges instead of 50 stalled at 81 ns.
**Fix:** a run whose step stalls is repeated from the same start with a 10 ps largest step before
the next attempt of the list: no step then crosses a 31 ps divider edge in one go. It ran the
three seed-9 stalls through (op start at 9.2 ns and 224.8 ns, power-up start at 156.9 ns) at
2.5 to 3 times the points a cycle, in the stalled runs only. The divider's expression and its
31 ps edge, the breakpoints and the first attempt's 200 ps step are unchanged.

**Cause 3 (the circuit): seed 9 at tt does not lock.** Its dc run gives a down current of
1.04 uA against 39.2 uA up at 0.20 V (1.1 to 1.2 uA over 0.20 to 0.50 V) and an amplifier
offset of -27 mV. In the loop the DN pulses widen by about 1.8 ps a cycle (39 to 46 ps over
cycles 38 to 60) while vctrl stays 0.24 mV above v0: the divider's edge runs ahead of the
reference's by 2 ps a cycle (-60 ps at cycle 56) and leaves the breakpoints' reach, where the
stalls came. With the fine-step retry the run continues; the seed fails the settling test or
the lock check (|e| > T/4) and so the bench, as it should: a pump whose down side dies under one
seed's offsets is a cp_main matter for its owner, not the bench's. At ff the same seed's down
current is 16 to 21 nA (up 39.7 uA, amplifier offset -25 to -27 mV); its loop stalled in both
loop runs, ran through with the 10 ps retry, and ended 118 ps from lock and still drifting
(section 4). At ss its down current is there and the seed locks at -4.67 ps.

## 2. Where the CPU goes, and the floor the definition sets

Nominal seed at tt (`KAVLIN_PUMP_SEEDS=1 python3 benches/pump.py --corner tt`, the bench of
commit 0559447 with a 1 ohm then tried between the divider's B-source and div, since removed;
ngspice's `rusage all` in the loop deck, now in the bench's log for every seed):

| | nominal loop run |
|---|---|
| BSIM-CMG instances | 256: red 74, pfd 26, cp_main 51, cp_amp 15, cp_aux 8, bias 13, preset 69 (lpf: 0) |
| circuit equations | 710 (4664 non-zeroes, 677 fill-ins) |
| reference periods simulated | 82.8 (cycle 0, 16 settling, 64 window, 2.5 margin) |
| accepted time points | 17 415, 210 a cycle (4 042 rejected besides) |
| Newton iterations | 63 948: 3.7 an accepted point |
| CPU | 73.0 s: load (device evaluation) 64.7 s, factor 2.9, solve 0.8, truncation 1.8 |
| per accepted point | 4.2 ms; per iteration 1.14 ms, of which load 1.01 ms: 3.9 us per BSIM-CMG instance |

Per cycle the points sit where the devices switch (note on the pump bench's cost): about 90
within 100 ps after the rising reference edge, about 75 around the falling edge, about 10 in the
2.4 ns between.

**Floor.** The definition fixes 31 runs of 64 locked cycles: 31 x 64 x 210 points x 4.2 ms =
29 CPU minutes for the windows alone at tt. The settling test needs at least 16 cycles before the
window (its two 8-cycle means), and each run has cycle 0 and a margin: 82.5 periods a run, 37
CPU minutes; with the dc and open runs (about 10 CPU s a seed) and the oscillator search
(44 s), about 43 CPU minutes a corner if every seed settled in 16 cycles. The 7 to 10 minute plan
would need 4 to 6 times fewer points a cycle or cheaper points at the same figure; nothing
found here gives that.

## 3. What was tried on the cost

Each on the nominal seed at tt, figure before and after (from the same analysis of the written
waves), CPU of the loop run.

- **The settling test inside the run (kept).** The run stops (ngspice `stop when time > t`) at
  the end of the window for S = 16, 24, ..., applies the settling test there with ngspice
  measures of the same divider edges (the first crossing of VDD/2 after r_k - T/2), ends when it
  passes and else resumes (`resume`) to the next S; analyse repeats the test on the written
  waves and places the window as before. Before (whole 98.5-period run: commit fe86aaf with the
  phase hold and the 1 ohm): -0.36292 ps, A 1.9509 uV (-89.705 dBc), 20 799 accepted points,
  79.8 CPU s. After (the same plus the in-run test): -0.36292 ps, 1.9509 uV, 17 415 points,
  73.0 CPU s (the waveform up to the stop is the same to the last digit written). Commit fe86aaf
  itself gave -0.36303 ps, 1.9513 uV. At ss the runs ended after 82.8 periods for 4 seeds and
  90.8 for 15 (section 4). A seed that settles at S = 16 costs 84 % of a whole run; at
  S = 24, 92 %; at 32, the same.
- **Not tried, and why.** Starting each seed from the nominal run's settled filter state: the
  seeds already start with the filter and vctrl at v0 and the divider's phase at the open run's
  prediction; the settling that remains is the phase's, and S cannot go below the test's 16
  cycles. Fewer points around the falling edge: what switches there with the preset disabled is
  the preset's switched capacitor (transmission gates A and B, 16-fin slvt, on ref and its
  inverse), red's ref and div inverters and the pfd's first stage (the TSPC precharge); all of it
  is the circuit the row defines (the disabled preset's switched capacitor is its leak on vctrl),
  and its points come from ngspice's truncation-error control, which the first two attempts found
  moves the figure when loosened (trtol, reltol, chgtol). Model options: 90 % of the CPU is the
  BSIM-CMG evaluation, 3.9 us an instance, which no ngspice option here changes.

- **Proposed, not run here: one loop run with room for 96 settling cycles.** Now that the run
  ends at the first S that passes, the room costs nothing to a seed that settles early. At ss 9
  of the 31 seeds did not pass by S = 32 and paid a second whole run from the last window's mean
  (loop1, 651 CPU s, 11 of the corner's 53 CPU minutes); continued in the same run they would
  have needed 8 to 24 more cycles each (about 2 to 3 minutes in all). The seeds that settle by 32
  keep their figure; those nine would get a window of the same run instead of the rerun's. The
  change (SETTLE = [96]) was written but not run in this session, so it is not committed.

## 4. Runs at the corners

**ss** (`python3 benches/pump.py --corner ss`, commit 0559447, 15:06 to 15:33 UTC, two ngspice
processes): exit 0, failures 0. Band 15, v0 0.3181 V, Kvco 7.231 GHz/V.

| figure | ss |
|---|---|
| spe_worst_ps | 4.672 (seed 9) |
| spe_nominal_ps | +0.050 |
| spe_spread_ps | 1.926 |
| ref_spur_dbc | -88.81 (nominal -92.99) |
| match_worst_pct | 44.88 (at the lock point 21.6) |
| amp_offset_worst_mv | 46.8 |
| leak_worst_na | 9.85 |
| CPU | 52.9 min (search 37 s; loop runs 49.8 min, of which the 9 reruns 10.9) |

Every seed started from the operating point; no step stalled; S = 16 for 4 seeds, 24 for 15,
32 for 12 (loop1's S for the nine reruns). 183 to 194 accepted points a cycle, 3.8 to 5.0 ms a
point. DR-8's terms at seed 9: current mismatch -3.57 ps (+19.5 % of Iup over an 18.3 ps
overlap), static leak +1.09 ps (-9.85 nA), the rest -2.19 ps (amplifier offset -27.3 mV).
The rows pass at ss (10 ps, -35 dBc); the project's own goals do not: the pump's match reaches
45 % over 0.20 to 0.45 V (DR-8 asks 5 %) and the amplifier's offset 47 mV (DR-8: 12 mV).

**ff** (`python3 benches/pump.py --corner ff`, commit a838cc4 (the bench of 0559447 with its
docstring), started 15:33 UTC, two ngspice processes): **not finished.** It was ended at 16:16 UTC, at
the deadline, with the nominal run and seeds 1 to 18 done (19 and 20 running), so it printed
no figures and no CPU summary; 43 minutes of wall time with both processes busy is about 86 CPU
minutes for those 19 runs.

Band 4, v0 0.3785 V, Kvco 8.869 GHz/V. Nominal: -0.357 ps, -90.2 dBc, settled at S = 16 from
the operating point. Over seeds 1 to 18: 13 settled, their worst error -1.26 ps (seed 4) and
worst spur -84.6 dBc; match worst 199.8 % (seed 9; 34.5 % without it), amplifier offset worst
35.8 mV. Five did not settle in 96 cycles, each of which fails the bench:
seed 9 is the dead down current above (-118 ps, still drifting; -69 dBc); seed 11 swings between -8.8 and -5.0 ps with a period
of about 150 reference cycles (its down current is there: 42.8 uA against 49.6 uA up, amplifier
offset -22 mV), seed 12 similarly (settling drift 1.07 ps); seeds 15 and 16 started from
power-up (their operating points failed) and were still swinging at the end (seed 16's first
run ended 159 ps from lock, its second at -26.5 ps, -68 dBc). Three of the nineteen runs
started from power-up, sixteen from the operating point. Steps stalled in seed 9 (both loop
runs, op start) and seeds 15, 16 and 20 (power-up starts); each ran through with the 10 ps
retry, which so works without the 1 ohm the scratch decks had. So at ff the bench now finishes
its runs, and what remains is the loop's own settling from these starts, not the numerics.

**tt**: not run in this session (the ff run took the time left). The nominal seed and seed 1 at
tt ran with the committed bench apart from a 1 ohm then between the divider's B-source and div,
since removed (section 3's figures); seed 9 at tt ran with the retry in the scratch decks only
(section 1).
