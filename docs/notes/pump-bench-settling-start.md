# pump bench: the loop run's start excited its slow pole (settling cycles and CPU)

**What cost.** The pump bench's loop runs settled in 32 to 56 cycles where the settling test
needs 16 (note on the pump bench's CPU, 'Tried on 2026-12-24'): the divider-minus-reference
error dipped by 0.3 to 0.5 ps in the first 16 cycles and came back with a tail of about 22
to 32 cycles (R1 C1 = 127 ns), and the window that the test then accepted still carried up to
0.1 ps of that tail. Before the fix, at commit 2910712 (`KAVLIN_DEV_DIR=/tmp/hA/base_C
KAVLIN_PUMP_SEEDS=1,2,3,11 KAVLIN_PUMP_JOBS=3 python3 benches/pump.py --corner C`, nominal
run and seeds 1, 2, 3, 11): S = 32, 16, 32, 32, 96 at tt; 48, 48, 48, 48, 72 at ss; 16, 32,
56, 40, 96 at ff (nominal first).

**What relaxed with the tail.** A nominal tt loop run's deck with 25 more nodes written
(every 8-cycle sample just before the rising reference edge: vctrl, C1's node n1, dump,
cp_main's vbnc, vbpc, pu, pd, x, o1, tl, cp_amp's g, gz, a1, b1, tn, tp, the bias, ib0 to ib2,
the preset's c, m, fb) showed no amplifier, servo or bias node moving after cycle 2 by more
than 1 uV; what moved were n1 (the slow mode) and the phase, and the preset's step network.
Three causes, each measured:

1. **The disabled preset's step network started off its own equilibrium.** Its .ic put m at
   v0 - 0.5 mV and fb at v0 - 1 mV. They are joined by Rstep (56 kOhm) and fb is coupled to
   vctrl by Cff (0.5 pF): over about 10 cycles after the release fb rose 140 uV and m fell
   to meet it, and Cff carried that charge onto vctrl. In the open run (vctrl ideal) it
   showed in the measured charge a cycle: -3.3e-17 C in cycle 2, -1.9e-17 C from cycle 4 on
   (16-cycle open deck of the nominal tt seed); the start (q over cycles 2 and 3 / Iup) was
   0.35 to 0.45 ps short of the lock at tt for seeds 0, 2, 3. With m and fb both at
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

**Measured** (the same command as above, folders /tmp/hA/a3_tt, a4_ss, a4_ff; per seed: S,
accepted points of the loop run, spe, spur; ngspice's own counts, since the machine's CPU per
point varied by 30 % during the runs):

| corner | seed | S before → after | accepted points | Newton iterations | spe, ps | spur, dBc |
|---|---|---|---|---|---|---|
SEE_TABLE

What did not help or was not done: at ff one seed of the five (seed 1) needs the power-up
start after three failed operating points before and after (a few CPU s each; the start
that works is not the same for every seed at a corner, so no per-corner start was set).
The run's end (2.5 periods after the window's last edge, about 2 % of a run) was left as it
is. Seed 11 at tt still does not pass the test in 96 cycles (its error swings; a cp_main /
cp_amp matter under that seed's offsets, not the start).
