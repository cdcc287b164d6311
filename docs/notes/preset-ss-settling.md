# Preset: settling and bottom tap at ss (DR-6, DR-7)

**Status: not merged.** The three-stage buffer below is kept as the patch
docs/notes/alternatives/preset-three-stage.patch, and spice/preset.sp is still the two-stage
buffer: with it the model bench's trim error at ss grows from 6.85 % (spec run of 79941df at the
doubled wire load) to 12.27 %, N = 16 needing the DAC's last code, and the whole loop has not run
with it. It goes in with the trim's repair. The figures below were measured on the patch's branch.

**What failed.** The first-cut preset at ss (`python3 benches/preset.py --corner ss`, commit
e69296e): a tap change settled to 1 mV in 79 reference cycles (8 -> 14; 14 -> 1 took 64)
against 64, and tap 1 sat at 0.1951 V against 0.20 V (ideal 0.2045 V). tt and ff passed: 43
and 32 cycles, tap 1 at 0.2121 and 0.2256 V.

**Cause.** The buffer (two stages: complementary pair into g, PMOS common-source output) had
too little loop gain at the ends of its range at ss. There one input pair is off and the first
stage gains only about 3 (one pair's gm against four drain conductances at g). The up-side series
device was a 48-fin sram PMOS. It needed 0.49 to 0.58 V at ob to pass 300 uA, which left Po in
triode (0.09 V across it at tap 14). Loop broken at the feedback gates, ac at ss: 25.6 / 42.1 /
15.8 dB at dc at taps 1 / 8 / 14. Loaded at vctrl with +-20 uA, the closed loop showed 120 Ohm
(tap 1) and 205 to 265 Ohm (tap 14) of output resistance, with 9 to 12 mV of offset. C1's
charging current (100 mV / 1.9 kOhm at the step, decaying with R C1 = 183 ns at ss) flows
through that resistance, so vctrl crept by 12 mV over the 100 cycles after 8 -> 14. The offset
at tap 1 is g's shift (Po's gate must sit 25 to 50 mV from where the mirrors balance) divided
by a first-stage gain of about 3. Giving the series devices more fins or a lower threshold
voltage alone did not fix it: at ss, 3x fins (sram) gave 60 cycles with tap 1 at 0.1942 V, rvt
gave 74 cycles and 0.1943 V, lvt gave 66 cycles and 0.1945 V with the leak up to 3.83 nA.

These runs and the attempts below were made with the variant cell in place of the cell in a
scratch copy of the tree at commit e69296e. Each ran the bench deck unchanged,
`python3 benches/preset.py --corner C`. The loop-gain figures come from a scratch ac deck: the
cell with its feedback gates broken out through 1 MH / 1 F, a 64 kOhm dc path from vctrl to fb
standing in for the switched capacitor, lpf on vctrl, ib from an ideal 5.2 uA.

**Attempt 1: a third stage.** A non-inverting stage 2 goes between g and Po. NN2 takes g into the
mirror NP2d/NP2o, against a sink copied from ib, and drives h, Po's gate. It uses nested Miller
(Cc with Rz from g to ob, Cm2 from h to ob). While disabled, g is pulled to vss and h to vdd.
The first sizing was stage 2 at 8 fins, Cc 0.25 pF, Cm2 0.4 pF, Rz 1 kOhm, with the sram series
device. At ss it settled in 99 cycles, with tap 1 at 0.2056 V and tap 14 at 0.4482 V. The offset
was fixed, but vctrl rang at 8 to 16 MHz after each change, undershooting 14 -> 1 by 90 mV.
Larger Miller capacitors (0.6 / 0.5 pF, then 1.0 / 0.8 pF) only slowed the ringing: 86 and 91
cycles. The ac loop with 0.6 / 0.5 pF had a 31 deg margin at tap 8, ss.

**Attempt 2: rvt up-side series device and a compensation scan.** NPse changed to rvt with 96
fins (ob now sits near vctrl, and Po is saturated). With Cc 0.6 pF, Cm2 0.5 pF, Rz 1 kOhm it
settled in 53 cycles at ss, but the loop had 10 deg of margin at tt (tap 1) and none at ff
(tap 1). A scan of stage-2 size, Cc, Cm2 and Rz over three corners and taps 1, 8, 14 gave
stage 2 at 32 fins, Cc 0.4 pF, Cm2 0.2 pF, Rz 10 kOhm (68 deg worst in the scan). That settled
in 45 / 34 cycles at ss / tt, but at ff g, h and ob oscillated with a period of 1 to 2 ns
during the 14 -> 1 step and the run stopped ("Timestep too small", node of the bias cell). Not kept. Attempt 2b: a PMOS-input
stage 2, with g pinned at the PMOS mirror's level and the stage-2 source on bp. It put tap 1 at
0.1919 V at ss (op) and stopped at ff when pre_en rose. Not kept.

