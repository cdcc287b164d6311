# Kavlin-Core oscillator: ring_stage, bank, ring, d2s

The oscillator of the architecture (title "Kavlin-Core architecture", sections 2 and 4):
a four-stage pseudo-differential ring of `ring_stage` cells, one `bank` on each of its
eight nodes (band<3:0>, 16 bands), and the `d2s` buffer on p3/n3 driving the 20 fF
clock-tree load plus 1 fF of prescaler input. Ports as in the project's port list.

## Cells

| cell | devices | what sets the sizes |
|---|---|---|
| ring_stage | 11 | 48-fin inverters, 12-fin latch, l = 42 nm (flicker); tail: 10-fin slvt + 12-fin lvt gated by vctrl, 10-fin rvt floor gated by vdd, for a band span of about 0.45 of f(0.50 VDD) |
| bank | 32 (+15 bleeder R) | PMOS series/parallel network decoding band<3:0> (x_i at vdd when band < i), 15 capacitors 1.82 to 6.68 fF graded from measured band loads; 1 Mohm bleeder on every bottom plate |
| d2s | 54 | input inverters P 4 / N 2 fins and output P 20 / N 17 fins (with an identical dummy on the other side), each drawn as parallel 1- or 2-fin instances so that its threshold offset averages over them; 1-fin latch (the duty page: resized for the duty at ss at 2x wire load) |
| ring (parent) | 4 ring_stage + 8 bank = 300 devices | |

