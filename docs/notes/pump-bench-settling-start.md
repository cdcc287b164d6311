# pump bench: the loop run's start excited its slow pole (settling cycles and CPU)

**What cost.** The pump bench's loop runs settled in 32 to 56 cycles where the settling test
needs 16 (note on the pump bench's CPU, 'Tried on 2026-12-24'): the divider-minus-reference
error dipped by 0.3 to 0.5 ps in the first 16 cycles and came back with a tail of about 22
to 32 cycles (R1 C1 = 127 ns), and the window that the test then accepted still carried up to
0.1 ps of that tail. Before the fix, at commit 2910712 (`KAVLIN_DEV_DIR=/tmp/hA/base_C
KAVLIN_PUMP_SEEDS=1,2,3,11 KAVLIN_PUMP_JOBS=3 python3 benches/pump.py --corner C`, nominal
run and seeds 1, 2, 3, 11): S = 32, 16, 32, 32, 96 at tt; 48, 48, 48, 48, 72 at ss; 16, 32,
56, 40, 96 at ff (nominal first).

**What relaxed with the tail.** The nominal tt loop run's deck (of the run before the fix) run
for 64 cycles with `ngspice -b` and 25 more nodes written
(every 8-cycle sample just before the rising reference edge: vctrl, C1's node n1, dump,
cp_main's vbnc, vbpc, pu, pd, x, o1, tl, cp_amp's g, gz, a1, b1, tn, tp, the bias, ib0 to ib2,
the preset's c, m, fb) showed no amplifier, servo or bias node moving after cycle 2 by more
than 1 uV; what moved were n1 (the slow mode) and the phase, and the preset's step network.
Three causes, each measured:

1. **The disabled preset's step network started off its own equilibrium.** Its .ic put m at
   v0 - 0.5 mV and fb at v0 - 1 mV. They are joined by Rstep (56 kOhm) and fb is coupled to
   vctrl by Cff (0.5 pF): over about 10 cycles after the release fb rose 140 uV and m fell
   to meet it, and Cff carried that charge onto vctrl. In the open run (vctrl ideal) it
   showed in the measured charge a cycle: -3.30e-17 C in cycle 2, -2.81e-17 in cycle 3,
   falling to -1.91e-17 C by cycles 12 to 15 (the bench's open deck of the nominal tt seed
   run for 16 cycles with a measure a cycle, `ngspice -b`); the start (q over cycles 2 and 3
   / Iup) was 0.40 to 0.44 ps short of the lock at tt for seeds 0, 2, 3 (this and cause 2). With m and fb both at
   v0 - 0.5 mV (c stays at v0: three equal values stop the operating point at ff) the open
   run's charge is -1.93e-17 C from cycle 2 to 15 within 1 %.
2. **The charge a cycle does not change with e by Iup.** Open runs of the nominal tt seed at
   e = 0, -0.36 and -0.48 ps: q = -1.92e-17, -0.08e-17 and +0.67e-17 C, a slope of 54 uA
   against Iup(v0) = 39.7 uA, so q / Iup placed the start at -0.48 ps against the locked
   -0.36 ps. A second open run at e1 = q / Iup and the secant through the two charges
   place it at -0.36 ps (seed 0), +0.90 (seed 1, locked +0.899), -0.01 (seed 2, -0.007),
   -0.38 (seed 3, -0.373). While measuring this, ngspice's `meas tran ... integ i(Vmeas)`
   read 5.37e-17 C for a cycle whose written points give 6.8e-18 C (trapezoid over the same
   points; the current alternates by 0.35 uA between the 200 ps steps before the
   breakpoint of a falling reference edge): the script now integrates the written current
   (qwave.txt) itself and the measure is only printed.
3. **C1 started above v0 at ss.** The hold source was v0 plus the dc run's static leak
   (cp_aux and preset) times the hold resistance; in the loop's operating point the idle
   cp_main and cp_amp draw more (6.56 nA held against 5.73 nA at ss, nominal), so vctrl
   and n1 started 7.8 uV above v0 and the loop took that charge back through its slow pole
   (the error dipped 0.25 ps at ss although the start was within 0.07 ps of the lock). The
   hold source is now v0 plus the open run's operating-point current (the same circuit, en
   = 0, vctrl ideal at v0; its first written point) times the hold resistance; a power-up
   open run keeps the dc leak.

**Fix** (benches/pump.py, pump_open.sp, pump_loop.sp): the three above. The definition is
unchanged: the same seeds, window, settling test and its limits, attempts and retries; the
start only places the run. Each seed costs one more open run (4 cycles, 4 to 6 CPU s).

**Measured** (the same command, at commit 98dc769, that is this fix without the shorter run
end below; per seed: S, accepted time points and Newton iterations of the loop run as ngspice
counts them, spe, spur. The sums compare ngspice's counts, not CPU seconds: the shared
machine's CPU per accepted point moved between 4.4 and 6.7 ms during these runs, so the
seconds of the last column are not comparable between runs; the second open run adds 4 to
7 CPU s a seed, about 5 % of a loop run):

| corner | seed | S before → after | accepted points | Newton iterations | spe, ps | spur, dBc |
|---|---|---|---|---|---|---|
| tt | 0 | 32 → 16 | 19938 → 16701 | 73159 → 61493 | -0.340 → -0.343 | -97.0 → -97.3 |
| tt | 1 | 16 → 16 | 16949 → 16959 | 64177 → 64292 | +0.899 → +0.905 | -97.7 → -97.4 |
| tt | 2 | 32 → 16 | 20068 → 16810 | 75656 → 63473 | +0.007 → +0.002 | -97.2 → -97.4 |
| tt | 3 | 32 → 16 | 19890 → 16681 | 73154 → 61378 | -0.351 → -0.361 | -96.7 → -97.0 |
| tt | 11 | 96 (not settled) → 96 (not settled) | 31748 → 31696 | 116245 → 115943 | -4.711 → -4.716 | -97.5 → -97.6 |
| tt | sum | | 108593 → 98847 (-9.0 %) | 402391 → 366579 (-8.9 %) | CPU s a seed's runs 577 → 671 | |
| ss | 0 | 48 → 16 | 20517 → 14742 | 72058 → 51838 | -0.302 → -0.242 | -97.8 → -98.9 |
| ss | 1 | 48 → 16 | 20652 → 15124 | 75281 → 54564 | +1.332 → +1.411 | -96.7 → -98.2 |
| ss | 2 | 48 → 16 | 20596 → 14927 | 74395 → 54104 | -0.041 → +0.024 | -94.4 → -95.3 |
| ss | 3 | 48 → 16 | 20298 → 14648 | 72948 → 52084 | -0.124 → -0.033 | -96.8 → -98.3 |
| ss | 11 | 72 → 16 | 24830 → 14798 | 87656 → 52119 | -4.265 → -4.195 | -103.6 → -105.4 |
| ss | sum | | 106893 → 74239 (-30.5 %) | 382338 → 264709 (-30.8 %) | CPU s a seed's runs 562 → 475 | |
| ff | 0 | 16 → 16 | 17744 → 17778 | 69216 → 69645 | -0.488 → -0.486 | -97.6 → -97.7 |
| ff | 1 | 32 → 24 | 21795 → 20021 | 84476 → 77583 | +0.409 → +0.407 | -98.1 → -98.2 |
| ff | 2 | 56 → 16 | 26898 → 18356 | 105654 → 72653 | -0.198 → -0.200 | -97.6 → -97.8 |
| ff | 3 | 40 → 16 | 22626 → 17473 | 86900 → 66387 | -0.472 → -0.491 | -96.7 → -97.3 |
| ff | 11 | 96 (not settled) → 96 (not settled) | 35430 → 35444 | 136932 → 136978 | -5.215 → -5.264 | -97.3 → -97.8 |
| ff | sum | | 124493 → 109072 (-12.4 %) | 483178 → 423246 (-12.4 %) | CPU s a seed's runs 827 → 814 | |

The settled windows move the figures by what the old windows still carried of the tail:
at ss the errors by +0.06 to +0.09 ps and the spur by -0.9 to -1.8 dB (the old windows'
drift 0.057 to 0.099 ps, now 0.007 to 0.028 ps: a drifting vctrl leaks into the fref
component of a 64-cycle window), at tt and ff by 0.02 ps or less and 0.6 dB or less (the unsettled seed 11 by 0.05 ps at ff).

**The run's end.** A loop run went on 2.5 periods after the reference edge of the window's
last cycle; the window (the spur's, from the falling edge before its first cycle) ends half a
period after that edge. The run now ends a quarter period after the window (81 periods for a
run settled at 16, was 82.75): at tt (`KAVLIN_PUMP_SEEDS=1 KAVLIN_PUMP_JOBS=1`, this commit)
seeds 0 and 1 print the same figures to the last digit as the 98dc769 run, with 16 373 and
16 623 accepted points against 16 701 and 16 959 (-2 %).

**What the sample says about a corner.** Seeds that settled late before now settle at 16:
at ss all five and the nominal run (points -30.5 %); at tt the three runs that needed 32 cycles
(-16 % of their points each; -12.6 % over the four settled runs), at ff the three that needed
32 to 56 (-17.3 % over the four settled runs). Seed 11 at tt and ff does
not pass the test in 96 cycles before or after (its error swings by 1.3 ps at ff: its offsets'
matter, not the start) and costs two normal seeds whatever the start. How much a whole corner
saves depends on how many of its 31 runs settled late: the clean-clone run at ss in the note
on the pump bench's CPU averaged about 120 periods a run against 81 to 83 now for a run that
settles at 16. A whole corner was not run here.

**Not done or did not help.** At ff one seed of the five (seed 1) starts from power-up after
three failed operating points, before and after; the failed operating points cost a few CPU
seconds and the start that works differs by seed, so no per-corner start was set. Seed 11's
open runs give a slope of 12.6 uA (ff) and 19.7 uA (tt) against Iup 47.3 and 43.6 uA: the
bench keeps q / Iup there and says so in the log. Starting the preset's c, m and fb all at v0
was tried before (note on the pump bench's CPU) and stops the operating point at ff; c stays
apart from m and fb.