**Attempt 3.** Stage 2 at 32 fins (40 uA), Cc 0.6 pF, Cm2 0.2 pF, Rz 6 kOhm, NPse rvt 96 fins
(commit 82353b4). It met the rows at ss / tt / ff with the figures of the table below, but the
model bench's DR-1 deck stopped at ff with R x1.2, C x0.8: the preset bench's settle deck with
those spreads, run through the model bench's own function for it. The stop came 10 ns into the
14 -> 1 change, with g, h and ob oscillating at about 1 GHz (printed from a copy that differed
only by an RC filter on NN2s's gate and stopped at the same point). While vctrl falls, Po is off, ob
(between Po and the weakly-on Pse) follows h through Cm2, and g -> h -> ob -> Cc/Rz -> g is
then a non-inverting loop with gain above 1. Cm2 to vctrl instead of ob removed the loop (that
deck and a 15 -> 0 change at ff completed), but two other skew decks stopped at pre_en rising
("Timestep too small", bias cell's vbn). Not kept.

**Attempt 4 (kept).** Attempt 3 plus Ch = 0.1 pF from h to vss, which takes that loop's gain
below 1. Loop at ss / tt / ff, taps 1, 8, 14: 54 to 90 dB at dc, 21 to 48 dB at 1 MHz, unity
gain 13 to 126 MHz, margin 68 deg or more. The model bench's six skewed preset decks (R x1.2,
C x0.8 and R x0.8, C x1.2 at ss, tt, ff) all complete, with taps between 0.2047 and 0.4908 V. A
15 -> 0 change, outside the bench's events, settles in 57 / 42 / 27 cycles at ss / tt / ff. These
were scratch runs of the cell of 88c8dc6. `python3 benches/preset.py --corner C`, commit 88c8dc6
(82353b4 gave the same figures within 0.03 mV and one cycle):

| figure | ss | tt | ff | before (e69296e) ss / tt / ff |
|---|---|---|---|---|
| tap_lo_v | 0.2056 | 0.2155 | 0.2261 | 0.1951 / 0.2121 / 0.2256 |
| tap_mid_v | 0.3343 | 0.3507 | 0.3677 | 0.3302 / 0.3494 / 0.3673 |
| tap_hi_v | 0.4484 | 0.4682 | 0.4894 | 0.4298 / 0.4645 / 0.4885 |
| settle_cycles | 52 | 38 | 27 | 79 / 43 / 32 |
| settle_step_cycles | 47 | 30 | 19 | 56 / 31 / 19 |
| step_mv | 93.57 | 78.51 | 68.45 | 87.24 / 78.04 / 68.45 |
| leak_na | 3.478 | 4.195 | 6.972 | 3.48 / 4.196 / 6.973 |

The disabled leak is unchanged: its worst point is 0.20 V, gate A's gate current. The rvt
NPse adds 0.6 nA at 0.50 V, ss, where the deck reads 2.4 nA. DR-4 hold,
`python3 benches/en_hold.py --corner ss`: vctrl_dev_mv 0.00136 (0.00120 before), commit 88c8dc6.
What is left is a systematic offset of +6 mV at tap 14 at ss (+2.7 at tt, +0.6 at ff). It comes
from the first stage's mirror drain voltages with g pinned by NN2, and it leaves tap 14 well
inside 0.50 V.

**Open points.**
- The trim step is made as before: same network, same ib/4. Its measured size at ss moved from
  87.2 to 93.6 mV, because the two-stage buffer's gain error between tap 1 and tap 1 + step had
  taken 6 mV off it. The law (ib/4)(Rstep + Rsc) gives about 98 mV there, less the share of
  m's ripple. Step over ib0 at ss is now x1.136 of tt's, against x1.066 before and x1.156 from
  the R, C law. The note on the trim's chord counted on x1.066 to offset cp_main's current per
  ib0 (x0.925 at ss). The taps also moved (tap 14 +18 mV at ss, +4 mV at tt). Model bench with
  this cell, `python3 benches/model.py --corner C`, commit 0217b87 (same netlist as 88c8dc6),
  failures 0 at each corner:
  - trim_error_pct: 4.033 / 12.27 / 4.917 % at tt / ss / ff, against 1.66 / 7.52 / 4.68 % on
    the pending list.
  - K/K_target at ss over N = 10..16: 1.010, 1.012, 1.012, 1.007, 0.994, 0.970, 0.877. N = 16
    locks at 0.393 V, where the code for K_target is the DAC's last (255). Before, every N was
    +3.6 to +8.0 % (note on the trim's chord).
  - tt over N: 0.991 to 1.040.
  - The TRIM_P that centres K at tt is now 100955 (98359 to 103620 over N), against the
    sequencer's 102920.
  - DR-1 skews (R x1.2, C x0.8 / R x0.8, C x1.2): tt +2.87 / +4.96 %, ss -9.55 / -8.03 %, ff
    -0.48 / +0.23 %.

  trim_accuracy stays a pending row, and now misses by more at ss. What would bring it back
  lies in the trim (TRIM_P, the chord, cp_main's current per ib0), not in this cell. Putting the
  buffer's old error back would weaken the preset to suit the trim.
- The numerical margin is thin. Variants that differed only in stage-2 size or Miller values
  stopped with "Timestep too small" at the bias cell's vbn. This happened on the supply ramp,
  at pre_en rising, or in a fast change. One such stop was rerun with a 50 ps largest step and
  completed. The kept cell completes every deck named here.
- en_hold at tt / ff, commit 0217b87: vctrl_dev_mv 0.00038 / 0.00005.
- Not run: the loop bench and the pump bench (disabled preset on vctrl) with this cell.
