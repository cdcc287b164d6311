# Pump bench: open runs sent to the power-up start, and measured before the bias had started

**What failed.** In the clean-clone run of 48bee48, pump_settled failed at ff: 3 of 31 runs
unsettled after 96 cycles.
- Seeds 4 and 26 started 108.6 and 87.6 ps off their lock point. Both ended in a slow tail:
  settling drift 0.072 and 0.081 ps, against the test's 0.05.
- Seed 25 started 200.6 ps off and still drifted 4.8 ps over its window.

Every other seed at ff started within 2.3 ps of its lock point and settled in 16 cycles.

**Cause.** Two defects of the bench, not of the loop.

1. All six open runs of the three seeds (open and open2, each of its six attempts from an
   operating point) had completed, and each printed its charge. The runner still took them for
   failures, for one reason: the operating point's first Newton step from the `.ic` printed
   "Warning: singular matrix" before ngspice's dynamic gmin stepping found the point. The run's
   log then named the failure "time step", which it was not. Whether the warning appears
   depends on the start, not on the circuit.
   - Seed 25's open deck with the preset's `.ic` at v0 = 0.3543552 V prints the warning.
   - The same deck with 0.354355 V does not.
   - Both give the same charge: -1.52236e-17 and -1.52218e-17 C a cycle.
2. The retries then reached the power-up start. The open run measures cycles 2 and 3, that is
   7 to 15 ns, but the bias of design review RV-27's second attempt reaches 90 % of its
   current only after 8.3 reference periods at ff (about 33 ns; bias_mc in the same run). So
   the pumps were still starting while the charge was measured.
   - The two measured cycles of those runs differed by 3.0e-15 to 4.7e-15 C.
   - Every run from an operating point, at all three corners, agreed within 2.4e-18 C.
   - The secant through such charges placed the start 88 to 201 ps off.
   - The loop then had to pull in through its slow pole.

**Fix.**
- `benches/lib/mismatch.py` `op_recovered`: singular-matrix warnings of the standard error
  that come before ngspice's last "stepping completed" note are not errors. One in the
  transient, after that note, still is, and every expected measure must still exist. The pump
  bench's transient runs use it; its dc run keeps its own tolerance.
- The open run checks itself. Its two measured cycles must carry the same charge within
  Iup(v0) x 0.5 ps (about 1.3e-17 to 2.4e-17 C). That is five to ten times the spread of the
  runs from an operating point, and 100 times below the runs above. A run that fails the check
  goes on to the next attempt.
- A power-up open run measures cycles 14 and 15, after the bias has started.
  - Seed 25 at ff from power-up: -3.33e-17 and -3.48e-17 C, which is periodic.
  - The same seed from its operating point: -1.52e-17 C, so the two starts place the loop
    about 0.7 ps apart.
- A retry's log line names its reason: operating point, time step, or the error itself.

**Result.** Seeds 4, 25 and 26 at ff were run by hand with the header and cell netlist of the
clean-clone run of 48bee48. Each started from its operating point and settled in 16 cycles:

| seed | error, ps | start, ps | loop CPU, s | loop CPU before, s |
|---|---|---|---|---|
| 4 | -1.04 | -1.06 | 98 | (not recorded) |
| 25 | -1.08 | -1.09 | 92 | 398 |
| 26 | +0.54 | +0.53 | 102 | 207 |

The whole bench, in the clean-clone run of 31221db (`.ci/run`, 2026-12-25, SIGNOFF OPEN),
with cp_aux's T switch merged as well:
- all 93 runs (31 a corner) started from their operating point and settled in 16 cycles;
- static_phase_error 2.246 / 3.824 / 2.214 ps at tt / ss / ff;
- reference_spur -97.0 / -95.5 / -97.2 dBc;
- 63.8 / 54.8 / 69.9 CPU minutes (90.97 / 71.28 / 101.33 in the run of 48bee48).