Why the bleeders: a carry (band 7 to 8, 11 to 12) leaves a whole subtree of the network
floating behind one off switch; left to itself that cluster sits near vdd and its on
switches load the ring with their channel capacitance (steps not monotonic, and larger
at ss). Held near vss, those switches are cut off. The bleeder is an open circuit at the
ring's frequency (omega R C above 40 in every band where a capacitor is off, at every corner) and takes
0.7 uA per on capacitor. Benches must start the ring from its operating point (the
bleeders' R C, about 30 ns, is far longer than a run).

## Measured at the doubled wire load (the design)

Since the wire-load study the ring, its banks and the prescaler carry 0.30 fF on each net (the
wire-load study's page). Vco bench in the clean-clone run of `.ci/run` at b7b5449 (2026-12-22),
with the resized d2s:

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| lowest band at 0.20 V (GHz) | 1.279 | 0.7869 | 2.196 | <= 2.5 |
| highest band at 0.50 V (GHz) | 6.512 | 4.493 | 9.222 | >= 4.0 |
| least band overlap (%) | 78.48 | 73.12 | 82.69 | >= 10 |
| largest band step (%) | 8.41 | 10.07 | 7.523 | <= 12 |
| least band step (%) | 6.834 | 7.794 | 4.865 | > 0 |
| least reach above f(0.50 VDD) (%) | 24.54 | 23.1 | 23.28 | >= 21 |
| least reach below f(0.50 VDD) (%) | 20.57 | 18.51 | 22.35 | >= 17 |
| band for 4.0 GHz | 11 | 15 | 4 |  |
| Vctrl at 4.0 GHz (V) | 0.3583 | 0.388 | 0.3812 | <= 0.45 |
| Kvco at the 4.0 GHz point, local slope (GHz/V; RV-1) | 8.233 | 5.802 | 8.891 |  |
| largest over least 50 mV slope of that band (RV-1) | 2.785 | 1.814 | 4.247 |  |
| frequency of the 4.0 GHz check run (GHz) | 4 | 4 | 3.997 | 4.0 +- 1 % |
| duty at 4.0 GHz, no mismatch (%) | 51.11 | 49.93 | 51.29 |  |
| ring power at 4.0 GHz (mW) | 0.4503 | 0.2911 | 0.8165 |  |
| d2s power at 4.0 GHz (mW) | 0.09762 | 0.1015 | 0.09154 |  |
| temperature hold, least margin (%) | 5.045 | 11.59 | 0.7458 | > 0 |
| bench CPU (min) | 3.217 | 2.749 | 2.798 | <= 5 |

Tuning curves at tt at 2x: `plots/tuning_tt.png` (drawn by `plots/tuning.py` from that run's
vco_table.csv). The duty under mismatch (30 seeds, every corner) is on the duty page, and the
ring's random jitter with its phase noise by source (free ring and closed loop,
`plots/phase_noise_tt.png`) on the jitter page. At ff the temperature hold keeps only 0.75 %
(2.04 % at 1x): the band chosen at one temperature extreme still reaches 4.0 GHz at the other.

## Measured at 1x wire load (vco bench, one run per corner, first build)

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| lowest band at 0.20 V (GHz) | 1.282 | 0.7887 | 2.206 | <= 2.27 (all), spec <= 2.5 |
| highest band at 0.50 V (GHz) | 7.163 | 5.086 | 9.859 | >= 4.4 (all), spec >= 4.0 |
| least band overlap (%) | 77.12 | 71.3 | 82.01 | >= 10 |
| largest band step (%) | 8.934 | 10.86 | 7.674 | <= 12 |
| least band step (%) | 8.059 | 8.217 | 5.533 | > 0 (monotonic) |
| least reach above f(0.50 VDD) (%) | 24.32 | 22.9 | 23.18 | >= 21 |
| least reach below f(0.50 VDD) (%) | 20.48 | 18.39 | 22.25 | >= 17 |
| band for 4.0 GHz | 11 | 15 | 4 |  |
| Vctrl at 4.0 GHz (V) | 0.3342 | 0.3159 | 0.3745 | <= 0.45 at ss |
| Kvco at the 4.0 GHz lock point, local slope from 15 mV either side (GHz/V; RV-1) | 8.487 | 7.341 | 9.048 | |
| largest over least 50 mV slope of the 4.0 GHz band over 0.20 to 0.50 V (RV-1) | 2.782 | 1.822 | 4.247 | |
| frequency of the 4.0 GHz check run (GHz) | 4.025 | 4.012 | 3.988 | 4.0 +- 1 % |
| duty at 4.0 GHz, no mismatch (%) | 50.68 | 48.95 | 51.17 | 50 +- 1.5 |
| ring power at 4.0 GHz (mW) | 0.4286 | 0.2566 | 0.8051 | 3 at tt |
| d2s power at 4.0 GHz (mW) | 0.0974 | 0.09998 | 0.09029 | 0.5 at tt |
| temperature hold, least margin (%) | 8.857 | 9.132 | 2.037 | > 0 |
| 4.0 GHz band, 125 C against -40 C at 0.50 VDD (%) | 8.776 | 6.502 | 10.67 |  |
| bench CPU (min) | 3.649 | 3.391 | 3.891 | <= 5 |

Produced by `python3 benches/vco.py --corner tt|ss|ff` (one run per corner, 2026-12-21); the two
RV-1 rows by the same bench on commit 8dc0baf (2026-12-22; trap at 50 steps a cycle, so about
1 % above the gear-at-5-ps figures of the loop and model benches, design review RV-8: 8.39 GHz/V
at tt there). That bench finds the 4.0 GHz point from the monotone cubic through seven points
of the band (0.3309, 0.3141, 0.3756 V; check runs 3.996, 3.999, 3.999 GHz) instead of the
quadratic through three; it took 3.82, 3.42, 3.04 CPU min on a loaded machine. They replace the first build's "Kvco at 4.0 GHz" (6.175, 5.72, 6.666 GHz/V), the
derivative of a quadratic through three points, which RV-1 found 26 % low. The tuning curve of
band 11 at tt, 0.20 to 0.50 V in 50 mV steps: 3.293, 3.447, 3.749, 4.166, 4.591, 4.944,
5.204 GHz (slopes 3.06 to 8.52 GHz/V). The
fractional span (f(0.50 V) - f(0.20 V)) / f(0.50 VDD) runs 0.45 to 0.51 at tt, 0.41 to 0.48
at ss. Band table at tt (GHz, at 0.20 V / 0.50 VDD / 0.50 V):

| band | 0.20 V | 0.35 V | 0.50 V |
|---|---|---|---|
| 0 | 1.282 | 1.664 | 2.131 |
| 1 | 1.400 | 1.801 | 2.284 |
| 2 | 1.526 | 1.957 | 2.475 |
| 3 | 1.664 | 2.127 | 2.683 |
| 4 | 1.808 | 2.315 | 2.923 |
| 5 | 1.974 | 2.515 | 3.162 |
| 6 | 2.148 | 2.736 | 3.438 |
| 7 | 2.340 | 2.977 | 3.737 |
| 8 | 2.538 | 3.243 | 4.093 |
| 9 | 2.772 | 3.521 | 4.416 |
| 10 | 3.021 | 3.829 | 4.795 |
| 11 | 3.294 | 4.166 | 5.205 |
| 12 | 3.579 | 4.528 | 5.663 |
| 13 | 3.905 | 4.924 | 6.138 |
| 14 | 4.233 | 5.332 | 6.640 |
| 15 | 4.582 | 5.762 | 7.163 |

The band chosen for a target is the one whose f(0.50 VDD) is nearest it (architecture,
section 4). Temperature hold: at the corner's process and supply, the band chosen at
-40 C for 4.0 and 2.5 GHz must still reach its target inside 0.20 to 0.50 V at 125 C, and
the band chosen at 125 C at -40 C; the least margin is in % of the target.

Tuning curves at tt (now at 2x, above): `plots/tuning_tt.png`.
