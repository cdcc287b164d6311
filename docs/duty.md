# Output duty cycle at 4.0 GHz under mismatch

A section of the oscillator datasheet (ring, bank, d2s; see the oscillator's own page for the
cells). Rows duty_low and duty_high of the specification (section 3): high time over period
at VDD/2 at the output, averaged over 20 cycles, band and Vctrl set to 4.0 GHz +- 1 %, 20 fF
load; least and greatest over the 30 mismatch seeds, at every corner; limits 47 % and 53 %.
The project's rows duty_low_100 and duty_high_100 hold the same limits over 100 draws. The
architecture's own budget for d2s is 50 +- 1.5 % at 2.2 sigma (section 2).

## Method (bench `duty`, benches/duty.py with its deck template benches/duty.sp)

- Circuit: the transistor ring (four ring_stage cells, one bank on each of its eight nodes),
  d2s on p3/n3; on the output the 20 fF clock-tree load and the core's own load, the prescaler
  and the divider wired as kavlin_core wires them (counting N = 16, with its wire loads);
  band<3:0> and Vctrl from ideal sources; the doubled wire load of the ring and its bank
  (wire_x = 2). Trap, largest step 1/50 of the 4.0 GHz period (5 ps), from the operating point at
  the ring's balanced point with a 6 fC kick into p0; the prescaler and divider are powered by a
  50 ps ramp and join the output through a switch that closes at 10 ps (note on the duty
  bench's start with the core's load). Every run loads the limited BSIM-CMG (the kit's model
  source compiled with Newton-iteration limiting: note on the ff stall, sixth attempt); a run
  whose time step still fails is repeated at half, then a quarter, of the largest step.
- Mismatch: every transistor instance draws its own delvtrand, Gaussian, sigma 10 mV
  (specification, "Conditions"); each of the four ring_stage and eight bank instances gets
  its own copy of the subcircuit, so a seed carries 4 x 11 + 8 x 32 + 54 = 354 draws. The
  prescaler and divider carry none (the output's load, not the duty's path). Seeds 1 to 100,
  fixed; the nominal run (seed 0) has no offsets. The specification's rows take seeds 1 to 30,
  the project's all 100: the greatest of 30 draws lies about 2 sigma above their mean, that of
  100 about 2.5. Every run reads back the delvtrand that ngspice applied on eight devices in
  five copies and fails unless they are the drawn values and differ.
- Bands and Vctrl: once per corner without mismatch, f(0.50 VDD) of bands until 4.0 GHz lies
  between two neighbours: the two bands that the logic's band search compares (it keeps the
  nearer; a die whose bands sit a little higher or lower takes the other). Each of them over
  0.20 to 0.50 V in 50 mV steps and its 4.0 GHz point with its local slope from the monotone
  cubic through those points (design review RV-1). Each seed runs at each band's point; a seed
  more than 1 % off runs again at Vctrl corrected by its measured error over the local slope
  (a 5-cycle probe ends the missed run early).
- Duty: the 21 rising and 20 falling crossings of VDD/2 after 2 settling cycles;
  duty = sum(fall_k - rise_k) / (rise_21 - rise_1). Nominal at tt with the core's load and the
  d2s of the second attempt (note on the duty above 53 % under mismatch), cycles 2 to 21 average
  50.33 % and cycles 30 to 49 50.35 % (a 15 ns run by hand); not run with the d2s as it is.

## Measured (the design: d2s with its 1-fin latch)

The d2s as it is (input inverters P 4 / N 2, a 1-fin latch, output P 20 / N 17, 54 devices: the
oscillator's page) exceeds 53 % under mismatch on this bench: duty_high at tt and duty_high_100
at tt and ff stand on the pending list. Bench `duty` in the clean-clone run of `.ci/run` at
a2f3542 (2026-12-26, from 10:12), duty in %:

<!-- measured:begin -->
| corner | band, Vctrl at 4.0 GHz | nominal | seeds 1 to 30 | seeds 1 to 100 | mean / sigma (100) | over 53 % | worst frequency error (%) |
|---|---|---|---|---|---|---|---|
| tt | 11, 0.3584 V | 51.09 | 49.37 to 52.49 | 48.64 to 53.09 | 51.03 / 0.91 | 2 of 100 | 0.960 |
| tt | 12, 0.3228 V | 51.49 | 49.68 to **53.08** | 48.94 to **53.56** | 51.40 / 0.93 | 4 of 100 | 0.980 |
| ss | 15, 0.3881 V | 49.96 | 48.09 to 51.50 | 47.16 to 52.19 | 49.88 / 0.97 | 0 of 100 | 0.972 |
| ff | 4, 0.3814 V | 51.33 | 49.88 to 52.57 | 49.13 to 53.09 | 51.24 / 0.82 | 1 of 100 | 0.960 |
| ff | 5, 0.3516 V | 51.60 | 50.10 to 52.92 | 49.39 to **53.43** | 51.52 / 0.83 | 3 of 100 | 0.958 |
<!-- measured:end -->

At ff two runs stopped their time step and were repeated at half the largest step. The least
margin on the low side is 0.16 point (ss, 47.16 %). The nominal at slow-cold (SS, 0.665 V,
-40 C, R and C +20 %) was 51.26 % by hand. Bench CPU: 43.7 / 20.3 / 45.2 min at tt / ss / ff in
that run (the README's list).

## Tried: a d2s with a one-way coupling inverter (not merged)

Inputs P 8 / N 4, a coupling inverter P 3 / N 5 from a onto b, output P 20 / N 18
(docs/notes/alternatives/d2s-coupling-3-5.patch): over seeds 1 to 100 at both bands, 48.90 to
51.93 % (tt), 48.27 to 51.52 (ss), 48.86 to 51.89 (ff), 48.68 to 51.85 (slow-cold) and 49.08 to
52.06 (fast-hot), by hand and, at tt, ss and ff, in the clean-clone run of 6cd8412. It moved
trim_accuracy at ss from 5.333 to 7.643 % in that run, and is left out (note on the duty above 53 %
under mismatch, third attempt).

## Not run

- The 1 ps step against 5 ps on this bench (with the 1 fF stand-in it moved the duty 0.03 point
  at most, at ss).
- The wire-load study's 1x run on this bench.
