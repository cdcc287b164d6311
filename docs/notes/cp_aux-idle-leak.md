# cp_aux: idle leak into vctrl (row second_pump_leak)

**Status: merged (attempt 4, the T switch), in the commit after 86cc8aa.** Before that it was
the patch docs/notes/alternatives/cp_aux-t-switch.patch beside this note, which leaves with the
merge. What was run with the merged cell before the merge is listed in the section "Runs with the
merged cell" at the end; the clean-clone run of 31221db gives every corner (second_pump_leak 0.0348 / 0.2155 / 0.0471 nA, met).

**What failed.** The first cut's second pump leaked 7.24 nA into vctrl while idle at ss (125 C),
against the architecture's "idle leak < 1 nA" (section 2, cp_aux): `python3 benches/pump_unit.py
--corner ss` at commit e69296e, leak_na 7.24 (0.110 at tt, 0.123 at ff), aux_ratio 0.9649 (tt
0.9809, ff 0.9817).

**Cause.** Each switch was two stacked rvt devices with a floating middle node. The source and the
sink stay on while idle, so the up stack's top sits at vdd and the down stack's bottom at vss; the
middle node settles where the two devices' leaks balance, and the device on vctrl keeps Vgs = 0
with a large Vds. The stack cut the leak by about 3 only. Split by side at ss (the side trial with
the up clamp only, below): the down stack drew about +2 nA from vctrl, so the up stack sourced
about 9 nA.
A higher threshold on the device on vctrl is not enough on the up side: its gate drive while on
is only about vctrl (gate at 0, source near vctrl), so an sram device loses current (an earlier
trial in the datasheet: 3.6 nA and 0.90 of Icp).

**Fix (T switch).** While idle, a one-fin clamp ties each stack's middle node to the far rail:
up2 = 0 puts pm at vss (NMOS, gate up2b), dn2 = 0 puts nm at vdd (PMOS, gate dn2). The device on
vctrl then has its gate reverse-biased, by vdd - vctrl on the up side and by vctrl on the down side,
and the upper devices' leak goes through the clamps into the rails. The on path is the first
cut's (same switch sizes), so aux_ratio does not move.

## Attempts

Leak and ratio from `python3 benches/pump_unit.py --corner C` in the worktree; speed from a
scratch deck that is not committed (cp_main at code 160 and cp_amp setting vbpc and vbnc, cp_aux
on an ideal vctrl at 0.20, 0.35, 0.50 V, 1 ns up2 or dn2 pulses with 20 ps edges, largest step
5 ps): t90 is the time from the start of the up2/dn2 edge to 90 % of the held current, Qerr the
charge of a 1 ns pulse minus held current x 1 ns.

| attempt | leak_na ss / tt / ff | aux_ratio ss | t90 up, ps (ss, 0.20/0.35/0.50 V) | t90 down, ps | Qerr up / down, fC (ss) | pump_unit CPU at ff |
|---|---|---|---|---|---|---|
| first cut (e69296e) | 7.24 / 0.110 / 0.123 | 0.9649 | 42.5 / 52.5 / 67.5 | 23.5 / 20.5 / 20.0 | -0.61 to -0.65 / +0.44 to +0.46 | 18.1 s |
| 1: clamps (rvt, 1 fin), inverter 2 fins | 0.2155 / 0.0348 / 0.0471 | 0.9651 | 52.5 / 62.5 / 77.5 | 17.5 / 27.5 / 27.5 | -0.02 to -0.11 / +0.18 to +0.20 | 239.5 s |
| 2: as 1, inverter Pi/Ni 4 fins | 0.2155 / 0.0348 / stopped | 0.9651 | 42.5 / 47.5 / 20.5 | 17.5 / 27.5 / 27.5 | -0.04 to -0.15 / +0.18 to +0.20 | "Timestep too small" |
| 3: as 2, 1 GOhm bleeds on pm and nm (commit 0de0ac8) | 0.2155 / 0.0348 / 0.0471 | 0.9651 | 42.5 / 47.5 / 20.5 | 17.5 / 27.5 / 27.5 | -0.04 to -0.15 / +0.18 to +0.20 | 105.6 s (94.3 s before the commit) |
| 4: as 3 without the bleed on nm (kept, commit 134f6b7) | 0.2155 / 0.0348 / 0.0471 | 0.9651 | as 3 (not rerun) | as 3 (not rerun) | as 3 (not rerun) | 114.0 s |

Attempts 1 and 2 and the side trials ran from the working tree on e69296e and were not
committed; the first cut's speed and ff CPU come from an export of e69296e. aux_ratio at tt and
ff with attempt 3: 0.9809 and 0.9817 (first cut 0.9809, 0.9817); the other pump_unit figures
are the first cut's to the printed digits.

Attempt 1 met the leak at every corner, but slowed the up side by about 10 ps (pm must charge
from 0 before current reaches vctrl). Attempt 2 widened the up inverter so
up2b, which drives 49 fins of gate, falls faster: the up side is now as fast as the first cut or
faster. The down side is 7 ps slower at 0.35 and 0.50 V (nm discharges from vdd) and 6 ps faster
at 0.20 V, and both sides put less stray charge into vctrl at each turn-on. At ff the pump bench then stopped with "Timestep too small" at
1.226 us (code 160, 0.45 V, cp_main's up held, cp_aux idle), as the first cut did before its bleeds
(note on the idle stacked switch's time step). Attempt 3 adds 1 GOhm bleeds on the clamped middle
nodes (pm to vdd, nm to vss), which keep them off the rails; the ff run then completes. But
`python3 benches/red_step.py --corner ff` with attempt 3 failed at its operating point (gmin and
source stepping failed, "Timestep too small ... initial timepoint", both runs), where the first
cut runs through (export of e69296e: slips_red_on 0, slips_red_off 1, err_peak_pi 2.762,
final_err_ps 15.28, 310 CPU s). On that deck's operating point alone (its transient cut to
0.2 ns), attempts 1 and 2, either clamp alone, 100 MOhm bleeds, 2-fin clamps and a bleed on pm
only all converge; attempt 3 and 3-fin inverters do not. Attempt 4 keeps the bleed on pm only:
the operating point converges and the ff pump bench completes (114 s; 100 MOhm bleeds stopped it,
a bleed on nm only took 293 s). Attempt 4's pump_unit figures at ff come from an export of
0de0ac8 with attempt 4's cell (the same netlist as 134f6b7); at ss and tt from 134f6b7.
`python3 benches/red_step.py --corner ff` at 134f6b7: slips_red_on 0, slips_red_off 1,
cp2_pulses_locked 0, err_peak_pi 2.762, final_err_ps 15.3, k_transitions_on 2, failures 0, CPU
277.5 s (first cut: 0 / 1 / 0, 2.762, 15.28, 2, 310.2 s).

Range extension at tt with attempt 4 (commit 134f6b7): `python3 benches/red_range.py --corner tt`
range_err_max_pct 2.522, slips 0, k_transitions 4, wrap_seen 1, red_off_cp2 0, failures 0, CPU
113.6 s; `python3 benches/red_step.py --corner tt` slips_red_on 0, slips_red_off 1,
cp2_pulses_locked 0, err_peak_pi 2.813, final_err_ps -158.1, k_transitions_on 2, failures 0, CPU
268.4 s. With attempt 3 (commit 0de0ac8), against the first cut (export of e69296e):
- `python3 benches/red_range.py --corner tt`: range_err_max_pct 2.521 (first cut 2.525), slips 0,
  k_transitions 4, wrap_seen 1, red_off_cp2 0, failures 0; CPU 105.5 s (114.3 s).
- `python3 benches/red_step.py --corner tt`: slips_red_on 0, slips_red_off 1, cp2_pulses_locked 0,
  err_peak_pi 2.813, final_err_ps -158.1, k_transitions_on 2, failures 0 (all as the first cut);
  CPU 326.6 s (324.6 s).
- `python3 benches/red_range.py --corner ff`: range_err_max_pct 2.344 (first cut 2.373), slips 0,
  k_transitions 4, failures 0; CPU 137.1 s (134.4 s).

Side trials (ss unless said, `python3 benches/pump_unit.py`, not kept):
- up clamp only: leak 2.03 nA (the down stack's +1.6 to +2.0 nA): both clamps are needed.
- no down clamp, down switch on vctrl sram 20 fins: leak 0.64 nA but aux_ratio 0.932 (the sink
  loses headroom).
- sram clamps (they turn off earlier on the edge): no speed gain; with attempt 3 the ff run
  stopped.
- attempt 3 with 10 MOhm bleeds: the ff run stopped; with 2-fin clamps: 250 s at ff; clamps to
  the sink's and the source's drains instead of the rails: 517 s at ff; either clamp alone:
  14 to 16 s at ff.

## The ff time step, before and after the merge

- Before the merge, in pump_unit at ff the kept cell cost 114 s of CPU (attempt 3: 94 to 106 s)
  against 18 s for the first cut.
  - The extra steps are in two held segments: code 160 at 0.45 V with up held, and code 255 at
    0.45 V with dn held.
  - Each segment takes about 3100 to 3200 time points, where the first cut takes 234 (attempt 3
    before the commit).
  - Nothing moves there by more than femtoamperes.
  - Small changes moved the cost between 14 s and a stop, and moved the step bench's operating
    point at ff between converging and failing.
- After the merge, pump_unit at ff (`signoff sim`, 2026-12-25, beside the loop bench at ff)
  took 181.8 s of analysis, within its 20-minute limit, with no stop.
  - The pump bench at ff (31 runs) ran with no retried run.
  - red_step, red_range, en_hold and red_handback at ff ran through.
  - In the clean-clone run of 31221db (`.ci/run`, SIGNOFF OPEN) the whole loop at ff locked
    (offset 3.63 ps, step against the model 4.49 %, 101.6 CPU minutes), pump_unit at ff took
    2.45 CPU minutes (0.41 with the first cut in the run of 48bee48), and the five planted
    faults were caught.
  - The cell itself is not made less sensitive: the cost of the held segments is what attempt
    4 had. Why the clamped middle nodes cost the step there is not found.

## Runs with the merged cell

Run from the working tree of 86cc8aa with this cell in spice/cp_aux.sp, one bench at one corner,
on 2026-12-25:
- `signoff sim signoff/kavlin.toml pump_unit --corner C`: leak_na 0.0348 / 0.2155 / 0.0471 at
  tt / ss / ff; aux_ratio 0.98169 at ff; pump_match 1.489 / 2.931 / 0.728 % (as before).
- `python3 benches/red_step.py --corner ff`: slips_red_on 0, slips_red_off 1, cp2_pulses_locked 0,
  err_peak_pi 2.779, final_err_ps 24.4, k_transitions_on 2, failures 0; CPU 356.5 s.
- `python3 benches/red_range.py --corner ff`: slips 0, failures 0; CPU 119.4 s.
- The planted faults at ff, each patch applied to a copy of that tree, with
  `python3 benches/red_range.py --corner ff`:
  - up2 and dn2 swapped: slips 4, failures 1 (caught by range_extension_slips);
  - up2 held high: slips 20, red_off_cp2 1, failures 3 (caught by range_extension_checks).
- `signoff sim signoff/kavlin.toml en_hold --corner ff`: open_loop_hold 2.59e-05 mV, met.
- `python3 benches/red_handback.py --corner ff`: handback_slips 1 (lead 40 ps on the minus
  side), handback_k_missed 0, as with the first cut (the hand-back re-entry, design review RV-18,
  which the build on the hand-back takes up).
- `KAVLIN_PUMP_JOBS=4 python3 benches/pump.py --corner ff` (with the pump bench's start fix of
  86cc8aa, note on the pump bench's open runs at power-up): unsettled_seeds 0, failures 0,
  spe_worst_ps 2.214 (seed 11), ref_spur_dbc -97.2, leak_worst_na 0.4025, no retried run;
  83.1 CPU minutes (101.3 in the clean-clone run of 48bee48 with the first cut and without the
  start fix).
