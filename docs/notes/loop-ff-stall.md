# loop: the whole core at ff stalls at the divider's edges, not in the bias cell (sixth attempt: BSIM-CMG with Newton-iteration limiting runs it at 5 ps)

**What failed.** Loop bench at ff (-40 C), whole transistor core, default tolerances, gear at
5 ps: "Timestep too small" at 0.4275 ns, "trouble with node xcore.xbias.vbn" (or vbp, sb, ib1,
ib0 from one variant to the next). The first build ran ff with chgtol = 1e-16 instead, at 2.7
times the CPU of tt (design review, RV-5).

**Cause, as far as found.** Not the bias cell. Runs of the core's first 3 to 6 ns at ff, one
change each:
- without the start-up pair (Nsu, Nse) or without the bleeds: the same stall at the same time;
- the bias cell as its stand-in: the same stall at the same time, reported at ib0;
- the prescaler and divider as their stand-ins, every other block transistors: runs through;
- at the stall every node is still moving smoothly except the prescaler's (modout falling
  0.76 V to 0.24 V within the last 5 ps step); with a 4 ps cap the stall moves to 1.32 ns at a
  divider edge (cell 3's flip-flops), with 3.5 ps to 14.9 ns.
The node that ngspice names is the first one of the matrix that fails to converge, and the bias
cell is the core's first instance, so the name points at no cause. The step is cut to 6e-24 s
and Newton still does not converge, so it is not a dynamic effect of the step. This is the
divider's own stall (the note on the divider's time-step stall: TSPC first stages with two
devices off in a series stack, at -40 C with almost no leakage), met inside the core. Tried
without effect at 5 ps: itl4 = 50 and 200, reltol = 1e-4, abstol = 1e-10 with vntol = 1e-5,
gmin = 1e-10, rshunt = 1e8, trtol = 1, the Sparse 1.3 solver instead of KLU, trap instead of
gear, chgtol = 5e-16; the bank's floating plates started at vdd by .ic stalled earlier.

**Fix: not found in this build.** A step cap is no way round it: 3 ps (the divider bench's cap
at ff) ran the first 6 ns at 31 CPU seconds (against 57 with chgtol = 1e-16 at 5 ps and 17 at
tt, 5 ps), but the loop bench's second phase run at ff stalled with it at 1.5 ns ("trouble with
node xcore.ib1"). The loop bench keeps chgtol = 1e-16 at ff, with which the whole run goes
through, at about 2.7 times tt's CPU (design review RV-5 stays open). The real fix is in the
prescaler and divider: first stages with no series stack that can float at -40 C.

**Second attempt (this build, RV-5), not fixed.** Scratch runs of the divider bench's 4 GHz deck
(prescaler and divider, gear, 20 ns), one change each; commit f75251d's cells:
- prescaler alone at ff, 5 ps: stalls at 127.5 ps, as the pair does; the driver inverters alone
  run. At the stall flip-flop A's dynamic node a_x is at -55 mV and its second stage's a_t
  crosses 0 V beside an on device whose source and bulk sit at vss.
- 1 GOhm bleeds on every stack node of both cells (to the opposite rail), or on every local
  net: the same stall at the same time. RVT devices swapped for LVT (more leakage): stalls at
  117.5 ps. The same deck at 25 C: stalls at 382.5 ps. So it is neither the floating stack nor
  the low leakage at -40 C of the first note.
