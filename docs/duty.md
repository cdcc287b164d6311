# Output duty cycle at 4.0 GHz under mismatch

A section of the oscillator datasheet (ring, bank, d2s; see the oscillator's own page for the
cells). Rows duty_low and duty_high of the specification (section 3): high time over period
at VDD/2 at the output, averaged over 20 cycles, band and Vctrl set to 4.0 GHz +- 1 %, 20 fF
load; least and greatest over the 30 mismatch seeds, at every corner; limits 47 % and 53 %.
The architecture's own budget for d2s is 50 +- 1.5 % at 2.2 sigma (section 2).

## Method (bench `duty`, benches/duty.py with its deck template benches/duty.sp)

- Circuit: the transistor ring (four ring_stage cells, one bank on each of its eight nodes),
  d2s on p3/n3, 20 fF clock-tree load plus 1 fF of prescaler input on the output; band<3:0>
  and Vctrl from ideal sources; the doubled wire load of the ring and its bank (wire_x = 2,
  the design from the wire-load study on). Trap, largest step 1/50 of the 4.0 GHz period
  (5 ps), started from the operating point with a 6 fC kick into p0.
- Mismatch: every transistor instance draws its own delvtrand, Gaussian, sigma 10 mV
  (specification, "Conditions"); each of the four ring_stage and eight bank instances gets
  its own copy of the subcircuit, so a seed carries 312 draws (4 x 11 + 8 x 32 + 12). Seeds
  1 to 30, fixed; the nominal run (seed 0) has no offsets. Every run reads back the
  delvtrand that ngspice applied on eight devices in five copies and fails unless they are
  the drawn values and differ.
- Band and Vctrl: once per corner without mismatch, the band whose f(0.50 VDD) is nearest
  4.0 GHz, then that band over 0.20 to 0.50 V in 50 mV steps and the 4.0 GHz point v0 with
  its local slope from the monotone cubic through those points (design review RV-1). Each
  seed runs at v0; a seed more than 1 % off runs again at Vctrl corrected by its measured
  error over the local slope (a 5-cycle probe ends the missed run early). Every accepted run
  is within 1 % of 4.0 GHz (f_err_max_pct below); no seed needed another band.
