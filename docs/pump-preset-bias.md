# Pumps, amplifier, filter, preset and bias: datasheet

The analog support of the Kavlin-Core loop (architecture, sections 2 to 4; design review DR-1,
DR-4, DR-6, DR-7, DR-8): `cp_main` (51 transistors), `cp_amp` (15), `cp_aux` (8), `lpf` (none),
`preset` (67) and `bias` (13). Ports are those of the project's port list (title "Kavlin-Core
blocks: ports and conventions"); no port was changed.

## Wiring at the top

| net | from | to |
|---|---|---|
| ib0, ib1, ib2 | bias (PMOS drains, 5 uA each) | diode-connected NMOS in cp_main, cp_amp, preset |
| dump | cp_amp out | cp_main dump (both steered-off currents) |
| vctrl | cp_main, cp_aux, preset, lpf | cp_amp inp, ring |
| vbpc, vbnc | cp_main | cp_aux |
| ref | reference | preset (switched capacitor of the trim step) |

## cp_main

- DAC: ib into a 20-fin diode, so one fin carries Iu = 0.25 uA; bits of 1 to 128 fins, each with a
  series switch of its own fin count (equal drop); the sum enters the PMOS diode Pd through Pdc,
  a copy of the up switch. Icp = code x Iu: 40.4 uA at code 160 (tt, 0.35 V).
- Up source Pu: five single-fin slvt instances on vbpc, steered to vctrl (up = 1) or dump.
- Down sink Nn: five single-fin slvt instances on vbnc, steered from vctrl (dn = 1) or dump.
- Up/down servo: a replica branch (five Pr, five Nr, copies of both switches) whose middle node x a
  two-stage amplifier holds at vctrl by driving vbnc. The replica sees the working pump's drain
  voltages, so the down current equals the up current at any vctrl without cascodes (there is no
  headroom for them: 0.215 V above vctrl = 0.45 V at ss). vbnc holds 0.5 pF, vbpc 0.2 pF.
  The amplifier's pair is balanced at 1/16 of its 4 uA tail (1:15 fins) and its output stage
  copies the diode 1:4 into a 1 uA sink, so vbnc can be pulled up with 16 times the sink's
  current: a pair balanced at half its tail left 2:1, which one mismatch seed used up (note
  "cp_main: the down current dies under one mismatch draw").

## cp_amp

Two stages: complementary input (slvt NMOS and PMOS pairs, long PMOS and NMOS mirrors summing at
g), PMOS common-source output against a 100 uA sink, Miller 0.2 pF with 2 kOhm. 115 uA, 81 uW at tt.

## cp_aux

One source (5 fins on vbpc) and one sink (5 fins on vbnc), each through two stacked rvt
switches (24 and 16 fins). 1 GOhm bleeds hold the source's and sink's drains off the rails while
idle (a model convergence matter; none reaches vctrl).

## lpf

R = 2.64 kOhm, C1 = 48.2 pF, C2 = 3.21 pF, from Icp = 40 uA and Kvco/N = 317 MHz/V (fc = 5 MHz,
zero fc/4, pole 4 fc); the arithmetic is in the cell. The lead resizes it from the measured Kvco.

## preset

160 kOhm ladder (4.4 uA), 30-device lvt pass tree, a buffer of cp_amp's kind with a 300 uA
output (only while pre_en = 1), sram series devices for pre_en = 0, and the trim step
(ib/4)(Rstep + Rsc): Rstep = 56.3 kOhm, Rsc = Tref/Cs = 7.68 kOhm (Cs = 0.521 pF), ratio 0.120,
80 mV nominal. A quarter of ib keeps Cs small enough for 16-fin gates to settle it in half a
reference period; the step stays proportional to ib, so the trim's cancellation of ib holds.

### Disabled preset's leak (design review RV-13): open

The cell is the first cut's. Static leak onto vctrl at the lock point, nominal netlist, from the
pump bench's dc run (reference static; + is drawn from vctrl): +0.21 nA at tt, -10.4 nA at ss,
+0.29 nA at ff. A leak deck started from the operating point with the step network at vctrl
and the reference switching gave 15.3 nA at ss (10.5 nA static at 0.35 V) but stopped at the
operating point at tt, so the preset bench keeps its first-cut leak deck (start from 0 V).
Three stacked-and-clamped variants cut the static leak at ss to 0.1 to 0.5 nA but cost the
buffer's top tap at ss (0.373 or 0.414 V against 0.430 V) or
stalled the time step; see the note "Preset: leak onto vctrl while disabled". The pump bench's
ss run used the first of them (commit 1431d69).

## bias

Beta multiplier (N2 = 8 x N1, Rb = 13.8 kOhm), one diode-connected start-up device that conducts
only while vbp - vbn is large, en switches, three 5 uA PMOS outputs. 18 uW.

