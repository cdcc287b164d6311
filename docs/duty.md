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
  its own copy of the subcircuit, so a seed carries 4 x 11 + 8 x 32 + 70 = 370 draws. The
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
  duty = sum(fall_k - rise_k) / (rise_21 - rise_1). Nominal at tt with today's d2s and load,
  cycles 2 to 21 average 50.33 % and cycles 30 to 49 50.35 % (a 15 ns run by hand).

## Measured (the design: d2s with the coupling inverter)

<!-- measured:begin -->
Runs by hand of the bench at this change's d2s, 2026-12-26 (`python3 benches/duty.py --corner C`
with `--corner slow_cold` and `--corner fast_hot` for the two crossings of the corners' ranges:
SS, 0.665 V, -40 C, R and C +20 %; FF, 0.735 V, 125 C, R and C -20 %), on a machine running
five such benches at once (the CPU is that of a busy machine). Duty in %:

| corner | band, Vctrl at 4.0 GHz | nominal | seeds 1 to 30 | seeds 1 to 100 | mean / sigma (100) | worst frequency error (%) | runs | bench CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 11, 0.3600 V | 50.35 | 49.59 to 51.84 | 48.90 to 51.85 | 50.34 / 0.57 | 0.940 | 140 | 53.090 |
|  | 12, 0.3244 V | 50.40 | 49.62 to 51.86 | 48.94 to 51.93 | 50.37 / 0.58 | 0.972 | 143 |  |
| ss | 15, 0.3908 V | 49.83 | 48.94 to 51.52 | 48.27 to 51.52 | 49.82 / 0.62 | 0.985 | 130 | 24.825 |
| ff | 4, 0.3825 V | 50.31 | 49.66 to 51.76 | 48.86 to 51.89 | 50.30 / 0.56 | 0.955 | 140 | 54.530 |
|  | 5, 0.3528 V | 50.44 | 49.68 to 51.72 | 48.92 to 51.88 | 50.31 / 0.56 | 0.905 | 140 |  |
| slow-cold | 15, 0.3441 V | 50.29 | 49.33 to 51.84 | 48.68 to 51.85 | 50.23 / 0.64 | 0.960 | 150 | 26.849 |
| fast-hot | 6, 0.3776 V | 50.56 | 49.88 to 52.06 | 49.08 to 52.06 | 50.55 / 0.55 | 0.998 | 126 | 51.382 |
|  | 7, 0.3367 V | 50.58 | 49.92 to 52.05 | 49.14 to 52.05 | 50.57 / 0.55 | 0.995 | 129 |  |

Every draw lies within 47 to 53 % at every corner and both bands: least 48.27 % (ss, seed 94),
greatest 52.06 % (fast-hot, seed 17); at the sign-off's corners the least margin is 1.07 point
(tt, band 12, 51.93 %) on the high side and 1.27 on the low (ss). The two bands' nominals differ
by 0.13 point at most. At slow-cold three draws (32, 39, 86) met a singular matrix in the operating point
that gmin stepping resolved; the bench failed them then and was changed to accept such a point
(kspice's op_singular), and those three were run again with it (49.93, 50.94 and 50.34 %; their
runs are in the row, their 1 CPU minute not). The sign-off's figures at tt, ss and ff are those
of the README's run.

What the change moved (the note on the duty above 53 % under mismatch): the nominal over the five
corners and both bands, 49.83 to 50.58 % (49.96 to 51.60 % before); one sigma over the draws
0.55 to 0.64 point (0.83 to 0.93 before); the greatest over 100 draws 51.52 to 52.06 % (53.09 to
53.56 % at tt and ff before).
<!-- measured:end -->

## The d2s before (1-fin latch), on this bench

The same bench on the d2s as it was before the change (input inverters P 4 / N 2, a 1-fin
latch, output P 20 / N 17), by hand, 2026-12-26: at tt, band 12, the specification's row over
seeds 1 to 30 reached 53.08 %, and over 100 draws 53.56 % (tt) and 53.43 % (ff, band 5); the
note on the duty above 53 % under mismatch has its table, the cause and the attempts. The
sign-off's earlier figures for it (greatest 52.49 / 51.48 / 52.60 % at tt / ss / ff in the
clean-clone run of 5b7d207) were on 30 seeds, one band and a 1 fF stand-in for the prescaler.

## Not run

- The 1 ps step against 5 ps with today's d2s (it moved the duty 0.03 point at most with the d2s
  before, at ss).
- The wire-load study's 1x run with today's d2s (its page holds the d2s before).
