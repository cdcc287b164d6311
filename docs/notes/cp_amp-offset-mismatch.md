# cp_amp: offset under mismatch, three attempts

**What failed.** Row amplifier_offset_mismatch (pump.amp_offset_worst_mv, at most 12 mV; design
review DR-8 and RV-7): the worst over seeds 1 to 30 and over vctrl 0.20 to 0.50 V of |dump - vctrl|
in the pump bench's dc run is 37.71 / 44.53 / 35.79 mV at tt / ss / ff (clean-clone run of
5474406). None of the three attempts below meets it; none is merged. Each is kept as a patch in
`docs/notes/alternatives/`.

## How the figures were made

All on a copy of the tree at commit bb4b408 with the attempt's `spice/cp_amp.sp`, ngspice 45, one
thread, nice 19 (scratch scripts outside the repository; none of `spice/` or `benches/` changed):

- **dc run**: a script that imports `benches/pump.py` and runs only its dc deck
  (`benches/pump_dc.sp` through `dc_body`, `with_offsets` and `run_deck`) for the nominal netlist
  and seeds 1 to 30 at each corner; the figure is the bench's (worst |os| over the seeds and the
  seven points). v0, which only places the idle cp_aux's and the preset's sources in this deck, is
  the clean-clone run's (0.3617 / 0.3933 / 0.3544 V). On the cell of bb4b408 it gives the row's
  37.71 / 44.53 / 35.79 mV to the digit (seeds 9, 24, 7).
- **sensitivities**: the same deck, nominal netlist, delvtrand = +10 mV on one cp_amp instance at a
  time; sigma of a group = 10 mV x sqrt(sum of the squared sensitivities). For the attempts the
  sensitivities were fitted (least squares) to the 30 seeds' offsets and draws instead.
- **pump_unit**: `benches/pump_unit.sp` with kspice's corner header and the copy's cp_main, cp_amp
  and cp_aux in front of it, as the sign-off runs a deck bench. On the cell of bb4b408 at tt it
  gives the figures of the datasheet "Pumps, amplifier, filter, preset and bias" (amp_offset_mv
  3.89, amp_offset_pulse_mv 44.25).
- **step**: cp_amp on cp_main's dump node as in the dc run (code 160, idle, ideal 5 uA ib), inp
  stepped by 10 mV (10 ps edges) at 0.20, 0.35 and 0.49 V, 20 ns each, gear, 10 ps largest step,
  abstol 1e-12: overshoot, 10-90 % rise, out - inp and the peak-to-peak of out over the last 10 ns
  of each level. **Full load**: the same with code 255 and dn held, so that dump absorbs the whole
  up current (about 64 uA) and Po carries only what No's 70 uA leaves: the amplifier's hardest
  point (lowest gm of Po), the state pump_unit's amp_offset_pulse_mv reads.

## Cause: where the offset comes from (cell of bb4b408)

Sigma of the offset by group of devices from the sensitivities (mV; at vctrl 0.20 / 0.35 / 0.50 V),
and the nominal offset:

| | tt | ss | ff |
|---|---|---|---|
| input pairs Mn1, Mn2, Mp1, Mp2 | 10.1 / 10.1 / 10.7 | 9.5 / 10.1 / 9.2 | 10.1 / 10.0 / 10.6 |
| mirror loads Pl1, Pl2, Nl1, Nl2 | 11.1 / 8.8 / 9.7 | 10.9 / 8.8 / 10.1 | 10.9 / 8.9 / 9.0 |
| the rest (Nib, Ntn, Nbp, Pbp, Ptp, Po, No) | 5.7 / 0.9 / 5.9 | 11.4 / 1.5 / 12.4 | 2.9 / 0.7 / 1.7 |
| total | 16.0 / 13.4 / 15.6 | 18.4 / 13.5 / 18.5 | 15.1 / 13.4 / 14.0 |
| measured over the 30 seeds | 15.9 / 12.4 / 13.3 | 18.6 / 12.5 / 16.1 | 14.5 / 12.5 / 12.5 |
| nominal offset | -1.0 / +0.2 / +3.8 | +1.1 / +0.8 / +7.9 | +0.7 / +0.3 / +1.2 |

The worst of 30 seeds over the seven points is 2.4 to 2.5 times the largest sigma (37.71 / 15.87,
44.53 / 18.64, 35.79 / 14.48; 2.5 to 2.6 in attempt 3), not the 2.2 of DR-8's budget.