## Measured

The pump_unit and en_hold rows: the deck benches, `signoff sim signoff/kavlin.toml BENCH --corner C`
at commit aa9bd24 (pump_unit's figures are those of its earlier Python bench at commit 87997aa,
the servo's reserve fix, to the printed digits; en_hold's mean now spans cycles 35 to 74, see the
note "Benches as decks: en_hold and pump_unit"). The others: `python3 benches/NAME.py --corner C`,
as before that fix.

| figure | tt | ss | ff | unit | note |
|---|---|---|---|---|---|
| pump_unit.icp_ua | 40.35 | 37.73 | 41.90 | uA | code 160, 0.35 V |
| pump_unit.match_max_pct | 1.49 | 2.93 | 0.73 | % | 0.20 to 0.45 V, codes 60/160/255 |
| pump_unit.match_050_pct | 1.07 | 4.19 | 0.79 | % | at 0.50 V |
| pump_unit.aux_ratio | 0.981 | 0.965 | 0.982 | | cp_aux / cp_main (worse of up and down) |
| pump_unit.leak_na | 0.110 | 7.24 | 0.123 | nA | cp_aux idle |
| pump_unit.amp_offset_mv | 3.89 | 8.61 | 1.17 | mV | systematic, 0.20 to 0.50 V, idle |
| pump_unit.amp_offset_pulse_mv | 44.3 | 60.8 | 45.4 | mV | while dump absorbs a full Icp (code 255) |
| pump_unit.dac_lin_pct | 7.06 | 15.3 | 5.89 | % | Icp/code at 60 and 255 against 160 |
| pump_unit.match_est_pct | 18.6 | 13.2 | 24.8 | % | 2.2 sigma, from gm/I and 5 instances |
| pump_unit.amp_offset_est_mv | 29.9 | 30.4 | 29.7 | mV | 2.2 sigma, both pairs |
| pump_unit.amp_offset_est_one_pair_mv | 46.2 | 48.2 | 45.4 | mV | 2.2 sigma, one pair alone (range ends) |
| preset.tap_lo_v | 0.2122 | 0.1946 | 0.2256 | V | pre_sel 1 |
| preset.tap_mid_v | 0.3493 | 0.3303 | 0.3673 | V | pre_sel 8 |
| preset.tap_hi_v | 0.4645 | 0.4311 | 0.4885 | V | pre_sel 14 |
| preset.step_mv | 78.1 | 87.9 | 68.5 | mV | |
| preset.settle_cycles | 34 | 68 | 25 | cycles | worst of pre_en rising and two tap changes |
| preset.settle_step_cycles | 31 | 52 | 19 | cycles | |
| preset.leak_na | 4.59 | 15.8 | 9.11 | nA | pre_en = 0 |
| en_hold.vctrl_dev_mv | 0.00013 | 0.0011 | 0.000018 | mV | transistor pfd and red; cycles 35 to 74 |
| bias_start.ib0_ua | 5.04 | 5.29 | 5.10 | uA | ib1, ib2 equal |
| bias_start.start_ramp_us | 8.56 | 9.04 | 8.20 | us | from the start of a 10 us ramp |
| bias_start.start_en_us | 0.0013 | 0.0007 | 0.0024 | us | from en rising |
| bias_start.power_uw | 17.7 | 17.8 | 18.8 | uW | |

## Detector-and-pump bench (`pump`; rows static_phase_error, reference_spur, pump_settled, pump_checks; RV-4, RV-7, RV-20)

