# cp_main: up/down match under mismatch (attempts 2 and 3; open)

**What fails.** Row pump_match_mismatch (the pump bench's match_worst_pct, design review DR-8 and
RV-7): the worst over seeds 1 to 30 and over vctrl 0.20 to 0.45 V (code 160) of |Iup - Idn| / mean
in the bench's dc run, at most 5 %. The cell of commit 87997aa (51 devices) gives 14.09 / 18.06 /
19.12 % at tt / ss / ff, and 12.88 / 14.34 / 18.48 % at the lock point. Attempt 1 is the
five-instance matching of the first build with the servo's reserve fix (note "cp_main: the down current
dies under one mismatch draw"). This note records attempts 2 and 3.

## How the figures were made

All figures below come from scratch scripts in a copy of the tree at commit bb4b408 (spice/ and
benches/ are the same at 7b9e6c3), outside the repository and not committed:

- the dc run: the pump bench's own `dc_body` and `with_offsets` (benches/pump.py), seeds 0 to 30,
  v0 = 0.3617 / 0.3933 / 0.3544 V at tt / ss / ff (the datasheet's oscillator search). On the cell as
  it is it gives 14.09 / 18.06 / 19.12 % and 12.88 / 14.34 / 18.48 %, the clean-clone figures to the
  printed digits. The loop runs of the bench were not run.
- sensitivities: the same dc deck with +10 mV of delvtrand on one group of parallel instances at a
  time (all other draws zero); a group's share of the variance at 10 mV sigma is S^2 / n for n
  instances of equal weight.
- pump_unit: `signoff sim signoff/kavlin.toml pump_unit --corner C` in the patched copy.

## Cause: what carries Iup - Idn at code 160

Sensitivity of the match (in % for 10 mV on one instance) of the cell as it is, tt, and the shares
of the variance at 10 mV sigma (in %^2) at 0.20 / 0.35 / 0.45 V:

| role | per instance (% / 10 mV) | variance share 0.20 / 0.35 / 0.45 V |
|---|---|---|
| replica sink Nr (5) | +1.69 to +2.24 | 14.3 / 21.5 / 25.2 |
| down sink Nn (5) | -1.67 to -2.22 | 14.0 / 21.0 / 24.7 |
| up source Pu (5) | +1.64 to +1.48 | 13.5 / 12.9 / 11.0 |
| replica source Pr (5) | -1.62 to -1.48 | 13.2 / 12.8 / 11.0 |
| servo amplifier (Nt, Na, Nb, Pl, Pcs, Ncl, one each) | 0.9 to 1.6 each | 11.6 / 5.5 / 13.1 |
| switches (Su, Srp, Sd, Srn) | 0.05 to 0.4 | 0.3 / 0.1 / 0.1 |
| DAC (Nd, bits, Pd), cp_amp | below 0.5 | 0.4 / 0.0 / 0.0 |
| sigma (sum) | | 8.2 / 8.6 / 9.2 % |

The four matching roles carry 82 to 92 % of the variance over 0.20 to 0.45 V, about equally (gm/I of
8 / V for Pu and Pr and 10 / V for Nn and Nr at 8 uA a fin); the servo carries the rest, most at the
ends of the range: its six single devices each move x off vctrl by about their own offset (its first
stage has a gain near 1), and the match follows x through the output conductance of the replica's l
= 21n devices, which is highest where the source or the sink nears triode (0.45 and 0.20 V). The
sigma over the 30 seeds is 7.05 / 6.86 / 7.39 % at tt (0.20 / 0.35 / 0.45 V), so the worst of 30 is
1.9 to 2.4 sigma: 5 % needs a sigma of about 2.2 %, a variance of about 5 %^2 against 70 to 85.

A second path the sensitivities at the nominal point do not show: the DAC's reference diode Nd and
bit 7 are single instances in weak inversion (0.25 uA a fin), and each moves Icp by 26 % for 10 mV.
Over the 30 seeds Icp at 0.35 V spans 23.8 to 90.2 uA at tt (20.7 to 122.9 at ff), and a seed with a
large Icp pushes the sink toward triode at 0.20 V and the source at 0.45 V. With the cell as it is
this does not set the worst seed (splitting Nd, bit 7 and bit 5 alone, 62 devices: 14.31 % at tt,
seed 17), but once the matching devices are stacked (below) it does: the stacks alone, without the
split, gave 17.17 % at tt (seed 21, Icp 68 uA, at 0.20 V).

The up/down currents cannot be compared without a replica in this bench: in the dc run's held states
one current goes to vctrl (an ideal source) and the other to dump (held by cp_amp), so no node of
cp_main carries Iup - Idn; a servo that compares the working source and sink (in idle, through dump
or an own node) must hold vbnc on a capacitor while up or dn is on, which a DC run cannot represent
(a floating gate). That form of attempt 3 was not built.

## Attempt 2: stacked matching roles, split DAC and servo (96 devices)

Patch cp_main-stacked-roles.patch in the notes' alternatives folder. Each of Pu, Pr, Nr and Nn is
two stacked levels of five one-fin slvt instances (ten draws, one device of twice the length: a
lower gm/I at the same current; 20 fins a role); the DAC diode Pd two levels of 5 fins (its 1:1
density); Nd, bit 7 and bit 5 as 4, 8 and 2 instances and the servo's tail, vctrl input, stage 2 and
sink as 4, 5, 4 and 4 instances, each with its fins unchanged in all; stage 2 and its sink doubled
to 2 uA (8 fins each) because pump_unit's held states at code 255 found vbnc's downward slew too
slow with twenty sink gates on it (down current 46.1 against 40.1 uA up at 0.35 V, ss, with the 1 uA
sink: 14.07 %; 0.70 % with 2 uA). Every seed keeps a working up and down current at every corner.

| corner | worst 0.20-0.45 V (seed, vctrl) | worst at v0 (seed) | nominal seed: range / v0 | sigma at 0.20 / 0.35 / 0.45 V | lowest up / down (uA) | Icp at 0.35 V over seeds (uA) |
|---|---|---|---|---|---|---|
| tt | 9.55 % (23, 0.20 V) | 8.68 % (7) | 1.45 / 0.06 % | 4.50 / 4.11 / 4.96 % | 30.4 / 29.7 | 33.4 to 52.5 |
| ss | 12.55 % (23, 0.20 V) | 9.07 % (20) | 2.19 / 1.23 % | 5.18 / 4.02 / 5.91 % | 24.3 / 23.2 | 30.2 to 38.3 |
| ff | 11.70 % (7, 0.45 V) | 11.61 % (7) | 0.60 / 0.07 % | 5.00 / 5.15 / 5.28 % | 32.4 / 31.6 | 33.7 to 63.2 |

Sensitivities (on the first cut of these stacks, with the 1 uA stage 2, whose worst figures were the
same within 0.01 % at all three corners): the four roles fall from 68 to 17.6 %^2 at 0.35 V, tt; in
a stack the drain-side level weighs two to three times the source-side one (Nr at 0.30 V: 0.97
against 0.40 % per 10 mV an instance), so the ten draws average less than ten equal ones would. At
ss the servo's two single devices Na and Pl now lead at the ends (12.3 and 8.0 %^2 at 0.20 V, 9.2
and 8.2 at 0.45 V).