1. **Inputs and loads, about equal.** Each input device weighs about 0.5 (both pairs conduct over
   the whole range in this cell), so the inputs give 10 mV. The loads weigh 0.35 to 0.8: their gm/I
   at tt (18 to 23 /V) is that of the inputs (16 to 31 /V), all in weak inversion; "long" loads do
   not lower gm/I there.
2. **The range ends: stage 1 loses its gain.** Node g sits near 0.35 V (Po's gate), and the signal
   device of the pair that carries an end has little across it: at 0.20 V, tp = 0.43 V at tt and
   0.42 V at ss, so Mp2 has 0.08 and 0.07 V (gm/gds 3.1 and 0.9); at 0.50 V at ss, tn = 0.28 V and
   Mn2 has 0.05 V (gm/gds 1.1), and Po, at 0.16 V from vdd, has gm/gds 7.7. The bias, tail and
   output devices' draws then reach the input through a gain of a few: sensitivities at ss 0.20 V
   Nib 0.82, No 0.46, Po 0.43; at ss 0.50 V Ntn 0.85, No 0.75, Po 0.51. The same low gain gives the
   7.9 mV systematic offset at ss.
3. **What the row asks.** With both pairs equal the input pairs alone give 10 mV / sqrt(k) for k
   instances a device (the datasheet's "about four instances per input device" is this with 2.2
   sigma and nothing else). Where one pair carries the loop alone its two inputs give 14.1 mV /
   sqrt(k): k >= 7 at 2.2 sigma, k >= 9 at the measured 2.45, with no load, no rest and no
   systematic offset at all.

## Attempt 1: k = 7 instances of the eight matched devices

Chosen from the sensitivities: the eight devices give 13.4 mV sigma at mid range at tt and ss, so
2.2 sigma < 12 mV needs k > 6.0. Each of Mn1, Mn2, Pl1, Pl2, Mp1, Mp2, Nl1, Nl2 is 7 single-fin
instances. Their fins cannot stay at 2 with 7 instances; to keep the nominal behaviour the tails
carry 3.5 times their current (17.5 uA each) so that every device keeps its current density, node
voltages and gm ratios, and Cm is 0.7 pF (3.5 x) for the same unity-gain frequency. 63 instances;
115 uA, 81 uW at tt. Patch `cp_amp-k7-instances.patch`.

A first form with the 7 instances at the old currents (density 2/7) moved every node: nominal
offset 8.88 / 27.07 / 3.39 mV, worst 41.54 / 72.41 / 31.01 mV at tt / ss / ff, and pump_unit at tt
stopped at 735 ns (time step). It is not kept.

| attempt 1 | tt | ss | ff |
|---|---|---|---|
| amp_offset_worst_mv (seed, vctrl) | 25.52 (4, 0.20 V) | 42.99 (24, 0.50 V) | 20.98 (4, 0.20 V) |
| nominal seed, worst over the range | 3.83 | 7.91 | 1.16 |
| sigma over the seeds, mid range / ends | 6.1 / 9.5, 8.5 | 6.4 / 13.8, 13.2 | 6.1 / 7.7, 6.5 |
| pump_unit amp_offset_mv, amp_offset_pulse_mv | 3.89, 44.25 | 8.57, 60.90 | stopped at 740 ns |
| pump_unit match_max_pct, match_050_pct, icp_ua | 1.49, 1.07, 40.35 | 2.93, 4.19, 37.73 | stopped |

Mid range falls as sigma / sqrt(7) predicts (13.4 to 5.1 mV; measured 6.1 to 6.4); the ends keep
the rest's 5.7 to 12.4 mV and ss's 7.9 mV systematic offset, which no k on these eight devices
removes (the rest alone gives 2.2 x 11.4 = 25 mV at ss). The code-160 steps settle without
overshoot at every corner (10-90 % rise at 0.35 V: 5.2 / 6.4 / 2.9 ns against the cell's 4.6 / 5.5
/ 2.6). The pump_unit deck stops at 740 ns at ff (code 60, 0.50 V, at up2's rising edge; also with
abstol 1e-12). Under the full dump load the patch oscillates at ff at 0.20 V (127 mV peak to peak);
at tt and ss it holds (out - inp 37.6 and 54.5 mV at 0.20 V, as the cell). The 3.5 x larger Cm
moves the Miller right-half-plane zero (gm of Po / Cm) down 3.5 times where Po's gm is lowest. With
Rz = 6 kOhm the deck stopped at tt instead and ran at ss (8.46, 61.84 mV); the full-load test at ff
was not run with it.

## Attempt 2: degenerated loads, rvt input pairs, one instance a device

Each mirror load gets a source resistor (40 kOhm for Pl1/Pl2, 45 kOhm for Nl1/Nl2; ideal, no
threshold draw, spread together): a load's draw moves its current by gm / (1 + gm R), 1 + gm R =
2.2 to 2.8 (dc op at tt and ss). The loads are slvt for the headroom (about 0.1 V less gate drive
than rvt). The pairs are rvt, which keeps 0.15 V across the signal device at the ends (ss: Mp2
0.152 V at 0.20 V, gm/gds 8.3; Mn2 0.156 V at 0.50 V, gm/gds 16.7). 15 instances and 4 resistors;
90 uA, 63 uW at tt. Patch `cp_amp-degenerated-loads.patch`.

| attempt 2 | tt | ss | ff |
|---|---|---|---|
| amp_offset_worst_mv (seed, vctrl) | 37.57 (7, 0.20 V) | 36.80 (7, 0.20 V) | 36.60 (7, 0.20 V) |
| nominal seed, worst over the range | 1.08 | 1.03 | 2.12 |
| sigma over the seeds, mid range / ends | 10.3 / 12.0, 12.8 | 10.4 / 11.7, 12.3 | 10.2 / 12.3, 13.0 |
| fitted sigma: inputs / loads / rest at 0.20 V | 13.5 / 4.9 / 2.7 | 11.8 / 5.3 / 5.6 | 14.0 / 4.7 / 2.2 |
| pump_unit amp_offset_mv, amp_offset_pulse_mv | 1.06, 15.69 | 1.50, 31.37 | 2.12, 29.32 |
| pump_unit match_max_pct, match_050_pct, icp_ua | 1.49, 1.07, 40.35 | 2.93, 4.20, 37.73 | 0.73, 0.79, 41.90 |

The loads' share falls from 9 to 11 mV to 4 to 5 and the systematic and pulse offsets fall (7.9 to
1.0 mV at ss in the dc run; pump_unit's pulse offset 44 / 61 / 45 to 16 / 31 / 29 mV), but the row
does not move: with the rvt pairs each end is carried by one pair, whose two single inputs give
13.5 to 14 mV sigma. Code-160 steps: no overshoot (rise 6.1 / 8.2 / 3.2 ns at 0.35 V). Full load at
0.20 V: out - inp 12.0 / 24.8 / 20.0 mV (the cell: 37.6 / 54.5 / 37.3), but at ff a 70 % overshoot
and 2.5 mV peak to peak left after 10 ns (the cell: 1.9 % and none), a smaller stability margin
that would need its own work.

## Attempt 3: the combination, about six times the instances

Attempt 2's topology with the draws attempt 2's figures ask for: each input 12 single-fin instances
(14 mV / sqrt(12) = 4.1 mV for one pair), each degenerated load 4 single-fin instances, and Nib,
Ntn, Nbp, Pbp, Ptp and No 4 instances each (Po, 80 fins, weighs 0.02 to 0.10 in attempt 2 and stays
one). Currents and compensation stay those of the cell; the pairs are sram, whose higher threshold
makes up for 12 fins at 2.5 uA (deep weak inversion): the signal device of the pair that carries an
end has 0.10 V across it at ss at 0.20 V and 0.15 to 0.20 V at the other ends (dc op). 89 instances
and 4 resistors; 90 uA, 63 uW at tt. Predicted from attempt 2's fitted shares: 4.8 to 5.1 mV sigma
at the ends, so about 11 to 13 mV for the worst of 30. Patch `cp_amp-k12-sram-pairs.patch`.

| attempt 3 | tt | ss | ff |
|---|---|---|---|
| amp_offset_worst_mv (seed, vctrl) | 12.81 (28, 0.50 V) | 13.02 (4, 0.20 V) | 13.22 (28, 0.50 V) |
| seeds over 12 mV | 1 of 30 | 1 of 30 | 1 of 30 |
| nominal seed, worst over the range | 1.41 | 2.50 | 1.99 |
| sigma over the seeds, mid range / ends | 4.1 / 5.0, 4.8 | 4.0 / 5.2, 4.5 | 4.2 / 5.0, 5.0 |
| pump_unit (the deck as it is) | stopped at 140 ns | stopped at 140 ns | stopped at 580 ns |
| pump_unit with abstol 1e-12: amp_offset_mv, amp_offset_pulse_mv | 1.41, 14.70 | 2.48, 40.53 | 1.99, 29.19 |
| the same: match_max_pct, match_050_pct, icp_ua | 1.49, 1.07, 40.35 | 2.93, 4.20, 37.73 | 0.73, 0.79, 41.90 |

Code-160 steps settle without overshoot (rise 5.2 / 6.9 ns at 0.35 V at tt / ss; at ff within 0.1
mV after 8.2 ns). Under full load it holds at tt and ss (out - inp 10.8 and 33.5 mV at 0.20 V) but
**oscillates at ff at 0.20 V**: 96 mV peak to peak, period 7.9 ns, g and b1 swinging 108 and 124
mV. Cm 0.4 pF with Rz 4 kOhm still gave 90 mV. The pump_unit deck stops at state boundaries at its
abstol of 1e-13 at every corner; with 1e-12 it runs through at every corner, and its 10 ns means do
not show the oscillation at ff.

A first form of attempt 3 kept rvt pairs and scaled stage 1 six times in current (tails 30 uA,
loads of 3 fins, resistors 6.7 and 7.5 kOhm, Cm 1.2 pF; 89 instances, 140 uA, 98 uW at tt, at the
cell's 0.1 mW budget): 12.15 / 13.26 / 12.95 mV, nominal 1.08 / 1.03 / 2.12 mV. Its Cm moved the
Miller zero down six times: under full load at 0.20 V it oscillated at tt (200 mV peak to peak),
and with Rz = 6 kOhm at ff (210 mV); pump_unit stopped at every corner. It is not kept.

## Analysis: why 12 mV is out of reach here

- The two forms that come near (attempt 3 and its first form) sit at 12.15 to 13.26 mV with sigma
  4.0 to 5.7 mV and one seed of 30 over the limit. With the worst of 30 at the measured 2.4 to 2.6
  sigma, the limit needs sigma <= 4.6 to 4.9 mV at every point: about 1.2 to 1.35 times the draws
  of attempt 3 in every group (inputs 16, loads 6, the rest 6: about 120 instances), since the
  three groups are of one size at the ends (fitted at ss 0.20 V: inputs 3.4, loads 1.8, rest 2.4
  mV).
- That is 8 times the cell's 15 instances. The pump bench evaluates every instance of red, pfd,
  cp_main, cp_amp, cp_aux, bias and preset at every time point (256 now, 90 % of its CPU): attempt
  3 makes it 330 (+29 %), the 120-instance cell about 360 (+41 %), on a bench at 56 to 90 CPU
  minutes a corner against its 10.
- Each end is carried by one pair (14.1 mV for a single-instance pair), and g's single level cannot
  give both pairs their headroom at 0.665 V (ss): with low-threshold pairs that overlap over the
  whole range, stage 1's gain collapses at the ends and the bias, tail and output stage's single
  draws dominate there (attempt 1).
- Attempts 1 and 3 (and attempt 3's first form) oscillate at the amplifier's hardest point (full
  dump load, Po nearly off, ff), and attempt 2 has less margin there than the cell: none of the
  attempts has mended the compensation that a larger stage 1 or degenerated loads need.

## Recommendation

Merge none. Attempt 1 misses by 9 to 31 mV and oscillates under the full dump load at ff; attempt 3
misses by 0.8 to 1.2 mV at six times the instances and oscillates under the full dump load at ff;
attempt 2 costs nothing in instances and lowers the nominal and pulse offsets (DR-8's
charge-sharing term), but leaves the row at 37 mV and shows a smaller stability margin at ff. The
row stays in the pending list with three recorded attempts: the 12 mV at 10 mV per instance needs,
by the analysis above, about 120 instances in this topology and a compensation redesign, or a
different way to hold dump at vctrl; which, or whether the limit is for the specification's owner,
is the lead's decision.

Also found, in files of other parts: the pump_unit deck's amp_offset_est_mv and
amp_offset_est_one_pair_mv assume one instance a device and plain mirrors, so with any of these
patches they no longer estimate the cell (attempt 3 at tt: 28.97 and 42.69 mV printed against 12.81
simulated); the datasheet "Pumps, amplifier, filter, preset and bias" (section "Not met, and why")
says 12 mV needs about four instances per input device, which holds only where both pairs share the
input and loads and the rest weigh nothing.
