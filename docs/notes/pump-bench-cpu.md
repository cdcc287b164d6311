# pump bench: 30 seeds do not fit the CPU budget of a corner

**What failed.** The issue gives the detector-and-pump bench 10 CPU minutes a corner (the
lead's later plan 7) for the oscillator search, the nominal run and 30 seeds. The first cut took
57 CPU minutes at tt (`python3 benches/pump.py --corner tt`, commit 30ffdec) and about 2 CPU
minutes a seed at ss.

**Where it goes** (the bench now logs the CPU of every ngspice run; search and seeds 0 and 1
at tt, commit f75251d with that logging): oscillator search 52 s in 10 runs; dc 1.4 to 1.7 s;
open run (7 cycles) 6.4 to 8.7 s; loop run with 24 settling cycles 73 to 78 s (90.5 cycles,
19 045 time points, 0.8 s a cycle, about 3.9 ms a point for about 250 BSIM-CMG instances);
seed 1 failed the settling test at 24 cycles and was rerun from scratch with 48 (114 s), after
two failed operating points each time. The loop run is the cost: per reference cycle about 210
time points, 92 within 100 ps after the rising edge (UP and DN, the reset, red's delay
inverters), 77 around the falling edge (the flip-flops' precharge and the preset's switched
capacitor), and between the edges the step is already the 200 ps cap (ten points a cycle).

**Tried.** A 5 ps cap is not what this bench runs (its cap is 200 ps); a 50 ps and a 20 ps cap
on the same nominal seed move the error by 0.0001 and 0.002 ps and cost 24 % and 76 % more
points. A breakpoint triangle with single corners 50 ps before the edges, instead of the pulse
with 1 ps edges, saves 16 % of the points at tt and stalled at ff on the divider's node at a
reference edge (three seeds, op and power-up starts), so the pulse stays. KLU: within the
machine's timing noise on a 12-cycle deck. Gear: 39 % more points. Earlier (first cut): trtol,
reltol and chgtol changes moved the figure or saved nothing.

**Fix (the waste removed).** The open run is 4 cycles (the charge of cycles 2 and 3: with the
phase fixed, each cycle after en repeats the one before) instead of 7. The loop run has room
for 48 settling cycles and places the window after the first of 16, 24, ... 48 that passes the
settling test, instead of running 24 and rerunning from scratch with 48 (and 96) on a failure:
the seeds that needed the rerun cost 2.5 times a seed that did not. The 64-cycle window, the 30
seeds, the nominal run and the settling test are unchanged. The result is still about 5 times
the 7-minute plan: with 31 runs of at least 80 closed cycles at about 0.8 CPU s a cycle, no
setting found here brings a corner under about 35 CPU minutes without changing the figure.
The budget is the lead's decision (design review DR-10).

**Measured after the fix** (`signoff sim signoff/kavlin.toml pump --corner tt`, commit 7dba6cd,
with the first loop run's room at 48 settling cycles): 70.6 CPU minutes (36 minutes of
wall time, two ngspice processes); search 48 s, dc 1 to 2 s, open 3.6 to 6.4 s, the loop run 88
to 121 s a seed, plus a rerun of 125 to 160 s for 6 seeds. Seed 9 stopped with "Timestep too
small" at node nx at 1.6 to 1.9 ns (the operating point's starts) and at node div at 145 and 157
ns (the power-up starts): the bench exited 2. At ff (commit bf80f88) 4 of 19 finished seeds
stopped the same way and two did not settle in 96 cycles; that run was ended unfinished.

**Third attempt.** Cost per point measured with ngspice's rusage (4.2 ms a point at tt, 90 % of
it the 256 BSIM-CMG instances), the floor of a corner (about 43 CPU minutes), and the run that
ends at the first window that passes the settling test: note on the pump bench's third attempt.

**Tried on 2026-12-24 (the settling cycles).** The runs spend more cycles settling than the
16 the floor assumes: in the clean-clone run of b92bb8b (a commit of a submission that did not land; not in this history) at ss the 31 loop runs took 82.8 to
162.8 reference periods, about 120 on average, so the settling test, not the window, sets about
a third of the bench's CPU. The divider-minus-reference error of every seed there (means of 8
cycles, from the runs' waves) has the same shape after its first 16 to 24 cycles: a slow tail
of 0.3 to 0.5 ps that decays by about 0.7 every 8 cycles (about 22 cycles, near the filter's
zero, R1 C1 = 127 ns), the loop's own slow pole. Its size does not follow the start's error
(seed 3 started 0.16 ps from its final error and still dipped 0.37 ps). Starting the disabled
preset's step network at vctrl exactly (c, m and fb at v0, instead of 0, 0.5 and 1 mV below)
left the tail unchanged for the nominal seed at tt (`KAVLIN_PUMP_SEEDS=0 python3
benches/pump.py --corner tt` in a scratch copy of commit 2711216 (a commit of a submission that did not land; not in this history): the same tail within 0.03 ps;
the run passed the settling test at 32 cycles instead of 48, its window drift 0.098 ps against
the test's 0.1, by chance at the limit), and 0.05 and 0.1 mV stalled the time step and took the
10 ps retry. Not merged; what excites the tail is not found here.
