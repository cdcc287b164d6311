# jitter check: trrandom type 1 is uniform

**What failed.** The jitter bench's transient-noise check (`benches/jitter.py --corner tt
--trnoise`, first run, not committed: the bench as committed in be77ac0 but with
`trrandom(1 ...)` in `jitter_trnoise.sp`) read a
period jitter of 1.114 ps against the ISF's 1.533 ps for the same sources (ratio 0.73), and
0.61 to 0.65 over 2 to 8 periods: the transient's noise looked 2.6 times weaker in power.

**Cause.** In ngspice's `trrandom(TYPE TS TD PARAM1 PARAM2)` type 1 is uniform over ±PARAM1
(standard deviation PARAM1/√3), type 2 is Gaussian with standard deviation PARAM1. A 1 µA
source of type 1 into 1 Ω read a standard deviation of 0.576 µA; of type 2, 0.997 µA, and a
low-frequency density of 2.1e-24 A²/Hz (two-sided) against sigma²·TS = 2.5e-24 (100 windows:
about ±14 %).

**Fix.** Type 2 (Gaussian) in `jitter_trnoise.sp`. The check then read 1.810 ps against
1.533 ps (ratio 1.18) and 1.08 to 1.17 over 2 to 8 periods (docs, "Kavlin-Core random jitter").