- Duty: the 21 rising and 20 falling crossings of VDD/2 after 2 settling cycles (the duty of
  cycle 2 after the kick is within 0.01 point of cycle 50's, nominal at tt);
  duty = sum(fall_k - rise_k) / (rise_21 - rise_1).

## Measured (the design: the resized d2s, doubled wire load)

The clean-clone run of `.ci/run` at b7b5449 (2026-12-22), bench `duty`, wire_x = 2, with d2s
resized as below (input inverters P 4 / N 2 fins, output and dummy P 20 / N 17, every device but
the 1-fin latch drawn as parallel instances of 1 or 2 fins):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| duty, least over 30 seeds (%) (duty_low) | 49.35 | 48.06 | 49.88 | >= 47 |
| duty, greatest over 30 seeds (%) (duty_high) | 52.49 | 51.48 | 52.60 | <= 53 |
| seed of the least / greatest | 15 / 7 | 15 / 19 | 25 / 22 | |
| duty without mismatch (seed 0) (%) | 51.09 | 49.93 | 51.31 | |
| mean / standard deviation over the seeds (%) | 51.00 / 0.88 | 49.86 / 0.93 | 51.22 / 0.78 | |
| worst frequency error of the accepted runs (%) | 0.96 | 0.92 | 0.87 | <= 1 |
| bench CPU (min) | 5.59 | 5.09 | 5.68 | 5 (architecture, section 8) |

Both rows are met at every corner; the least margin is 0.40 point (ff, high side). The bench
takes a little over its 5 CPU minutes a corner on the loaded CI machine (3.9 to 4.8 by hand).
At 1x wire load the same buffer gives 49.58 to 52.95 / 48.47 to 52.87 / 49.92 to 52.65 % at
tt / ss / ff (`signoff sim signoff/kavlin.toml duty --corner C -D wire=1x`, clean clone of
ded2123): it is centred for the doubled load (the wire-load study's page).

## Measured with the first output buffer (before its resizing)

Runs: `signoff sim signoff/kavlin.toml duty --corner tt` (ss, ff), one corner at a time, on
commit 3bf35d7 (2026-12-22), wire_x = 2.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| duty, least over 30 seeds (%) (duty_low) | 48.30 | **45.51** | 49.28 | >= 47 |
| duty, greatest over 30 seeds (%) (duty_high) | 51.72 | 49.55 | 52.43 | <= 53 |
| seed of the least / greatest | 25 / 8 | 25 / 22 | 25 / 22 | |
| duty without mismatch (seed 0) (%) | 50.44 | 48.14 | 51.11 | |
| mean / standard deviation over the seeds (%) | 50.35 / 0.90 | 48.01 / 1.19 | 51.06 / 0.76 | |
| seeds outside 47 to 53 % | none | 1, 3, 9, 18, 25, 26 | none | |
| band, Vctrl at 4.0 GHz (nominal), local slope | 11, 0.3582 V, 8.18 GHz/V | 15, 0.3877 V, 5.88 GHz/V | 4, 0.3812 V, 9.11 GHz/V | |
| seed frequencies at v0, first run (GHz; a missed run's from its 5-cycle probe) | 3.893 to 4.055 | 3.925 to 4.044 | 3.905 to 4.060 | |
| worst frequency error of the accepted runs (%) | 0.95 | 0.92 | 0.87 | <= 1 |
| seeds that needed a second run | 10 | 6 | 11 | |
| bench CPU (min) | 4.19 | 3.87 | 4.16 | 5 (architecture, section 8) |

Worst seeds (duty %, at the accepted run's frequency in GHz): tt: 25 (48.30 at 3.970), 26
(48.92 at 3.976), 9 (48.94 at 4.020) low; 8 (51.72 at 3.998), 22 (51.71 at 4.001), 2 (51.62
at 4.001) high. ss: 25 (45.51 at 3.969), 9 (45.63 at 4.027), 18 (46.13 at 4.011), and 26, 1,
3 below 47; 22 (49.55 at 3.967) highest. ff: 25 (49.28 at 3.965), 26 (49.88 at 3.970) low;
22 (52.43 at 3.999), 2 (52.27 at 3.999) high. Seed 25 is the lowest at every corner and
seed 22 among the highest: the offsets move the duty the same way at every corner, and the
corner moves the whole spread (2.3 points from tt to ss, the nominal's own shift). Every
seed's frequency and duty are printed by the bench (f_seed_NN_ghz, duty_seed_NN_pct).

**Row duty_low failed at ss with this buffer (45.51 % against 47 %).** The cause: the buffer's nominal duty
falls to 48.14 % at ss (50.44 % at tt, 51.11 % at ff), and mismatch spreads the seeds by
1.19 point there, split about equally between the ring and d2s. Which instances move the
duty, at ss (the same bench with draws on some instances only, `python3 benches/duty.py
--corner ss --mix d2s` and `--mix ring`, commit 84efffb): d2s alone gives a standard
deviation of 0.95 point (46.42 % to 49.71 %), the ring alone (its stages and banks) 0.81
point (46.74 % to 49.84 %); together 1.19 (45.51 % to 49.55 %). The cells were not changed
by this bench; the note on the duty at ss has the cause in full and the attempts.

The fix, tried first on a copy (the patch d2s-split-20-17 in the notes' alternatives) and
then applied to spice/d2s.sp: d2s with
every device but its 1-fin latch drawn as parallel instances of 1 or 2 fins, input inverters
P 4 / N 2 fins, output and dummy P 20 / N 17. Same bench, all 30 seeds, commit c433eff:

| corner | least (seed) | greatest (seed) | nominal | sigma |
|---|---|---|---|---|
| ss | 48.06 (15) | 51.48 (19) | 49.93 | 0.93 |
| tt | 49.35 (15) | 52.49 (7) | 51.09 | 0.88 |
| ff | 49.88 (25) | 52.60 (22) | 51.31 | 0.78 |

It meets both rows at every corner, the least margin 0.40 point (ff, high side); the clean-clone
run above, with the vco bench and the loop, carries it.

## Numerical check

The 5 ps step against 1 ps (`python3 benches/duty.py --corner ss --steps 250 --seeds 25`,
commit c433eff): nominal 48.12 % against 48.14 %, seed 25 45.48 % against 45.51 %; the
frequency reads 0.3 % higher at 1 ps (design review RV-8), within the bench's 1 %. The probe's
stop and resume move a duty by up to 0.04 point (ff nominal 51.15 % without the probe, commit
27d8125, 51.11 % with it).

## Not run

- The first buffer at 1x wire load (the 1x runs above are of the resized buffer).