## Attempt 3: a servo with a current-mirror load (96 devices)

Patch cp_main-mirror-servo.patch. The topology change is in the servo: its first stage is an NMOS
pair with a PMOS current-mirror load (gain gm ro instead of a diode's 1), pair and mirror four
one-fin instances a side, a 2 uA tail, stage 2 a PMOS common source of 8 fins into a 2 uA sink.
x - vctrl is then the pair's and the mirror's averaged offset; the stage-2 devices reach x divided by
the first stage's gain. The matching roles and the DAC are attempt 2's, so the count is the same and
the difference is the servo's.

| corner | worst 0.20-0.45 V (seed, vctrl) | worst at v0 (seed) | nominal seed: range / v0 | sigma at 0.20 / 0.35 / 0.45 V | lowest up / down (uA) |
|---|---|---|---|---|---|
| tt | 12.57 % (29, 0.45 V) | 9.52 % (7) | 0.05 / 0.02 % | 4.54 / 4.25 / 5.11 % | 30.4 / 28.9 |
| ss | 14.34 % (29, 0.45 V) | 11.24 % (29) | 0.40 / 0.22 % | 4.77 / 4.09 / 5.85 % | 24.3 / 22.0 |
| ff | 12.25 % (7, 0.45 V) | 12.02 % (7) | 0.02 / 0.01 % | 5.12 / 5.24 / 5.42 % | 32.4 / 31.8 |

At ss the servo's share of the variance falls from 31 to 12.5 %^2 at 0.20 V and from 28 to 10 at
0.45 V, the total from 36 to 17 (sigma 6.0 to 4.1 %) and from 40 to 23 (sensitivity runs on the
first cuts, stage 2 of 1 uA); the nominal error (the old servo's systematic x offset where the
stacked sink nears triode) falls to 0.4 % or less. The worst of 30 is not better than attempt 2's:
the servo's draws are new ones (other devices), its remaining four-instance pair and mirror still
count at the range ends at ss, and the matching roles' 17 %^2 set a sigma of about 4 % at every
corner. The worst-of-30 difference between the two attempts is within what other draws give: the rms
difference of their seed-by-seed match is 1.9 to 5.1 % at tt and 3.7 to 7.1 % at ss, as much as the
servo draws of the two (31 + 12.5 %^2 at 0.20 V, ss) predict.

Explored at tt only, not kept: three stacked levels with this servo (no DAC split, 106 devices) gave
a sigma of 3.68 % at 0.35 V over the seeds but 15.79 % worst (seed 21, 0.20 V); with the DAC split
(117 devices) 12.05 % worst (seed 19, 0.20 V) and 7.95 % at v0; the third level lowers Icp to 21.5
uA at 0.45 V, ss (nominal) and moves the sink into triode at 0.20 V. Ten instances on the drain
level with five on the source level (105 devices, linear estimate) gave 4.04 % sigma at 0.35 V
against 4.29 % with five: at a fixed Icp, more instances a level lower the current a fin and raise
gm/I.

## Nominal pump_unit at tt / ss / ff

| figure | cell as it is | attempt 2 | attempt 3 |
|---|---|---|---|
| icp_ua | 40.35 / 37.73 / 41.90 | 37.73 / 32.66 / stall | 37.73 / 32.56 / stall |
| match_max_pct (limit 5) | 1.49 / 2.93 / 0.73 | 4.20 / 6.70 / stall | 60.95 / 1.39 / stall |
| match_050_pct | 1.07 / 4.19 / 0.79 | 0.78 / 3.68 / stall | 0.09 / 0.70 / stall |
| aux_ratio | 0.981 / 0.965 / 0.982 | 1.79 / 1.66 / stall | 1.79 / 1.66 / stall |
| leak_na (limit 1) | 0.110 / 7.24 / 0.123 | 0.110 / 7.24 / stall | 0.110 / 7.24 / stall |
| amp_offset_mv | 3.89 / 8.61 / 1.17 | 3.90 / 8.60 / stall | 3.92 / 8.80 / stall |
| amp_offset_pulse_mv | 44.3 / 60.8 / 45.4 | 28.6 / 37.0 / stall | 28.6 / 37.0 / stall |
| dac_lin_pct | 7.06 / 15.3 / 5.89 | 9.50 / 23.5 / stall | 9.37 / 23.6 / stall |

Both attempts make the cell weaker as it stands:

- At ff both stop with "Timestep too small": attempt 2 at 1.540 us (code 160, vctrl 0.50 V, where
  the second pump's up state begins; node vdn2#branch), attempt 3 at 1.620 us (code 255 and vctrl
  0.20 V begin; node ibm). The deck's ff time step has stalled before (note "pump_unit as a deck:
  the ff time step"). Not investigated.
- aux_ratio 1.66 to 1.79: cp_aux copies vbpc and vbnc with single-level devices, so a stacked
  cp_main needs cp_aux stacked the same way (its source and sink; a file outside this row).
- Icp and dac_lin: the stacked Pd takes a larger Vsg, vbpc falls and the DAC's bits lose headroom at
  code 255 (60.5 uA at 0.20 V, ss, against 47.3); Icp at code 160 falls 6.5 % at tt and 13 % at ss.
  The lpf is sized from Icp.
- Attempt 2 at ss, code 255, 0.20 V: 6.70 % (the dc run gives 6.2 %): the diode-loaded servo's
  systematic offset where the stacked sink nears triode.
- Attempt 3 at tt: 60.95 % in the first down state (code 60, 0.20 V, held from 60 ns; the supply
  ramp ends at 10 ns): the new servo has not settled from power-up by then; every later state is
  below 0.8 %. A scratch transient of the deck's first 120 ns (node voltages written every step):
  during the supply ramp, with no difference at the pair's inputs, o1 sits low and Pcs pulls vbnc
  to 0.68 V by 20 ns; from there it falls at Ncl's 2 uA, about 4 mV/ns (0.51 V at 60 ns, 0.34 V at
  100 ns); the cell as it is gives at most 1.49 % in every state at tt, this one included.