- the prescaler's wire load raised from 0.15 fF to 1 fF on every local net, or to 0.5 fF, or
  1 fF on a_p1 or a_p2 alone (the NOR pull-up's stack): the prescaler alone runs 20 ns; 0.3 fF
  on every net stalls at 382.5 ps. The divider alone (clocked at 4 GHz) stalls at 632.5 ps,
  and still at 647.5 ps with 1 fF on every local net; the pair with 1 fF on every net of both
  stalls at 5.2 ns.
- options on the pair at ff, 5 ps: reltol = 1e-4 runs (12.1 CPU s for 20 ns), chgtol = 1e-16
  runs (22.1 s), a 3 ps cap at default tolerances runs (11.6 s); gmin = 1e-15, abstol = 1e-14,
  itl4 = 100 and maxord = 1 stall. The whole core at ff with reltol = 1e-4 still stalls, at
  0.72 ns ("trouble with node xcore.xbias.vbn").
- the pair at tt under gear at 5 ps also stalls (10.4 ns): the whole core at tt runs at 5 ps
  because its clkout edges differ, not because the cells are clear of the stall. The whole
  core at tt stalls at 6, 7 and 10 ps (the note on the loop bench's CPU).
The stall follows the sharpness of an edge against the step and the Newton tolerance, not a
node that floats. No cell change was found that removes it in the time; the cells are
unchanged, and the loop bench keeps chgtol = 1e-16 at ff. Design review RV-5 stays open: what
is left to try is a cell whose internal nodes see slower edges (the prescaler's modout edge
falls 0.5 V within one 5 ps step at the stall), checked first on the prescaler-alone deck,
which stalls within a second of CPU.

**Third attempt (RV-5): the pair runs on its own deck, the whole core at ff still stalls.** Scratch
runs, gear, default tolerances, one change each, at most two ngspice runs at a time; the pair
deck is the divider bench's 4 GHz deck under gear at N = 16 (prescaler alone: modin from a
pulse), the first build's cells those of 8cda82e.
- A replacement prescaler first, as the previous attempt proposed: each flip-flop's logic moved
  out of the clocked stack into a static NAND2 (A' = NAND(out, NOT B), B' = NAND(A, modin)) in
  front of a plain TSPC flip-flop whose first stage is a clocked inverter (no stack with two
  devices off). Prescaler alone at ff: stalls at 127.5 ps with a 5 ps cap and at 215.6 ps with
  10 ps, as the first build does (127.5 ps). Not kept: the latch style is not the cause.
- A chain of eight static inverters (no clocked or floating node), driven by an ideal 4 GHz
  pulse or sine, 0.12 fF of wire a stage at ff, 100 ns, stalls the same way ("Timestep too
  small", the step cut to 6e-24 s, "trouble with node i1"):

  | chain (fins, extra load) | ff, 5 ps | ff, 10 ps | tt, 5 ps | tt, 7 ps | tt, 10 ps |
  |---|---|---|---|---|---|
  | 2, 0.12 fF | stall 1.50 ns (sine: 0.04 ns) | stall 0.12 ns | ran | stall 1.51 ns | stall 0.25 ns |
  | 2, 0.25 fF | ran | stall 0.50 ns | | | |
  | 2, 1 fF | ran | ran | | | |
  | 1, 0.12 fF | ran | stall 0.12 ns | | | |
  | 4, 0.12 fF | stall 0.87 ns | | ran | | |
  | 4, 0.12 fF, chgtol = 1e-16 | ran (20 ns) | | | | |

  The whole core's pattern: tt runs at 5 ps and stalls at 7 and 10 ps (the note on the loop
  bench's CPU), ff stalls at 5 ps, a tighter charge tolerance runs; slower edges (one fin, or
  more load) make it rarer. The deck: `.include` of the corner's model card, its `.temp`,
  `Vdd vdd 0 pwl(0 0 50p VDD)`, `Vck i0 0 pulse(0 VDD 100p 10p 10p 115p 250p)`, stages
  `Np<k> i<k+1> i<k> vdd vdd pmos_rvt l=21n nfin=F`, `Nn<k> i<k+1> i<k> 0 0 nmos_rvt l=21n
  nfin=F`, `C<k> i<k+1> 0 CL` (stage 0 two fins), `.option method=gear`, `.tran CAP 100n 0 CAP
  uic`.
- In the chain the trigger is the kit model's gate-to-channel tunneling current. With a scratch
  copy of the model card with igcmod = 0 (a diagnosis only; the kit is not changed) the chain
  runs the 100 ns at ff with 5, 10 and 20 ps (pulse and sine) and at tt with 10 and 20 ps;
  with igcmod = 0 on the NMOS only it still stalls at 0.12 ns (ff, 10 ps), on the PMOS only at
  52 ns. The PMOS gate current (ff, -40 C; source, drain and bulk at VDD, DC sweep of the gate)
  is 1.5 mA at -4.4 V, 1.6 A at -4.8 V (about a decade per 50 mV) and 14 A at -6 V; 5.9 A at
  -5 V at tt. ngspice applies no voltage limiting to this model, so a Newton iterate that
  overshoots a node a few volts outside the rails at a sharp edge meets amperes of gate
  current and the iteration does not come back (the later tries start from the failed
  iterate: even a 6e-24 s step does not converge, and the node ngspice names is arbitrary). A
  tighter reltol or chgtol only shortens the steps at edges. The prescaler alone and the pair
  still stall at their first edges with igcmod = 0 (127.5 ps; the same iteration counts): a
  second trigger there, a fast falling gate pushing a low node below vss (modout 0.43 V within
  one step, flip-flop A's a_x to -75 mV); an NMOS driven below vss this way has, outside the
  rails, a falling current (0.17 mA at most, at -1.17 V, with its gate at 0): a negative
  conductance for Newton.
- The change made (f270288; kept as the patch one-fin-prescaler-divider.patch in the notes' alternatives folder): every device of both cells one fin (the kit's smallest), which slows
  every internal edge. With two fins left on the two output inverters (pout, div) the pair
  still stalled at 1.40 ns (div falling 0.43 V within one step, the prescaler's b_w pushed to
  -81 mV). With one fin everywhere the pair runs 20 ns (8.4 CPU s) and 200 ns (76.9 CPU s) at
  ff under gear at 5 ps with default tolerances; the first build stalled at 0.13 ns. At 10 ps
  it still stalls, at 0.09 ns. The prescaler alone (f270288) runs 20 ns at 5 ps (2.2 CPU s) and
  stalls at 0.23 ns with 10 ps and 0.67 ns with 20 ps. The divider bench (trap) at ff at 5 ps instead of its 3 ps
  still stalls (7.9 ns at 4 GHz, 17.4 ns at 1.8 GHz), so it keeps 3 ps there.
- The cells still meet the divider bench, `python3 benches/divider.py --corner C --freq F` for
  each of the bench's frequencies (one ngspice run at a time beside a loop run), netlists of
  f270288: no failure at 4.0, 8 and 1.2 GHz at tt, 4.0, 6 and 0.9 GHz at ss, 4.0, 13 and
  1.8 GHz at ff; beyond the bench, 10 GHz at tt, 16 GHz at ff, 7 and 0.6 GHz at ss. Power at
  4.0 GHz, N = 16: 5.8, 5.8, 6.1 uW at tt, ss, ff (first build 9.0, 8.4, 10.1); input
  capacitance 0.475, 0.474, 0.500 fF (0.97, 0.91, 1.07); div high 1.238, 1.230, 1.243 ns.
- The whole core at ff is not fixed by it. `python3 benches/loop.py --corner ff` with the ff
  option at default (the bench's FF_OPTIONS empty, step at ff; not committed): the phase run
  stalls at 4.02 ns (the first build: 0.43 ns), bench_cpu_min = 0.767; the sharpest nodes at
  the stall are the range detector's (red: ddb and md falling 0.33 V within one step). With
  red as its stand-in (KAVLIN_BEHAV=red, a scratch copy of the bench with the ff option
  empty) the phase run passes its 16 ns and the locked run stalls at 24.03 ns in the
  detector-and-pump logic's reset path (pfd: rs1 rising and yu, yd falling 0.2 V within one
  step), 2.9 CPU minutes in. With both red and pfd as stand-ins the phase run stalls at
  2.52 ns ("cause unrecorded"), the largest moves of the last step in the divider's cell 3
  (b3b rising 0.32 V, a3_y and b3_y falling 0.3 V within one step, clocked by o2 from cell 2's
  one-fin inverter): in the core the one-fin divider is not clear of it either, though the
  pair alone ran 200 ns. So the loop bench keeps chgtol = 1e-16 at ff and ff stays out of
  STEP_CORNERS; RV-5 stays open. The one-fin cells remove the pair's own stall
  on the divider bench's deck, move the core's first stall from 0.43 to 4.0 ns and cost less
  power. What is left: slower edges where the core still meets the stall (red, pfd, the
  divider's cell 3), each checked on its own benches (red's matched paths, the pfd's reset
  width), or a simulator set-up that bounds the Newton step; a 900 ns ff run is the test.
- At tt with a larger cap (a scratch copy of the loop bench with STEP_PS changed): with 7 ps
  the phase run (16 ns) now passes (the first build's core stalled at 1.03 ns) but the locked
  run stalls at 35.79 ns, at a reference edge in red (divm rising 0.32 V and ddb falling 0.13 V
  within one step), 2.4 CPU minutes in; with 10 ps the phase run stalls at 2.10 ns. The loop
  bench stays at 5 ps.
- The loop at tt with the one-fin cells, `python3 benches/loop.py --corner tt` (commit f270288,
  cells of f270288, run folder given by KAVLIN_DEV_DIR as a relative path): locked = 1,
  release_offset_ppm 1136, pull_ppm 2.5, pull_in_us 0.11, offset_ps -1.52, offset_spread_ps
  3.39, offset_drift_ps 3.34, freq_error_ppm -17.6, power_mw 0.708, cp2_pulses_locked 0,
  updn_overlap_ps 13.0, f_gear_ghz 3.99976 against f_trap_1ps_ghz 4.03726, step_peak_ps 102,
  step_e_end_ps 1.66; 49.8 CPU minutes beside another run. The model's step then failed to
  start (vvp was handed the relative path of its run folder from inside that folder); the
  bench's last item done again on the same run folder with an absolute path (a scratch copy
  of those lines: the model's parameters measured at tt, its step, the transistor e[k] from
  the run's lock_offsets.csv, the same step_peak_ps and step_e_end_ps): model_peak_ps 99.9,
  step_error_pct 10.2 (limit 20; 9.11 at 55450c5).
- The loop at ss with the one-fin cells, `python3 benches/loop.py --corner ss` (commit d47c861,
  cells of f270288, the same relative run folder): locked = 1, release_offset_ppm 956,
  pull_ppm 552, pull_in_us 0.122, offset_ps -6.57, offset_spread_ps 3.31, offset_drift_ps 2.13,
  freq_error_ppm -19.1, power_mw 0.528, cp2_pulses_locked 0, updn_overlap_ps 18.5,
  step_peak_ps 101.6, step_e_end_ps 2.18; 46.6 CPU minutes beside another run; the model's
  step done again as at tt: model_peak_ps 100.0, step_error_pct 9.66 (8.26 at 55450c5).


**Why the one-fin cells are not merged in this build.** They are kept as a patch
(one-fin-prescaler-divider.patch in the notes' alternatives folder, the cells of f270288). They fix the pair's own stall, but not the core's at ff
(which keeps chgtol = 1e-16, so they save no CPU), and their slower output edge moves the whole
loop's nominal offset at ss from -1.0 ps (clean-clone run of fe86aaf) to -6.6 ps (the run
above): the range-extension detector's delay still depends on the divider's edge rate (design
review RV-4; note on the nominal error), and with it most of the 10 ps static phase error
budget would be gone at ss before any mismatch. They go in together with the detector's
identical input buffers (also kept as a patch there, red-input-buffers.patch), which remove that dependence, with the
loop run at every corner.

**Fourth attempt (RV-5): a simulator set-up, 2.5 ps at default tolerances.** Scratch runs, gear,
one change each, at most two ngspice runs at a time, cells unchanged (the first build's). Decks:
the chain of the third attempt (2 fins, 0.12 fF, pulse, 100 ns at ff), and the loop bench's own
ff decks of this build (band 5 at 5 ps: the locked run's deck stopped at 30 or 100 ns, the two
phase runs' decks at their 16 ns), each with only its `.option` line and its cap changed. CPU is
ngspice's analysis time, per simulated ns.

| set-up | chain, 100 ns | core, locked deck, 30 ns |
|---|---|---|
| 5 ps, chgtol = 1e-16 (the bench until now) | ran, 9.9 s | ran, 7.22 s/ns (15127 points accepted, 7182 rejected) |
| 5 ps, default | stall 1.50 ns | (stalls, first note) |
| 5 ps, newtrunc | stall 1.50 ns | |
| 5 ps, newtrunc, ltereltol = 1e-3, lteabstol = 1e-6 | stall 1.50 ns | |
| 5 ps, newtrunc, ltereltol = 1e-4, lteabstol = 1e-7 | stall 1.50 ns | |
| 5 ps, xmu = 0.3 | stall 1.50 ns | |
| 5 ps, nodedamping | stall 1.50 ns | |
| 5 ps, chgtol = 2e-16 | ran, 8.0 s | stall 2.50 ns |
| 5 ps, chgtol = 3e-16 | ran, 6.5 s | stall 7.51 ns |
| 5 ps, chgtol = 4e-16 | ran, 5.9 s | |
| 5 ps, chgtol = 5e-16 | ran, 5.6 s | (stalls, first note) |
| 5 ps, chgtol = 1e-15 | stall 0.13 ns | |
| 5 ps, maxord = 1, chgtol = 2e-16 | ran, 16.4 s | stopped at 3.9 ns, 30 s/ns |
| 10 ps, chgtol = 1e-16 | | stopped at 12.3 ns, 9.5 s/ns |
| 4 ps, default | stall 1.61 ns | |
| 3 ps, default | ran, 8.7 s | stall 6.52 ns |
| 2.5 ps, default | ran, 10.4 s | ran, 4.81 s/ns (12054 points, 1 rejected) |
| 2 ps, default | | ran, 5.64 s/ns |

`nodedamping` acts only in operating-point iterations, not in a transient (ngspice's Newton
loop); `xmu` only under trap. A charge tolerance between 1e-16 and 1e-15 stalls the core, and not
in order of the tolerance (2e-16 earlier than 3e-16): the stall stays a matter of where a sharp
edge meets a step. With chgtol = 1e-16 a third of the core's time points are rejected by the
truncation error and each costs a Newton solve; a fixed 2.5 ps cap at default tolerances takes
every step at the cap, rejects none and takes fewer points (400 a ns against 504 accepted and
239 rejected). A larger cap with chgtol = 1e-16 costs more, not less (more rejected points).
Further runs at 2.5 ps, default tolerances: the phase run's deck 16 ns, ran, 5.40 s/ns (chgtol =
1e-16 at 5 ps: 7.9); the phase run at the release point's deck 16 ns, ran, 4.94 s/ns (7.1); the
locked run's deck to 100 ns (en at 20 ns, the pumps working from there), ran, 5.52 s/ns
(chgtol = 1e-16 at 5 ps on the same deck: 9.61 s/ns).

The margin is small: 3 ps still stalls the locked deck at 6.5 ns, so 2.5 ps is not a cure of
the cause (the kit model's gate current outside the rails, met by a Newton overshoot), only a
step at which the core's sharpest edges no longer overshoot that far. The gain is the rejected
points, not a looser tolerance: 2.5 ps is also more accurate than 5 ps under gear (the ring's
numerical frequency; design review RV-8), so the band search at ff lands in band 4 (vctrl
0.3815 V, 3.99998 GHz, Kvco 8.90 GHz/V) where it found band 5 at 5 ps (0.3543 V, 9.15 GHz/V).

The change: at ff a 2.5 ps cap (modelrun.FF_STEP_PS, through the loop bench's step_ps, so the
search, the phase runs, the locked run and RV-8's gear run all use it) and no extra option
(FF_OPTIONS empty). The model's block measurements take the same step at every corner
(modelrun.step_ps: the oscillator tables and the reset-pulse run at ff at 2.5 ps, as RV-8 asks);
the acquisition bench takes the loop's step_ps and so runs ff at 2.5 ps too. What a model
measured at 5 ps would have missed: the oscillator alone at ff, band 4, vctrl 15 mV either side
of 0.3815 V (the bench's Kvco decks), gives 3.86518 and 4.13214 GHz at 2.5 ps (Kvco 8.90 GHz/V)
and 3.84326 and 4.10479 GHz at 5 ps (8.72 GHz/V): 2 % less gain.

The whole run with the step at ff, first try (`python3 benches/loop.py --corner ff` with ff in
STEP_CORNERS, 927 ns): its search, both phase runs and the pull-in check passed (band 4,
3.99998 GHz, pull_ppm -109), and the locked run went past the window and the 100 ps step
(about 430 ns) to 796 ns with no stall, at about 4.7 CPU s per simulated ns, when it was stopped
with the session that ran it.

Second try, to its end (`KAVLIN_LOOP_STEP=0 python3 benches/loop.py --corner ff`, which turns the
step on at ff, commit 5474406, at nice 15 beside a sign-off run): locked = 1, release 1042 ppm,
pull_ppm -109.4, pull_in_us 0.074, offset 3.70 ps, spread ±4.21 ps, drift 3.49 ps, -18.8 ppm,
power 1.124 mW, cp2_pulses_locked 0, f_gear_ghz 4.00006 against f_trap_1ps_ghz 4.00916
(gear_vs_trap_pct -0.227, against about -0.9 at 5 ps), step_peak_ps 100.6, model_peak_ps 99.92,
step_error_pct 5.33 (limit 20; the model's blocks measured at 2.5 ps too), 71.4 CPU minutes for
the whole bench (the sign-off's loop/ff took 67.1 with chgtol = 1e-16 and no step). The step
was run by hand only: the sign-off run of this build was already under way with ff out of
STEP_CORNERS, so ff joins it in the next build's sign-off run, and model_match at ff stays on
the pending list until a sign-off run prints it.

In the sign-off run of `.ci/run` on a clean clone of 5474406 the loop at ff ran at the 2.5 ps
cap to the end of its window: locked, offset 3.70 ps, 36.2 CPU minutes (67.1 with chgtol = 1e-16
in the run of 2fffb8b). Not yet at the loop's step: the oscillator searches of the pump and
red_step benches (their own decks, gear at 5 ps), which at ff pick band 5 (Kvco 9.16 GHz/V)
where the loop at 2.5 ps picks band 4; one search shared by every bench is the sign-off-cost
build's item.

**Fifth attempt (RV-5): not fixed; the stall lies in the four logic cells.**
Scratch runs of the loop bench's own locked deck at ff of 21c91f0 (band 4, vctrl held at
0.381919 V, en at 22.48 ns, the first reference edge at 24.48 ns), gear, default tolerances,
`ngspice -b` on a copy with only its cap, its stop time (30 or 100 ns) and the one change named
below; stand-ins put in by the runner's own netlist functions (`kspice.netlist_text` with the
cells named); at most two runs at a time beside other runs on the machine.

| change (cells of 21c91f0) | cap | result | points accepted / rejected |
|---|---|---|---|
| none | 5 ps | "Timestep too small" at 0.2775 ns, during the power-up (ngspice names xcore.xbias.vbn); div rising 0.32, 0.47, 0.62 V over the last three points | 72 / 15 |
| itl4 = 4, 5, 6 or 7 | 5 ps | the same stall at 0.2775 ns with the same counts (72 / 15, 1414 iterations at the last time point): the tries do not end at the iteration limit | 72 / 15 |
| supply ramp 1 ns instead of 200 ps | 5 ps | stall at 1.2825 ns, just after the ramp; clkout rising 0.66 to 0.72 V in the last step | 273 / 15 |
| none | 4 ps | stall at 3.01 ns (xcore.xbias.sb) | 769 / 15 |
| prescaler and divider as stand-ins | 5 ps | stall at 24.376 ns ("cause unrecorded"), at the stand-in divider's first edge after en, into red and the pfd | 6727 / 1094 |
| prescaler, divider, red and pfd as stand-ins (466 instances) | 5 ps | ran 100 ns, 435 s of analysis (the rejected points are the stand-ins' breakpoints) | 27967 / 4312 |

- With the four logic cells as stand-ins, the ring with its banks, d2s, both pumps, the
  amplifier, the bias, the preset and the filter run the locked deck's first 100 ns at ff at
  5 ps with default tolerances: what stalls at 5 ps is in the prescaler and the divider (at the
  power-up, and at 4 ps after it) and in red and the pfd (at the divider's first edge after
  en), as the third and fourth attempts found for the cells of their builds.
- The iteration limit is not the lever: ngspice's transient loop (its public source, the
  transient analysis's handling of a failed Newton iteration) cuts the step by 8 and starts the
  next try from the last iterate, and the OSDI device load takes its terminal voltages from that
  vector with no prediction from accepted points; once an iterate has gone far outside the
  rails at a sharp edge, every shorter try starts there (the step reaches 6e-24 s).
- A slower supply ramp moves the first stall from the power-up to the first edges after it;
  4 ps moves it to 3 ns. Neither is a fix.

Not done in this attempt, and what would remove the cause: the four cells with internal edges
that a 5 ps step resolves at ff: the one-fin pair of the third attempt (f270288), which ran the
pair alone 200 ns at ff at 5 ps, no longer applies to the prescaler of 21c91f0, and red and the
pfd need the same with their delay match, reset width and hand-back kept, each cell checked on
its own benches (divider; detector; red_step, red_range, red_handback, en_hold; the pump bench;
the loop at every corner): a build of its own, beyond this attempt's 75 minutes. After this
attempt the loop kept ff at the 2.5 ps cap; the sixth attempt below bounds the Newton iterate
instead. What the 5 ps cap would give: the whole core at 5 ps
costs about 3.2 CPU s a simulated ns beside the other benches (tt, ss in the clean-clone run
of 21c91f0), so the step run at ff (621 ns after the cut of the pre-step window) would take about 2000 s,
within RV-24's 2400 s; at 2.5 ps it takes about twice that (the note on the sign-off's cost,
section on the loop bench).

**Sixth attempt (RV-5): BSIM-CMG with Newton-iteration limiting; the core runs at ff at 5 ps.**
The model's equations and parameters are the kit's. The copy compiled here only bounds each
Newton iterate of a device's terminal voltages, as ngspice does for its built-in models
(DEVfetlim, DEVpnjlim in bsim4ld.c and the other MOSFET loads); an OSDI model gets that only
where it asks for it with Verilog-A's `$limit`, and the kit's source does not ask. The patch
(`spice/models/bsimcmg-limit.patch`, applied to a copy of `$PDK_ROOT/asap7/bsimcmg/` and
compiled by OpenVAF into `build/osdi/` by `kspice.limited_osdi`, `make osdi`) limits, in the
device's own polarity, vgs and vgd with fetlim against the model's work-function difference
deltaPhi (the fixed part of its threshold), and the source and drain junctions with pnjlim
(the model's emission voltage NJ·Vt and its junction saturation current); vds follows as
vgs − vgd. DEVlimvds is not used: OpenVAF accepts `$limit` only under a condition that is
constant (a parameter), so the choice of frame by the sign of vds that ngspice makes cannot be
made, and limvds on a reversed vds does not leave a negative vds where it is. At a converged
point every limited value equals its probe.

Runs (scratch folders, `ngspice -b`, at most three of this attempt's processes at a time
beside other runs on the machine; the kit's binary, the kit's source compiled here unpatched
("plain"), and the patched copy ("limited") on the same decks):

- Equivalence of the kit's source compiled here with the kit's binary: DC sweeps of one
  nmos_rvt and one pmos_rvt (2 fins, l = 21 nm; the gate from −1.5 to 2.0 V with the drain at
  VDD, the drain from −1.0 to 1.5 V with the gate on) at tt and ff: Id and the gate current
  agree to 1.4e-14 relative (double rounding). The eight-inverter chain of the third attempt at
  ff at 2.5 ps, 100 ns: the same crossing times of the last stage (rises 2, 20, 100, 200 and 390,
  to meas's 7 digits) and supply current, 125432 and 125450 Newton iterations. The oscillator
  alone (the loop bench's search deck, `osc.Fixed`): 4.00059 GHz at tt (band 11, 0.3617 V) and
  4.00027 GHz at ff (band 4, 0.3815 V, 2.5 ps) with all three binaries.
- Equivalence of the limited copy with the plain one: the DC sweeps at default tolerances differ
  by at most 2.3e-4 of Id where it is above 1 nA (the nmos drain sweep, 3.7e-8 A; reltol is
  1e-3) and by at most 0.23 pA of Id and 0.12 pA of the gate current below 1 nA (abstol is
  1 pA); with reltol
  = 1e-7, abstol = 1e-18, vntol = 1e-12 in both, by at most 1.9e-9 relative, except one point
  of the pmos drain sweep at ff (drain at −0.98 V, 84 pA) where the sweep's value of both
  binaries lies 1.6 % from their own operating point there, and the two operating points agree
  to 15 digits. The chain at ff at 2.5 ps: the same crossing times and current, 124330 Newton
  iterations (against 125450). The oscillator alone: the same frequencies to 6 digits at tt and
  ff (above).
- The chain at ff at 5 ps, 100 ns: the kit's binary stalls at 1.5025 ns (387 points accepted,
  14 rejected); the limited copy runs the 100 ns, 24815 points accepted, none rejected, 3.17
  Newton iterations a point, 6.8 s.
- The cost of limiting itself: the chain at 2.5 ps run alone, twice each: device load time per
  Newton iteration 66 to 68 us with the kit's binary, 60 with the plain one, 77 to 81 with the
  limited copy (1.18 to 1.3 times); without the junctions' pnjlim 74 us. OpenVAF's limited model
  computes the correction of its residual for every limited voltage on every iteration.
- The loop bench's own locked deck at ff (`python3 benches/loop.py --corner ff` in a scratch
  folder at 274c297's circuits, stopped when the deck was written: band 4, vctrl 0.38192 V, en at
  22.48 ns), a copy with its cap and its end (100 ns) changed, the three runs side by side:

  | binary, cap | result (first 100 ns) | accepted / rejected | Newton iterations a point | analysis s | s a simulated ns |
  |---|---|---|---|---|---|
  | kit, 5 ps | stall at 0.2775 ns (xcore.xbias.vbn) | 72 / 15 | | | |
  | kit, 2.5 ps | ran; pull_ppm −80.3 | 40258 / 2 | 3.66 | 725.2 | 7.25 |
  | limited, 5 ps | ran; pull_ppm +1546 | 20259 / 2 | 4.33 | 562.0 | 5.62 |

  The limited copy at 5 ps costs 0.775 of the kit at 2.5 ps: half the points, 1.18 times the
  iterations a point, about 1.3 times the CPU an iteration. (The pull-in figure differs because
  this deck's vctrl was searched at 2.5 ps: at 5 ps gear's ring runs slower, the band search
  picks band 5 at 0.3543 V, RV-8, so this deck is released farther from lock.)
  The two phase runs of the whole bench (16 ns each): kit at 2.5 ps 87.2 and 84.0 s (6418 points,
  3.67 iterations a point); limited at 5 ps 75.4 and 71.1 s (3218 points, 4.30 a point): 0.86.
- The same locked deck's first 100 ns with the limited copy at 2.5 ps against the kit's binary at
  2.5 ps: pull_ppm −80.3061 in both, 40258 points accepted and 2 rejected in both, 147281 Newton
  iterations against 147311; over the written waveform (40257 points) the divider's 26 rising
  edges agree within 0.73 fs, vctrl within 3.8 nV, every written node within 26 uV (the
  simulator's tolerance: reltol 1e-3 of the node's swing).
- The model's block measurements and the model bench at ff (`signoff sim signoff/kavlin.toml
  model --corner ff`): on 274c297 with the kit's binary at 2.5 ps: settle_us 0.87, bw 4.928 to
  5.162 MHz, pm 55.86 deg, trim_error_pct 3.75 (3.143 and 3.314 with R and C skewed), reset_ps
  10.79, 6.48 CPU minutes; on af75492 with the limited copy at 5 ps: settle_us 0.49, bw 4.942 to
  5.151 MHz, pm 55.89 deg, trim_error_pct 3.507 (−0.243 and −0.077 skewed), reset_ps 10.79, 5.60
  CPU minutes. Every row met in both. The moves are the oscillator's tables measured at the
  loop's new cap (gear's gain at 5 ps, RV-8), the figures the loop at ff is now compared with.
- The whole loop bench at ff with the limited copy and modelrun.FF_STEP_PS = 5
  (`KAVLIN_DEV_DIR=<scratch> python3 benches/loop.py --corner ff`, the tree of ff84d40, beside the
  other runs on the machine on a fully loaded machine): search band 5 at 0.3543 V (9.15 GHz/V, as the
  kit's binary found at 5 ps in the fourth attempt), both phase runs, the locked run to its end
  and the step run to its end, no stall, no retry. Locked run: 427 ns, 86640 points accepted, 2
  rejected, 4.34 Newton iterations a point, 1695 s of analysis (3.97 s a simulated ns), run CPU
  1559.5 s. Step run: 655 ns, 132906 accepted, 2 rejected, 4.34 a point, 2570 s of analysis
  (3.92 s a ns), run CPU 2415.4 s (40.3 minutes). The bench: bench_cpu_min 71.06, 2733 s of wall
  time. Figures: locked = 1, release 1014 ppm, pull_ppm −128.7, pull_in_us 0.002, offset_ps
  1.706, spread 0.238, drift 0.239, freq_error_ppm −0.33, power_mw 1.059, cp2_pulses_locked 0,
  f_gear_ghz 3.99996 against f_trap_1ps_ghz 4.03390 (gear_vs_trap_pct −0.841), step_peak_ps
  100.2, model_peak_ps 99.92 (the model's blocks measured at ff at 5 ps with the limited copy),
  step_error_pct 12.42 (limit 20).
- Figures that move at ff against the clean-clone run of 31221db (the kit's binary at 2.5 ps; the
  same circuits): offset_ps 3.627 to 1.706, power_mw 1.116 to 1.059, model_match
  (step_error_pct) 4.49 to 12.42 %, band 4 to 5, gear_vs_trap_pct about −0.23 to −0.84. The cause
  is the cap, not the limiting (the equivalence runs above, and the locked deck's first 100 ns
  with the limited copy at 2.5 ps against the kit's at 2.5 ps, below): at 5 ps gear runs the ring
  0.84 % slow (RV-8), the search lands in band 5, and step_error_pct comes to what tt and ss give
  at their 5 ps (9.79 and 10.5 % in that run).
- CPU: the step run 2415 s of CPU against 3547 s of analysis with the kit's binary at 2.5 ps in
  the clean-clone run of 31221db (0.68; the two machines' loads differ), loop/ff 71.1 CPU minutes
  against 101.6 there. The step run is still about RV-24's 40 minutes for a single run (2415 s of
  run CPU, 2570 s of analysis, on a loaded machine): the cap halves the points, but the limited
  copy takes 1.18 times the iterations a point and 1.2 to 1.3 times the CPU an iteration, so the
  core at ff costs about 0.7 to 0.8 of the 2.5 ps run, not half.
- red_step at ff (`signoff sim signoff/kavlin.toml red_step --corner ff`, KAVLIN_SERIAL=1): on
  274c297 with the kit's binary (its search at 2.5 ps): slips 0 on, 1 off, band 4 at 0.3815 V,
  8.899 GHz/V, err_peak_pi 2.779, final_err_ps 24.4, 5.76 CPU minutes; on af75492 with the
  limited copy (its search at 5 ps): slips 0 on, 1 off, band 5 at 0.3543 V, 9.15 GHz/V,
  err_peak_pi 2.77, final_err_ps 19.98, 5.64 CPU minutes. Both rows met; the figures move with
  the search's band (the cap), as the loop's.
- Which runs load the limited copy. One binary for every bench was measured first (the cheap
  benches with `signoff sim signoff/kavlin.toml X --corner C`, KAVLIN_OSDI=kit and =limited,
  commits be6098a to af75492, one process at a time): the figures stay within the simulator's
  tolerance (preset: leak_na 0.6212 to 0.6201 at tt, the rest the same at tt and ff; vco: the
  same to four digits at tt and ff except step_max_pct 7.523 to 7.531 at ff; detector:
  match_ps 1.312 to 1.311 and dn_skew_ps 0.382 to 0.390 at tt, match_ps 0.9998 to 0.9994 and
  dn_skew_ps 1.044 to 1.036 at ff, the rest within 0.01 ps; red_range: range_err_max_pct 2.514
  to 2.523 at tt, 2.318 to 2.314 at ff), but every bench costs more: bench_cpu_min preset 0.88 to
  1.13 (tt) and 0.86 to 0.98 (ff), detector 4.86 to 5.81 and 3.20 to 3.65, red_range 1.68 to
  2.14 and 2.07 to 2.62 (1.14 to 1.28 times). So only the runs that need it load it: at ff, the
  benches whose runs take modelrun.FF_STEP_PS (loop, red_step's oscillator search, acquire, and
  the model's block measurements in model, lock_time and docs/startup.py; kspice.LIMITED_AT_FF,
  by the script's name). Every other run, and every run at tt and ss, keeps the kit's binary, so
  no figure there moves; the sign-off's own deck benches (en_hold, pump_unit) load the kit's
  binary through the sign-off, unchanged.

What stays open: RV-5's test compares loop/ff with loop/tt in one run; here loop/ff took 71.1
CPU minutes alone on a loaded machine and loop/tt was not run beside it (61.6 CPU minutes in the
clean-clone run of 31221db, at 2.5 ps for ff then). The step run at ff sits at about 40 CPU
minutes, RV-24's bound for a single run, with no margin; the cut of the loop bench's runs
(another branch) shortens it. model_match at ff moves from 4.49 to 12.42 % with the cap (limit
20). The limited copy costs 1.2 to 1.3 times the CPU of a Newton iteration; limiting fewer
voltages (without the junctions' pnjlim: 74 against 77 to 81 us an iteration on the chain) saves
little. A clean-clone sign-off run with this change has not been made.
