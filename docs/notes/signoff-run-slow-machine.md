# Sign-off run of b92bb8b: benches past their time-outs on a slow machine

**What failed.** The clean-clone run of `.ci/run` on b92bb8b (started 21:56 on 2026-12-23, the
first with the 100 ps step at ff and the flow bench) did not finish within its benches'
time-outs. The pump bench is the first case. It finished at ss with the same figures as in the run of
5474406 (spe_worst_ps 4.218, ref_spur_dbc -82.17, match_worst_pct 18.06). At tt and ff it was
stopped at its 120-minute time-out, with its log last written at 23:55 (tt) and 00:05 (ff). loop/ff's locked run had reached 0.481 us of its 0.934 us after
79 CPU minutes, and 150 minutes is that bench's time-out. Where the benches had finished, their
figures matched the run of 5474406 exactly:

- loop/tt: locked 1, offset 1.636 ps, power 0.7389 mW, step_error_pct 11.35;
- loop/ss: offset -4.915 ps, step_error_pct 11.45;
- flow: setup 0.3048 ns, hold 0.0213 ns, 0 violations.

Each of those benches took 2.1 to 2.6 times the CPU it took in the run of 5474406:

| bench | run of 5474406 (CPU min) | this run (CPU min) |
|---|---|---|
| loop/tt | 44.6 | 93.8 |
| loop/ss | 41.3 | 88.6 |
| vco/tt | 2.21 | 5.82 |
| model/tt | 4.06 | 10.74 |
| duty/tt | 4.12 | 10.93 |
| logic/tt | 0.48 | 1.26 |

**Cause.** The CPU minute on this machine bought less than half the work it bought in the run of
5474406, and for every bench alike. The clearest case is the logic bench, one Icarus Verilog
process with no ngspice in it, which took 2.6 times as long. The same slowdown showed in a run
made by hand before the sign-off started. The acquisition from the hand-off (`benches/acquire.py
--us 1.5`) took 140 CPU minutes at 20:12 to 22:37, where 2.5 us had taken 122 at f75251d.  Contention
on the machine was not the cause. At 00:11 the load average was near 1 and only loop/ff's run
was going. The logic bench, run alone then (`python3 benches/logic.py`, 0 failures), took 1.178
CPU minutes, 2.5 times its 0.48 in the run of 5474406. The register map's check, added since,
costs about a second of that. The machine's own steal time was under 1 %, so the slowdown comes
from below the machine, on the host; its cause there is not known. Two things added to it during the first 40 minutes of the
sign-off run: the two acquisition runs and the helpers' model and flow runs were using 4 to 6
cores. The pump bench's processes run at nice 10, so the loop's locked runs and the other benches
at nice 0 took the cores first.

**Fix.** The design has nothing to repair for this: the same decks gave the same figures. The
bench time-outs stay as they are, because CI's own limit is 120 minutes for the whole run and a
bench limit above it would not let CI finish. The remedy is the sign-off's CPU (the row
cpu_budget, design review DR-10). On a machine as slow as this one, the run of 5474406 (73
minutes) would take about 180. The next step is to run the sign-off again on a machine that is
not shared with other runs, and to start no other run beside it.

**The run's own words.** The sign-off printed `ERROR spec 35 of 50 items passed, 9592 s`. Its
errors were the three time-outs alone: pump at tt and at ff after 120 minutes, and loop at ff
after 150 minutes, which left second_pump_idle, lock and model_match without a value at ff.
Every other row that failed was on the pending list. The planted faults were all caught (`PASS faults 5 of 5 items passed,
686 s`). The run ended `SIGNOFF FAIL` at 00:55, 179 minutes after it started, and `.ci/run`
printed 553.1 CPU minutes without the three benches that timed out.

**Found on 2026-12-24: nice does not order runs from different sessions.** The machine's kernel
groups the processes of each session for scheduling (`/proc/sys/kernel/sched_autogroup_enabled`
read 1) and shares the cores between the groups first, so a run started with `setsid` competes
with a whole sign-off as an equal, whatever its nice value. In a clean-clone run of db192da (a commit of a submission that did not land; not in this history) started
at 03:12 with three helpers' short dc runs beside it (each at nice 19, in sessions of their own),
`top` at 03:39 showed the helpers' ngspice processes at 25 to 87 % of a core each and the loop
bench's six ngspice processes at 32 to 34 %. With the grouping switched off (`echo 0 >
/proc/sys/kernel/sched_autogroup_enabled`, as root, until the next boot) the loop's processes
rose to 70 to 79 % and the nice-19 runs fell to 7 %. The runs beside the sign-off of b92bb8b
(two acquisitions and the helpers' model and flow runs, each in its own session) so took a full
share each, more than their nice values say. Inside one sign-off the benches share one session,
so the pump bench's nice 10 works there as written. This does not explain the slowness itself: the
logic bench alone on the idle machine still took 1.158 CPU minutes at 02:57 on 2026-12-24,
against 0.48 in the run of 5474406.