- amp_offset_pulse falls only because Icp at code 255 is lower.

## Cost in BSIM-CMG instances

cp_main 51 -> 96 devices in both attempts (+45): the pump bench's loop runs evaluate 256 -> 301
instances (+18 %; with 90 % of a loop run's time in those evaluations, about +16 % of its CPU, an
estimate, not measured). In the benches without mismatch the parallel instances merge (one
evaluation each): cp_main there 35 -> 40 (attempt 2) and 41 (attempt 3) device lines. The budget of
50 is exceeded by 46.

## Analysis: why 5 % is out of reach in this cell

At 10 mV per instance whatever its size, an instance count helps only at a fixed current density: a
role's share is about W^2 / N for N equal instances of summed weight W (the role's gm/I x 10 mV). At
code 160 the role's current is Icp itself (40 uA), so N one-fin instances carry 40/N uA a fin and W
grows toward weak inversion's (about 28 % for 10 mV) as N grows; more parallel instances barely help
(the ten-on-five trial above). A longer device (stacked levels) lowers W at the same fins, but the
up source has 0.215 V at the top of the window at ss and the sink 0.20 V at the bottom: two levels
cost up to 13 % of Icp and the nominal match at the ends, three levels more. The best measured here,
two levels with 40 devices in the four roles, leaves the roles at about 17.6 %^2 at tt against a
total budget of about 5; the three-level trial reached about 9 %^2 in all at 0.35 V (linear
estimate) and lost the range ends. Reaching about 4 %^2 in the roles at two levels would need about
four times the draws at the same current a fin, i.e. four times Icp, which the loop does not allow.
The servo needs its own: one input device's offset reaches the match at up to 0.35 % per mV at the
range ends (ss, attempt 2), so x must stay within about 3 mV sigma; attempt 3's pair and mirror at
four instances a side give 12.5 %^2 at 0.20 V, ss, so about 50 instances a device (200 in the four)
for 1 %^2. The row's 5 % therefore needs either a calibration of the down current against the up
current (a trim found by comparing the two and then held, with ports and logic beyond cp_main's) or
more headroom for longer devices; neither is a change of cp_main alone.

## Recommendation

Merge neither patch. Both lower the worst figure (9.55 / 12.55 / 11.70 % and 12.57 / 14.34 / 12.25 %
against 14.09 / 18.06 / 19.12 %) and neither reaches 5 %, and both fail pump_unit at ff and change
cp_aux's ratio and the DAC's gain. The row stays in signoff/pending as out of reach in this cell,
with the reason above. Parts worth keeping for a later build, each needing the whole pump_unit, the
pump bench and cp_aux's stacks run again: the DAC split (Icp over the seeds 33 to 53 uA instead of
24 to 90 at tt, 11 devices) once the matching devices are stacked, and the mirror-loaded servo
(nominal match 0.02 to 0.40 % in the dc run) once its start-up is fixed.

## Not run

The pump bench's open and loop runs (static phase error, spur, settling) with either patch, the
other benches with cp_main in their decks (loop, red_step, red_range, red_handback, detector,
en_hold, model, acquire), cp_aux with stacks, the sign-off and CI. pump_unit's ff stall was not
investigated.