Transistor red, pfd, cp_main (code 160), cp_amp, cp_aux, lpf, bias and the disabled preset,
closed through a behavioural phase integrator of the corner's measured oscillator gain and an
ideal divide-by-16; 30 mismatch seeds (delvtrand, Gaussian, 10 mV sigma on every transistor)
and the nominal netlist. Each seed also gets a DC run of cp_main and cp_amp (up/down match
over 0.20 to 0.45 V, the amplifier's offset over 0.20 to 0.50 V) and of the idle cp_aux and
the disabled preset (static leak). Definitions and the broken circuit each figure catches are
in the bench's header.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| oscillator search: band, v0 (V), Kvco (GHz/V) | 11, 0.3617, 8.053 | 15, 0.3933, 5.554 | 5, 0.3544, 9.161 | |
| spe_worst_ps (seed) | 4.665 (11) | 4.218 (24) | 35.27 (28) | <= 10 |
| spe_nominal_ps | -0.308 | -0.292 | -0.473 | below 1 (RV-4) |
| spe_spread_ps (sigma over the seeds) | 1.516 | 1.718 | 7.875 | |
| ref_spur_dbc (worst) | -94.2 | -82.17 | -72.72 | <= -35 |
| spur_nominal_dbc | -99.55 | -85.3 | -82.01 | |
| match_worst_pct, 0.20 to 0.45 V | 14.09 | 18.06 | 19.12 | 5 (DR-8, at 2.2 sigma) |
| match_lock_worst_pct, at v0 | 12.88 | 14.34 | 18.48 | |
| amp_offset_worst_mv | 37.71 | 44.53 | 35.79 | 12 (DR-8, at 2.2 sigma) |
| leak_worst_na (static, cp_aux + preset) | 0.533 | 9.307 | 0.408 | |
| unsettled_seeds (of 31 runs) | 3 | 0 | 7 | 0 (own row pump_settled) |
| failures (the bench's own checks) | 0 | 0 | 0 | 0 (own row pump_checks) |
| CPU, minutes | 70.0 | 56.2 | 90.0 | 10 asked |

All from the sign-off run of `.ci/run` on a clean clone of 5474406 (the bench is in the sign-off
since this build: design review RV-20). The settling test is the run's own (note on the settling
test's precision), with room for 96 settling cycles. At tt, seeds 11, 25 and 28 end the 96 cycles
with a window drift of 0.12 to 0.58 ps (a slow tail); at ff, seeds 28, 29 and 25 drift through
the window (-35.3, -24.2 and +10.2 ps) and four more do not settle: cp_main's down current under
mismatch at ff (design review RV-23), the repair of the build on the loop under mismatch. The
oscillator search of this bench still runs at 5 ps under gear at every corner, so at ff it picks
band 5 where the loop bench, at 2.5 ps since this build, picks band 4.

The simulated match and offset replace the gm/I estimates of the first build (RV-7): 14.1 % and
37.7 mV worst of 30 at tt against 5 % and 12 mV. Both are far outside DR-8's budget; at tt and
ss the static phase error stays within the row's 10 ps because the current mismatch acts only
over the 13 to 18 ps overlap (at tt, seed 1: -8.3 % of Iup over 13.0 ps is +1.1 ps).

## Not met, and why

- cp_main has 51 devices against a budget of 50: the servo's diode load (the balance of its two
  stages at every corner) was added after the budget was full; the lead decides.

- Up/down match at ss, nominal: was 13.9 % at code 255 and 0.20 V, put here to the down sink's
  headroom; the cause was the servo's 2:1 pull-up reserve (note "cp_main: the down current dies
  under one mismatch draw"). Since commit 87997aa: 2.93 % (pump_unit at ss).
- Mismatch, dc run of the pump bench with the cell of commit 87997aa (all 30 seeds have a working
  pump at tt, ss and ff; note "cp_main: the down current dies under one mismatch draw"): up/down
  match worst 14.1 / 18.1 / 19.1 % and amplifier offset 37.7 / 44.5 / 35.8 mV at tt / ss / ff,
  against 5 % and 12 mV. The loop runs' figures in the table above are the earlier cell's.
  Earlier cell: simulated over 30 seeds (pump bench), up/down match 23.8 % and amplifier offset
  36.9 mV at tt (worst of 30; the first build's gm/I estimates were 13 to 25 % and 30 mV at
  2.2 sigma) against 5 % and 12 mV. The first estimate (10 mV per instance, gm/I of 5 to 14 /V)
  was about 20 instances for each of the four matching roles and about four per input device of
  the amplifier. The third recorded attempts on each showed both short: in cp_main more parallel
  instances at the same 40 uA raise gm/I, and 0.20 V of headroom allows two stacked levels (best
  9.55 / 12.55 / 11.70 %, note "cp_main: up/down match under mismatch"); in cp_amp the mirror loads
  add as much offset as the pairs, one pair carries the loop alone at the range's ends, and the
  worst of 30 seeds lies at 2.4 to 2.6 sigma, so its input devices alone need at least seven
  instances (best 12.81 / 13.02 / 13.22 mV with 89 devices, oscillating at ff under full load,
  note "cp_amp: offset under mismatch"). The DAC's bit devices are single instances too, so Icp
  itself moves by up to about 25 % between seeds.
- DAC gain per code (+-7 % at tt): note "cp_main: Icp per code moves with the code".
- preset at ss: the buffer's offset at the ends of its range puts pre_sel 1 at 0.195 V, below the
  window, and a tap change settles in 68 cycles (first cut; not rerun with the stacked series
  devices). The leak with pre_en = 0: see "Disabled preset: stacked series devices".
- cp_aux idle leak at ss (7.2 nA): the stacked rvt switches at 125 C; an sram switch on vctrl
  gave 3.6 nA but cut cp_aux's current to 0.90 of Icp.
