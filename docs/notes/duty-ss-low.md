# Duty at ss: least over the 30 seeds 45.5 % against 47 %

**What failed.** Row duty_low at ss: the duty bench's least duty over the 30 mismatch seeds
is 45.51 % (seed 25); six seeds (1, 3, 9, 18, 25, 26) lie below 47 %. tt (48.30 to 51.72 %)
and ff (49.28 to 52.43 %) meet both rows. Run: `signoff sim signoff/kavlin.toml duty
--corner ss`, commit 3bf35d7, wire_x = 2.

**Cause.** Two parts of about equal weight.
- The nominal (no mismatch) duty is 48.14 % at ss against 50.44 % at tt and 51.11 % at ff:
  the buffer's two inverting stages cancel their P/N skews only in part, and the PMOS is
  relatively weaker at ss (note on d2s's duty at the corners: 50.7 / 49.0 % at tt / ss on the
  1x wire load; 50.44 / 48.14 % with the doubled wire load, whose slower ring edges widen
  the gap). The corner alone uses 1.86 of the 3 points of margin.
- Mismatch spreads the seeds by 1.19 point (standard deviation) at ss, the worst seed 2.6
  points below the nominal. Draws on some instances only (same bench, `--mix d2s` and
  `--mix ring`, commit 84efffb): d2s alone 0.95 point (least 46.42 %), the ring alone (four
  stages and eight banks) 0.81 point (least 46.74 %). In d2s each device is one instance of
  1 to 18 fins, so each draws one 10 mV offset: the 2- and 3-fin input inverters and the
  output inverter's P and N each shift one edge. In the ring, offsets in the last stage and
  its banks make p3 and n3 no longer mirror images, and the d2s crossing moves with them.

**Fix (proposed; spice/ not changed by this bench).**
1. Draw d2s's devices as parallel instances (the specification's k draws for a device of k
   instances): input inverters as 1-fin instances, output and dummy as 2-fin instances, same
   total fins, nominally the same circuit. Tried on a copy (`SIGNOFF_NETLIST` = the copy,
   `python3 benches/duty.py --corner ss`): standard deviation 0.95 point, least 46.09 %
   (seed 15), greatest 49.82 %, nominal 48.14 % unchanged, 4.1 CPU min. Not enough alone.
2. Re-centre the corners: the nominal at ss must rise by about 1 point while tt and ff may
   not rise past about 51.5 % (their greatest seeds sit 1.3 points above their nominals).
   Trials of the inverter sizes on a copy follow.

**Attempts on a copy (sizes of d2s, nominal and seeds 25 / 22 at each corner).** See below.
