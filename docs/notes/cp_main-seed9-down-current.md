# cp_main: the down current dies under one mismatch draw (seed 9)

**What failed.** In the pump bench's dc run (cp_main at code 160 with cp_amp on dump, ideal
5 uA bias, vctrl swept 0.20 to 0.50 V; design review DR-8), seed 9 gave a down current of 1.04
to 1.20 uA against 34 to 39 uA up at tt, 16 to 21 nA at ff, and 18.7 uA at ss (44.9 %
mismatch). Its loop did not lock at tt or ff (note on the pump bench's third attempt, cause 3).

**Cause: the servo's output stage has a pull-up reserve of only 2:1.** Node voltages with dn
held, vctrl = 0.30 V, tt:

| node | seed 0 | seed 9 |
|---|---|---|
| x (replica middle, should be vctrl) | 0.295 V | 0.695 V (at vdd) |
| vbnc (down gate) | 0.322 V | 0.146 V |
| o1 (stage 1) | 0.550 V | 0.536 V |
| tl (tail) | 0.131 V | 0.472 V |
| Na / Nb (pair) | 0.82 / 1.02 uA | 1.76 uA / 0 |
| Pcs / Ncl (stage 2) | 1.01 / 1.01 uA | 1.79 / 1.79 uA |
| Nr, Nn (one fin) | 8.3 uA | 0.26, 0.14 uA |

Seed 9's servo sits at its rail, not at a second operating point: x is far above vctrl, Na
carries the whole tail and Nb none, and still vbnc stays low, because the most stage 2 can source
(the tail current copied by Pcs/Pl) is what Ncl sinks. The replica's sink Nr then carries 0.26 uA
a fin, Pr is pushed into triode at x = vdd, and the working sink Nn on the same vbnc dies. The
pair was balanced at half its tail (Na 1 uA of 2, Pcs = Pl = 4 fins, Ncl 1 uA), so the pull-up
could exceed the sink by 2:1 only (2.25:1 with the drain-voltage difference of Pl and Pcs): about
35 to 45 mV of summed threshold offset on the devices of that ratio in weak inversion.

Zeroing one cp_main instance's draw at a time (the seed's other draws kept; scratch script
under build/ using the bench's `with_offsets` and `dc_body`): only three restore the down
current, each alone: Ncl (+19.7 mV draw, 20 mV lower threshold: 1.79 uA instead of about 1; down
current back to 40.0 uA at 0.20 V), Nt (-7.2 mV, weaker tail: 30.0 uA) and Pl (+12.0 mV,
stronger diode, so Pcs copies less: 36.9 uA). Less Pcs's own +1.4 mV, they sum to 37.5 mV
against the ratio, more than the 2.25:1 reserve allows at tt. No
other of the 51 draws moves the down current by more than 0.1 uA. At ff (-40 C) the same draws
weigh more (steeper weak-inversion slope): 16 nA. At ss the reserve was just enough, but x sat
149 mV above vctrl (the replica's drains no longer those of the pump: 44.9 % mismatch).

The balance at half the tail also cost the nominal pump at ss, code 255, vctrl 0.20 V (pump_unit:
13.9 %, which the datasheet had put to the down sink's headroom). In a dc op there (scratch,
nominal netlist) the tail sits in triode at 1.6 uA instead of 2, Na must still carry about 1 uA
for Ncl's balance, and x rises 12 mV above vctrl: 57.9 uA down against 60.5 up (4.3 %). In
pump_unit's 40 ns held states the rest is probably vbnc's slew upward, which the same 2:1 ratio
limits to (2.25 - 1) uA into 0.6 pF, about 2 V/us (an estimate; the waves were not examined).

**Fix (commit 87997aa).** Keep the topology and the device count (51); move the pair's
balance to 1/16 of its tail so that the pull-up can exceed the sink by 16:1:
tail Nt 16 fins (4 uA), Na 1 fin and Nb 15 fins (both inputs at 0.25 uA a fin at balance: x =
vctrl with no systematic offset), Pl 1 fin at Na's 0.25 uA, Pcs 4 fins (4 x Pl: 1 uA = Ncl at
balance, up to 16 uA when Na takes the whole tail), Ncl unchanged (1 uA). The small-signal path
from x to vbnc is unchanged (Na's gm is a quarter, Pcs/Pl four times), so the loop's dominant
pole on vbnc (0.5 pF) and its speed stay; a step of vctrl by +0.10 and -0.15 V with dn held
settles x without overshoot at tt, ss and ff (seed 9, scratch transient). The tail draws 2 uA
more (1.4 uW at tt). The same ss dc op after the fix: x 4.6 mV above vctrl, 59.5 uA down against
60.5 up (1.7 %); vbnc's upward slew is now up to about 15 uA into 0.6 pF.

Reserve left after the fix, seed 9 with an extra threshold shift on Ncl only (more sink): the
down current holds to +60 mV at ff (28.6 to 35.8 uA over 0.20 to 0.45 V against 35.9 to 39.7 up;
dead at +80 mV) and to +80 mV at tt (dead at +100 mV); before the fix it was dead at +0.

**Figures.** The pump bench's dc deck and draws (`dc_body`, `with_offsets` of benches/pump.py)
for seeds 0 to 30, run from a scratch script under build/ (not committed): before at commit
123096b, after with the netlist of commit 87997aa. Match over 0.20 to 0.45 V (code 160), the
amplifier offset (dump - vctrl, both idle) over 0.20 to 0.50 V, worst of seeds 1 to 30:

| corner | match worst % (seed) | without seed 9 | amp offset worst mV | lowest down current uA (seed) | \|x - vctrl\| worst at 0.30 V |
|---|---|---|---|---|---|
| tt before | 189.6 (9) | 23.8 (24) | 36.9 | 1.04 (9) | 395 mV (9) |
| tt after | 14.1 (17) | 14.1 | 37.7 | 25.3 (19) | 61 mV (9) |
| ss before | 44.9 (9) | 23.5 (17) | 46.8 | 18.7 (9) | 149 mV (9) |
| ss after | 18.1 (17) | 18.1 | 44.5 | 24.9 (19) | 57 mV (9) |
| ff before | 199.8 (9) | 34.5 (16) | 35.8 | 0.02 (9) | 435 mV (9) |
| ff after | 19.1 (19) | 19.1 | 35.8 | 23.6 (19) | 61 mV (9) |

Every seed now has a working down and up current at every corner over 0.20 to 0.45 V (lowest up
current 22.2 / 23.3 / 19.5 uA at tt / ss / ff, unchanged: seed 19's DAC). Seed 9 after: match
4.5 / 12.4 / 8.9 %. The amplifier offset is cp_amp's own (one instance per input device); seed 9's
grew from 27.3 to 37.7 mV at tt because dump no longer absorbs the 38 uA the dead sink left, so
what was measured before was not the amplifier's offset alone. Both worst figures stay far
outside DR-8's 5 % and 12 mV: the five-instance matching and cp_amp's single input devices are
the open items in the datasheet, not this fix. x still sits up to 61 mV off vctrl with the
seeds: the servo's first stage has a gain of about 1 (diode load), so the stage-2 draws appear at
x; a high-gain first stage (mirror load, one more device, a Miller capacitor) would cut that.

pump_unit (nominal netlist, `python3 benches/pump_unit.py --corner C`), before (123096b) /
after (87997aa):

| figure | tt | ss | ff |
|---|---|---|---|
| icp_ua | 40.43 / 40.35 | 37.92 / 37.73 | 41.99 / 41.90 |
| match_max_pct (limit 5) | 3.69 / 1.49 | 13.89 / 2.93 | 1.69 / 0.73 |
| match_050_pct | 2.54 / 1.07 | 8.47 / 4.19 | 1.63 / 0.79 |
| aux_ratio | 0.9808 / 0.9809 | 0.9643 / 0.9649 | 0.9817 / 0.9817 |
| leak_na (limit 1) | 0.110 / 0.110 | 7.24 / 7.24 | 0.123 / 0.123 |
| amp_offset_mv | 3.87 / 3.90 | 8.40 / 8.61 | 1.16 / 1.17 |
| amp_offset_pulse_mv | 44.25 / 44.25 | 60.83 / 60.83 | 45.42 / 45.42 |
| dac_lin_pct | 7.13 / 7.06 | 15.2 / 15.3 | 6.02 / 5.89 |

## Loop runs with the fixed cell

`KAVLIN_PUMP_SEEDS=9 python3 benches/pump.py --corner tt`, commit 87997aa (the nominal run and
seed 9; 6.0 CPU minutes, two ngspice processes):

| | seed 0 (nominal) | seed 9 |
|---|---|---|
| static phase error | -0.388 ps (S = 16, op start) | -0.982 ps (S = 40 in the second loop run, power-up start) |
| settling drift (settle / window) | 0.004 / 0.012 ps | 0.013 / 0.070 ps |
| reference spur | -89.7 dBc | -89.1 dBc |
| match (0.20 to 0.45 V / at v0) | 0.64 / 0.25 % | 4.49 / 3.67 % |
| amplifier offset (worst / at v0) | 3.83 / +0.13 mV | 37.71 / -26.70 mV |
| CPU | 82 s | 230 s |

Seed 9 now locks at tt (before: no lock, its error running away by about 2 ps a cycle). DR-8's
terms at seed 9: current mismatch +0.48 ps (-3.74 % of Iup over a 12.9 ps overlap), static leak
-0.04 ps, the rest -1.42 ps (cp_amp's -26.7 mV offset on dump among it). Its operating point
failed in all three op attempts of both loop runs and the bench started it from power-up; the
first loop run (32 settling cycles at most) did not pass the settling test, the second did at
S = 40. The bench's exit was 1 with one failure, its own check that the seeds' errors differ
(spread 0 with one seed run): an artefact of running one seed, not a failure of the circuit.

`KAVLIN_PUMP_SEEDS=9 python3 benches/pump.py --corner ff`, commit 357ef8e (cp_main as in
87997aa; 7.5 CPU minutes): nominal -0.430 ps (S = 32, op start, drift 0.024 / 0.085 ps),
-90.7 dBc; seed 9 -0.382 ps, -89.8 dBc, match 8.89 % (7.78 % at v0), amplifier offset 31.1 mV
(-25.9 at v0), power-up start in both loop runs. Before the fix seed 9 ended 118 ps from lock and
still drifting. Seed 9 still fails the bench at ff, by the settling test's edge: the run's own
in-run test passed at S = 48, but the analysis of the written waves gives a window drift of
0.1002 ps against the test's 0.1 ps (settling drift 0.013 ps), so the bench reports "did not
settle in 96 cycles" (with the spread check above: exit 1, two failures). The in-run test and
the analysis disagree at the boundary; this is the bench's matter and was left as it is.
The nominal run before the fix gave -0.363 ps and -89.7 dBc with an earlier state of the bench
(note on the pump bench's third attempt); the nominal run at 123096b was not repeated here, so the
0.025 ps between them is not the fix's alone.

## Not run

Of the other benches with cp_main in their decks only en_hold ran with the fixed cell
(`python3 benches/en_hold.py --corner tt`, commit 357ef8e's netlist: vctrl_dev_mv 0.00016 against
1, held vctrl 0.3493 V as before). loop, red_step, red_range, red_handback, detector, model and
acquire were not rerun, nor the whole pump bench (30 seeds) at any corner, nor CI. The dc-run
table above comes from a scratch script, not from a committed bench.
