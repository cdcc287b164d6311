# Duty at ss: least over the 30 seeds 45.5 % against 47 %

**What failed.** Row duty_low at ss: the duty bench's least duty over the 30 mismatch seeds
is 45.51 % (seed 25); six seeds (1, 3, 9, 18, 25, 26) lie below 47 %. tt (48.30 to 51.72 %)
and ff (49.28 to 52.43 %) meet both rows. Run: `signoff sim signoff/kavlin.toml duty
--corner ss`, commit 3bf35d7, wire_x = 2.

**Cause.** Two parts of about equal weight.
- The nominal (no mismatch) duty is 48.14 % at ss against 50.44 % at tt and 51.11 % at ff:
  the buffer's two inverting stages cancel their P/N skews only in part, and the PMOS is
  relatively weaker at ss (note on d2s's duty at the corners: 50.7 / 49.0 % at tt / ss on the
  1x wire load; 50.44 / 48.14 % on the doubled one). The corner alone takes 1.86 of the 3
  points of margin.
- Mismatch spreads the seeds by 1.19 point (standard deviation) at ss, the worst seed 2.6
  points below the nominal. With draws on some instances only (same bench, `--mix d2s` and
  `--mix ring`, commit 84efffb): d2s alone 0.95 point (least 46.42 %), the ring alone (four
  stages and eight banks) 0.81 point (least 46.74 %). In d2s each device is one instance of
  1 to 18 fins and so draws one 10 mV offset: the 2- and 3-fin input inverters and the
  output inverter's P and N each move one edge. In the ring, offsets in the last stage and
  its banks make p3 and n3 no longer mirror images, and the d2s crossing moves with them.

**Fix (applied to spice/d2s.sp after the duty bench's build, from the patch below).** A d2s with
every device but the 1-fin latch drawn as parallel instances (1-fin instances in the input
inverters, 2-fin ones in the output and its dummy: the specification's k draws for a device
of k instances), input inverters P 4 / N 2 fins, output and dummy P 20 / N 17 fins. The patch
is docs/notes/alternatives/d2s-split-20-17.patch. Its figures are below.

**Attempts on copies** (`SIGNOFF_NETLIST` set to a netlist with the copy of d2s, `python3
benches/duty.py --corner C --seeds 25,22`, commit c433eff: the nominal and the two seeds
that are least and greatest at most corners; duty in %, ss / tt / ff):

| d2s (fins: input P/N, output P/N) | nominal | seed 25 | seed 22 |
|---|---|---|---|
| as built, 3/2, 16/18, one instance each | 48.14 / 50.44 / 51.11 | 45.51 / 48.30 / 49.28 | 49.55 / 51.71 / 52.43 |
| split only (1-fin and 2-fin instances), 3/2, 16/18, all 30 seeds at ss | 48.14 at ss | least 46.09 (seed 15), greatest 49.82, sigma 0.95 | |
| split, 3/2, 16/16 | 49.30 / 51.11 / 51.52 | 47.84 / 49.74 / 50.27 | 51.00 / 52.49 / 52.85 |
| split, 4/3, 16/18 | 48.93 / 51.18 / 52.12 | 47.41 / 49.67 / 50.68 | 50.74 / 52.70 / 53.55 |
| split, 4/2, 16/18 | 46.55 / 49.36 / 50.33 | 45.08 / 47.90 / 48.97 | 48.28 / 50.76 / 51.69 |
| split, 4/3, 16/16 | 50.03 / 51.82 / 52.49 | 48.45 / 50.27 / 51.03 | 51.89 / 53.35 / 53.93 |
| split, 4/2, 20/16 | 50.57 / 51.46 / 51.54 | 48.89 / 49.88 / 50.09 | 52.03 / 52.74 / 52.83 |
| split, 4/2, 18/16 | 49.34 / 50.85 / 51.18 | 47.74 / 49.31 / 49.78 | 50.86 / 52.13 / 52.50 |
| split, 5/2, 20/16 | 49.41 / 50.66 / 51.17 | 47.73 / 49.04 / 49.71 | 50.96 / 52.01 / 52.54 |
| **split, 4/2, 20/17 (proposed)** | 49.93 / 51.09 / 51.31 | 48.29 / 49.52 / 49.88 | 51.37 / 52.36 / 52.60 |

What moves the corners: a stronger output pull-up against its pull-down (16/18 to 16/16 to
20/16) narrows the spread of the nominal over the corners (3.0, 2.2, 1.0 points) and raises
it; a larger input pull-up lowers the duty and widens the spread; a larger input pull-down
raises it. Splitting alone leaves the nominal where it was.

The proposed copy with all 30 seeds (`python3 benches/duty.py --corner C` with the copy,
commit c433eff; 354 draws a seed):

| corner | least (seed) | greatest (seed) | nominal | sigma | CPU min |
|---|---|---|---|---|---|
| ss | 48.06 (15) | 51.48 (19) | 49.93 | 0.93 | 4.42 |
| tt | 49.35 (15) | 52.49 (7) | 51.09 | 0.88 | 5.63 |
| ff | 49.88 (25) | 52.60 (22) | 51.31 | 0.78 | 5.04 |

Its cost: the input inverters load p3 and n3 with 6 fins against 5 (band 15 at ss runs
0.05 % slower at 0.50 VDD, 3.6343 against 3.6363 GHz); the output stage has 37 fins against
34. Before it is merged the vco bench (band table, reach, 4.0 GHz point) and the loop must be
run again with it. Its least margin is 0.40 point, at ff's high side (52.60 %); the CPU of
the tt and ff runs (5.6 and 5.0 min) was taken on a machine running many other simulations
at once and 42 more devices a seed (the same bench on the cells as built: 4.2 and 4.2 min).

**Applied.** The patch was applied to spice/d2s.sp (commit after 3bffe11). With it, by hand on
the merged main: `python3 benches/duty.py --corner ss`: duty_min_pct 48.06 (seed 15),
duty_max_pct 51.48 (seed 19), nominal 49.93 %, worst frequency error 0.92 %, 4.83 CPU min;
`python3 benches/vco.py --corner ss`: f_high 4.493 GHz, f_low 0.7869 GHz, Vctrl at 4.0 GHz
0.388 V, Kvco 5.80 GHz/V, d2s power 0.1015 mW (0.0995 before). tt and ff, the loop and the
whole sign-off with it are the next clean-clone run's.
