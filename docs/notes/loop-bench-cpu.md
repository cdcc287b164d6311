# loop: where the bench's CPU goes, and what a larger step would need

**What failed.** The loop bench took 57.8 CPU minutes at tt in the sign-off run of a clean clone
of e1e671b, against the 25 minutes the CPU budget gives it (design review, DR-10); at ff it
passed the runner's limit. The locked run alone took 51 CPU minutes (950 ns of the whole core),
the two phase runs 4, the oscillator runs the rest.

**Measured.** The sign-off run's logs, and short runs of the whole core at tt with the loop
closed (the loop bench's deck, en at 10 ns, the reference from 12 ns, 30 ns from the supply
ramp, one run at a time beside one other; scratch runs of commit f75251d's cells). ngspice's
own counts (`rusage all`):

| run | method, step cap | result | CPU s per simulated ns | timepoints per ns | Newton iterations per timepoint | CPU ms per iteration |
|---|---|---|---|---|---|---|
| sign-off, locked, tt (950 ns) | gear, 5 ps | ran | 3.2 | 203 | 4.27 | 3.7 |
| sign-off, locked, ss (448 ns) | gear, 5 ps | ran | 3.2 | 200 | 3.95 | 4.0 |
| sign-off, phase run, ff (22 ns) | gear, 5 ps, chgtol = 1e-16 | ran | 11.4 | 725 (5038 of 15953 rejected) | 3.5 | 4.5 |
| core, tt | gear, 5 ps | ran | 2.59 | 203 | 4.26 | 3.00 |
| core, tt | gear, 5 ps, vntol = 1e-5, abstol = 1e-10 | ran | 2.86 | 203 | 4.20 | 3.35 |
| core, tt | gear, 5 ps, `.save` of the 11 vectors read | ran | 2.80 | 203 | 4.26 | 3.24 |
| core, tt | gear, 6 ps | "Timestep too small" at 11.3 ns | | 65 | | |
| core, tt | gear, 7 ps | "Timestep too small" at 1.03 ns | | | | |
| core, tt | gear, 10 ps | "Timestep too small" at 0.745 ns | | | | |
| core, tt | trap, 5 ps | "Timestep too small" at 29.6 ns | 3.08 | 201 | 4.41 | 3.48 |
| core, ff | gear, 5 ps, chgtol = 2e-16 | "Timestep too small" at 2.34 ns | | 44 (404 rejected) | | |

(CPU per iteration moves by about 10 % with the load of the shared machine; the sign-off run
had every core busy.)

**What it shows.**
- ngspice takes the cap at every step: 203 timepoints per ns for a 5 ps cap, 2 steps rejected
  in 30 ns. Under gear the truncation-error control never cuts below the cap at an edge, so
  the cost per simulated ns is the cap's step count times the Newton iterations times the
  cost of one iteration (about 3 ms: the whole core's BSIM-CMG evaluations).
- Newton takes about 4.2 iterations a step, and looser tolerances do not lower it
  (4.20 with vntol and abstol ten and a hundred times looser); trap takes as many and stalls
  at a TSPC edge (the note on swapping in the divider). Storing only the vectors the bench
  reads changes nothing measurable.
- A larger cap is the only lever, and the whole core stalls above 5 ps at tt ("Timestep too
  small", the same stall as the note on the ff stall, met at tt with a larger step).
- So the loop bench stays at gear, 5 ps, as the model's oscillator measurement is (design
  review, RV-8: the bench prints the oscillator's frequency under gear at 5 ps against trap at
  1 ps), and costs about 2.6 to 3.2 CPU s per simulated ns at tt and ss. The locked run needs
  about 900 ns (20 ns of start, 144 ns of pull-in, the 64-cycle window, the 100 ps step and its
  125 cycles): about 40 CPU minutes at tt on its own. The 25-minute budget needs about 1.5 CPU
  s per ns, which only a step of about 10 ps gives, so it waits on the cells' stall.

**Fix (what the bench does now).** Every run is as long as its measures need: each oscillator
run's length from the estimated frequency of its band (rises 3 to 7, or 12 to 36 for RV-8),
once more 2.5 times as long if too short; the pull-in 144 ns (the pull-in measured 106 ns at tt
and 122 ns at ss); the run ends 3/4 of a period after the last response edge; the pull-in check
moved to 74 ns after en, so that an open loop ends there, and RV-8's two oscillator runs follow
it. The phase runs stay 22 ns: the core's frequency still moves in its first 10 ns (3.99532 GHz
over 4 to 10 ns at tt against 3.99954 GHz over 10 to 22 ns), so a shorter one misplaces the
release offset.

**Result.** `python3 benches/loop.py --corner tt`, commit 55450c5: 46.1 CPU minutes (locked
run 43.2, phase run 0.6, oscillator and model runs 2.3), locked = 1, step_error_pct 9.11;
at ss, same commit: 44.0 CPU minutes, locked = 1, step_error_pct 8.26. The same bench at
commit 9052161 (two phase runs of 22 ns) took 45.3 at tt, against 57.8 in the sign-off run.
With the planted fault pfd_en_low at tt (commit 55450c5, patched copy) the run ends at the
pull-in check: locked = 0 at 5.84 CPU minutes. ff was not run: at chgtol = 1e-16 the whole
core costs about 11 CPU s per ns (the sign-off run's phase runs), so the locked run with the
step would take about 170 CPU minutes. The 25-minute target is not met: a 5 ps cap leaves
the locked run at about 43 minutes at tt.

**Fourth attempt: fewer model evaluations per Newton iteration.** The bench runner
(`benches/lib/kspice.py`, `merge_parallel`) now writes the exact parallel instances of a cell as
one device with m = count: the d2s stage's 54 transistor lines become 14 evaluations and cp_main's
five-instance mirrors one each, 716 evaluations of the whole core down to 660. The circuit is the
same (an OSDI device with m = k carries k times the currents, charges and noise; a 70 ns scratch
run of the locked deck gave the same divider edges to seven digits). ngspice's counts of the
locked run, clean-clone runs of b7b5449 (before) and 2fffb8b (after), every core busy in both:

| corner | Newton iterations | timepoints | matrix load time, s | ms per iteration |
|---|---|---|---|---|
| tt, before / after | 790124 / 790122 | 188130 / 188130 | 2912 / 2515 | 3.69 / 3.18 |
| ff, before / after | 1081069 / 1116675 | 307123 / 319923 | 3633 / 3182 | 3.36 / 2.85 |

The loop bench took 46.0 / 43.3 / 64.5 CPU minutes at tt / ss / ff against 51.2 / 47.5 / 71.6,
with the same lock figures at tt and ss (locked 1, offset 1.636 / -4.915 ps) and step_error_pct
11.35 / 11.45 (the run of b7b5449 had none at tt: the pump table's stall). The budget's 15 minutes a corner stays out of reach: the specification's 64-cycle window
and 0.5 us response alone are about 760 ns of the whole core, about 27 CPU minutes at tt at the
measured 3.4 CPU s per simulated ns, before the start and the pull-in.
